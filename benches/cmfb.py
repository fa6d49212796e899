#!/usr/bin/env python3
# ------------------------------------------------------------------
# cmfb.py
# Common-mode loop phase margin of the VGA stages
# ------------------------------------------------------------------
"""Break net cmfb of vga_input and vga_stage with a Tian probe and print pm_deg.

The probe is a series source between the CMFB amplifier output (net cmfb) and
the PMOS load gates (net cmfb_load), positive terminal on the load side, and a
shunt source that pushes current into net cmfb_load, as tian_loop_gain expects.
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
from measure.agcmeas import phase_margin, tian_loop_gain  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import legs  # noqa: E402


DECK = """Tian probe on the common-mode loop of {cell}
.include {header}
.include {netlist}
.include tian_cells.spice
.option method=gear reltol=1e-4
.param vac=1 iac=0

vdd    VDD    0      {{vdd}}
ibias  VDD    IBIAS  10u
vctrl  VCTRL  0      {{vdd-0.15}}
xpd    IBPD IBPD 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xea    IBEA IBEA 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xdm    IBDM IBDM 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xbias  VDD 0 IBIAS VCTRL VCM NB VG VGC IBPD IBEA IBDM bias_gen

rinp   VCM  INP  1k
rinn   VCM  INN  1k
xdut   VDD 0 INP INN OUTP OUTN VG VGC NB VCM {cell}_tian
xload  VDD 0 OUTP OUTN LOADP LOADN VG VGC NB VCM vga_stage

.control
ac dec 40 1e3 1e10
let a = v.xdut.vprobe#branch
let b = v(xdut.cmfb_load)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1e3 1e10
let c = v.xdut.vprobe#branch
let d = v(xdut.cmfb_load)
wrdata {cell}_tian.txt real(ac1.a) imag(ac1.a) real(ac1.b) imag(ac1.b) real(c) imag(c) real(d) imag(d)
.endc
.end
"""


def subckt(netlist, name):
    """Return the lines of one subcircuit, .subckt to .ends."""
    match = re.search(r'^\.subckt\s+%s\s.*?^\.ends.*?$' % name, netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SystemExit('no subcircuit %s in the netlist' % name)
    return match.group(0).splitlines()


def with_probe(lines, name):
    """Move the load gates to cmfb_load and put the probe between the two nets.

    A load is a PMOS with its gate on cmfb and OUTP or OUTN on either of its
    diffusions; an extracted cell has one such device for each drawn unit.
    """
    out = []
    sides = set()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == '.subckt':
            words[1] = name + '_tian'
            line = ' '.join(words)
        elif (len(words) > 5 and words[0][0] in 'xX' and words[2] == 'cmfb'
              and 'pmos' in words[5]):
            outputs = {words[1], words[3]} & {'OUTP', 'OUTN'}
            if outputs:
                words[2] = 'cmfb_load'
                line = ' '.join(words)
                sides |= outputs
        elif words and words[0].lower() == '.ends':
            out.append('vprobe cmfb_load cmfb dc 0 ac {vac}')
            out.append('iprobe 0 cmfb_load dc 0 ac {iac}')
        out.append(line)
    if sides != {'OUTP', 'OUTN'}:
        raise SystemExit('%s: PMOS loads on cmfb found for %s only' % (name, ' '.join(sorted(sides)) or 'no output'))
    return out


def margin(cell, workdir):
    subprocess.run(['ngspice', '-b', cell + '_tian.sp'], cwd=workdir, check=True,
                   stdout=open(os.path.join(workdir, cell + '_tian.log'), 'w'),
                   stderr=subprocess.STDOUT)
    data = np.loadtxt(os.path.join(workdir, cell + '_tian.txt'))
    freq = data[:, 0]
    a = data[:, 1] + 1j * data[:, 3]
    b = data[:, 5] + 1j * data[:, 7]
    c = data[:, 9] + 1j * data[:, 11]
    d = data[:, 13] + 1j * data[:, 15]
    loop = tian_loop_gain(a, b, c, d)
    return phase_margin(freq, loop)


def main():
    workdir = os.environ['SIGNOFF_DIR']
    header = os.environ['SIGNOFF_HEADER']
    netlist_file = os.environ['SIGNOFF_NETLIST']
    netlist = open(netlist_file).read()

    probed = []
    for cell in ('vga_input', 'vga_stage'):
        probed += with_probe(subckt(netlist, cell), cell) + ['']
    open(os.path.join(workdir, 'tian_cells.spice'), 'w').write('\n'.join(probed))

    legs.spiceinit(workdir)

    margins = {}
    for cell in ('vga_input', 'vga_stage'):
        open(os.path.join(workdir, cell + '_tian.sp'), 'w').write(
            DECK.format(cell=cell, header=header, netlist=netlist_file))
        margins[cell] = margin(cell, workdir)
        print('pm_%s_deg = %.2f' % (cell, margins[cell]))
    print('pm_deg = %.2f' % min(margins.values()))


if __name__ == '__main__':
    main()
