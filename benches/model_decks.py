# ------------------------------------------------------------------
# model_decks.py
# Block decks that give the model its parameters
# ------------------------------------------------------------------
import numpy as np

# VCTRL grids: the fit takes the grid points, the comparison the midpoints
FIT_START  = 0.250
FIT_STEP   = 0.025
TOP_MARGIN = 0.050
AC_SWEEP   = "dec 20 100k 1g"
CM_STEP    = 0.03

VREF = 0.185


def fit_grid(vdd):
    """VCTRL points of the block runs, up to TOP_MARGIN under the supply."""
    count = int(np.floor((vdd - TOP_MARGIN - FIT_START) / FIT_STEP + 1e-9)) + 1
    return FIT_START + FIT_STEP * np.arange(count)


def compare_grid(vdd):
    """Midpoints of the fit grid, which no fit uses."""
    grid = fit_grid(vdd)
    return 0.5 * (grid[:-1] + grid[1:])


def sweep_text(grid):
    """Start, stop and step of a DC sweep over an evenly spaced grid."""
    return f"{grid[0]:.6g} {grid[-1]:.6g} {grid[1] - grid[0]:.6g}"


def vector_text(name, values):
    """ngspice lines that build a vector from a list of numbers."""
    lines = [f"let {name} = vector({len(values)})"]
    lines += [f"let {name}[{index}] = {value:.6g}" for index, value in enumerate(values)]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Bias generator with the loads of its current outputs
# ------------------------------------------------------------------

BIAS = """vdd    VDD    0      {vdd}
ibias  VDD    IBIAS  10u
cibias IBIAS  0      1p
vctrl  VCTRL  0      0.6
xbias  VDD 0 IBIAS VCTRL VCM NB VG VGC IBPD IBEA IBDM bias_gen
xw_nb  NB  0 cparasitic C=40f
xw_vg  VG  0 cparasitic C=40f
xw_vgc VGC 0 cparasitic C=40f
xw_vcm VCM 0 cparasitic C=40f
"""

DIODES = {
    "IBPD": "xpd IBPD IBPD 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1",
    "IBEA": "xea IBEA IBEA 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1",
    "IBDM": "xdm IBDM IBDM 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1",
}


def wire(node, farads="5f"):
    return f"xw_{node.lower()} {node} 0 cparasitic C={farads}"


def detector_load():
    """Stage 6's load in the channel: output pins, detector filter, peak
    detector and demodulator at code 100."""
    wires = "\n".join([wire("DETP"), wire("DETN"), "xw_outp2 OUTP 0 cparasitic C=5f",
                       "xw_outn2 OUTN 0 cparasitic C=5f"])
    return DETECTORS.format(vref=VREF, wires=wires)


# ------------------------------------------------------------------
# VGA stage decks: the stage under test with its real load
# ------------------------------------------------------------------

# variant: (cell under test, load lines, nodes of the load's input)
STAGE_SOURCE = {
    "first": "rinp sp INP 1k\nrinn sn INN 1k",
    "inner": "rinp sp INP 1\nrinn sn INN 1",
}

NEXT_STAGES = """xnext VDD 0 {inp} {inn} N1P N1N VG VGC NB VCM vga_stage
{w1}
{w2}
xthen VDD 0 N1P N1N N2P N2N VG VGC NB VCM vga_stage
{w3}
{w4}
"""

DETECTORS = """vref   VREF 0 {vref}
xdhpf  0 OUTP OUTN DETP DETN VCM hpf
xpeak  VDD 0 DETP DETN VREF IBPD VPK peak_det
xdemod VDD 0 DETP DETN 0 0 VDD IBDM DOUT ask_demod
xinv   DLOAD DOUT VDD 0 sg13g2_inv_1
{wires}
cloadp OUTP 0 50f
cloadn OUTN 0 50f
"""

STAGE_DECK = """Block {variant}: {cell} gain and pole against VCTRL
.include {header}
.include {netlist}
* the shunt keeps the converter's nodes defined where VCTRL turns it off
.option method=gear reltol=1e-4 rshunt=1e12

{bias}
{diodes}

* differential source, common mode from VCM moved by vcmoff
vsig   sig 0 DC 0 AC 1
vcmoff VCMX VCM 0
esp    sp VCMX sig 0 0.5
esn    sn VCMX sig 0 -0.5
{source}

xdut   VDD 0 INP INN OUTP OUTN VG VGC NB VCM {cell}
{wire_outp}
{wire_outn}
{load}

.control
set wr_singlescale
set appendwrite
{grid}

* Common mode and the current into VCTRL from DC sweeps over the grid,
* each point starting from the one before. A fresh operating point takes
* ngspice's whole sequence of gmin and source stepping, and the AC
* analyses below solve one each anyway (design note 5.12).
alter vcmoff dc = {cm_step}
dc vctrl {sweep}
let k = 0
while k lt length(grid)
  let vk = grid[k]
  let cm1 = (v(OUTP)[k] + v(OUTN)[k]) / 2 - v(VCM)[k]
  echo "moved $&vk $&cm1"
  let k = k + 1
end
destroy
alter vcmoff dc = 0
dc vctrl {sweep}
let ictl = i(vctrl)
let k = 0
while k lt length(grid)
  let vk = grid[k]
  let cm0 = (v(OUTP)[k] + v(OUTN)[k]) / 2 - v(VCM)[k]
  let ik = ictl[k]
  echo "op $&vk $&ik"
  echo "centred $&vk $&cm0"
  let k = k + 1
end
destroy

* gain with the input moved, then the stage and what follows it centred
let k = 0
while k lt length(grid)
  let vk = grid[k]
  alter vctrl dc = $&vk
  alter vcmoff dc = {cm_step}
  ac lin 1 1meg 1meg
  let g1 = mag((v(OUTP) - v(OUTN)) / (v(sp) - v(sn)))
  echo "moved_gain $&vk $&g1"
  destroy
  alter vcmoff dc = 0
  ac {ac}
  let vcol = vector(length(frequency)) * 0 + vk
  let stage = mag((v(OUTP) - v(OUTN)) / (v(sp) - v(sn)))
  let follow = mag((v({after_p}) - v({after_n})) / (v(OUTP) - v(OUTN)))
  wrdata {variant}_ac_{part}.txt vcol stage follow
  destroy
  let k = k + 1
end
{transfer}.endc
.end
"""

TRANSFER = """
* large-signal transfer near the top of the gain range
let vtop = {vtop}
alter vctrl dc = $&vtop
dc vsig -0.4 0.4 0.005
let out = v(OUTP) - v(OUTN)
let in = v(INP) - v(INN)
set appendwrite = 0
unset appendwrite
wrdata {variant}_dc.txt in out
"""

# Each grid is run as PARTS decks of neighbouring points, started together,
# so that a run takes a fraction of the wall time of one deck.
PARTS = 2


def grid_part(grid, part):
    """The part-th of PARTS runs of neighbouring points of a grid."""
    return np.array_split(grid, PARTS)[part]


def stage_deck(variant, vdd, header, netlist, part):
    """Deck of one stage variant, first, inner, filter (stage 3) or last,
    on one part of the grid; the last part also runs the transfer."""
    cell = "vga_input" if variant == "first" else "vga_stage"
    grid = grid_part(fit_grid(vdd), part)
    source = STAGE_SOURCE["first" if variant == "first" else "inner"]
    diodes = dict(DIODES)
    wires = ""
    if variant == "filter":
        load = ("xhpf VSS OUTP OUTN HP HN VCM hpf\n".replace("VSS", "0")
                + wire("HP") + "\n" + wire("HN") + "\n"
                + NEXT_STAGES.format(inp="HP", inn="HN", w1=wire("N1P"), w2=wire("N1N"),
                                     w3=wire("N2P"), w4=wire("N2N")))
        after = ("HP", "HN")
    elif variant == "last":
        del diodes["IBPD"], diodes["IBDM"]
        load = detector_load()
        after = ("DETP", "DETN")
    else:
        load = NEXT_STAGES.format(inp="OUTP", inn="OUTN", w1=wire("N1P"), w2=wire("N1N"),
                                  w3=wire("N2P"), w4=wire("N2N"))
        after = ("N1P", "N1N")
    return STAGE_DECK.format(
        variant=variant, cell=cell, header=header, netlist=netlist,
        bias=BIAS, diodes="\n".join(diodes.values()), source=source,
        wire_outp=wire("OUTP"), wire_outn=wire("OUTN"), load=load,
        grid=vector_text("grid", grid), sweep=sweep_text(grid), ac=AC_SWEEP, part=part,
        after_p=after[0], after_n=after[1], cm_step=CM_STEP,
        transfer=TRANSFER.format(variant=variant, vtop=f"{vdd - 0.1:.4g}") if part == PARTS - 1 else "")


# ------------------------------------------------------------------
# Transistor chain at the comparison points
# ------------------------------------------------------------------

# the whole chain with bias_gen and stage 6's real load, driven through
# 1 kOhm a side (whose noise counts in .noise)
CHAIN_CIRCUIT = """{bias}
xea IBEA IBEA 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* differential source from VCM through 1 kOhm a side
vsig   sig 0 DC 0 AC 1
esp    sp VCM sig 0 0.5
esn    sn VCM sig 0 -0.5
rinp   sp INP 1k
rinn   sn INN 1k

xchain VDD 0 INP INN OUTP OUTN VG VGC NB VCM vga_chain
{detectors}
"""

CHAIN_DECK = """Chain gain at 6 MHz at the comparison points
.include {header}
.include {netlist}
.include {root}/spice/vga_chain.spice
.option method=gear reltol=1e-4

{circuit}

* each AC analysis solves its own operating point
.control
{grid}
let k = 0
while k lt length(grid)
  let vk = grid[k]
  alter vctrl dc = $&vk
  ac lin 1 6meg 6meg
  let gk = db(v(OUTP) - v(OUTN))
  echo "chain $&vk $&gk"
  destroy
  let k = k + 1
end
.endc
.end
"""


def chain_deck(vdd, header, netlist, root, part):
    """The whole chain, loaded as in the channel, at one part of the
    comparison points."""
    circuit = CHAIN_CIRCUIT.format(bias=BIAS, detectors=detector_load())
    return CHAIN_DECK.format(header=header, netlist=netlist, root=root, circuit=circuit,
                             grid=vector_text("grid", grid_part(compare_grid(vdd), part)))


# ------------------------------------------------------------------
# Error amplifier: output current against VPK, range, loop capacitor
# ------------------------------------------------------------------

ERROR_DECK = """Block error_amp: current law, output range and loop capacitor
.include {header}
.include {netlist}
.option method=gear reltol=1e-4

{bias}
xpd IBPD IBPD 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xdm IBDM IBDM 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* the output held by the bench, so its current is read open loop
vref   VREF 0 {vref}
vpk    VPK  0 {vref}
vout   OUT  0 {vhold} AC 1
xerr   VDD 0 VPK VREF IBEA OUT error_amp

.control
set wr_singlescale
dc vpk 0 {vpk_top} 0.002
let iout = i(vout)
wrdata error_law.txt iout

* output range with a small error either way
alter vpk dc = {vref_low}
dc vout 0 {vdd_v} 0.01
let iup = i(vout)
wrdata error_up.txt iup
alter vpk dc = {vref_high}
dc vout 0 {vdd_v} 0.01
let idown = i(vout)
wrdata error_down.txt idown

* capacitance on the output at 100 kHz
alter vpk dc = {vref}
ac lin 1 100k 100k
let cload = imag(-i(vout)) / (2 * 3.14159265358979 * 1e5)
print cload
echo "cload_f = $&cload"
.endc
.end
"""

ERROR_SMALL_V = 0.02
ERROR_HOLD    = 0.7


def error_deck(vdd, header, netlist):
    return ERROR_DECK.format(header=header, netlist=netlist, bias=BIAS, vdd_v=f"{vdd:.4g}",
                             vref=VREF, vhold=ERROR_HOLD, vpk_top=f"{min(0.6, vdd):.3g}",
                             vref_low=VREF - ERROR_SMALL_V, vref_high=VREF + ERROR_SMALL_V)


# ------------------------------------------------------------------
# Peak detector: transfer, attack, release, droop, carrier gate
# ------------------------------------------------------------------

# (start in s, differential peak amplitude in V) of the detector input
PEAK_SCHEDULE = [
    (0.0, 0.0),
    (4e-6, 0.05), (9e-6, 0.10), (14e-6, 0.15), (19e-6, 0.20), (24e-6, 0.30), (29e-6, 0.50),
    (34e-6, 0.0),
    (42e-6, 0.12), (47e-6, 0.08),
    (52e-6, 0.15),
    (53e-6, 0.09), (55e-6, 0.15),
    (58e-6, 0.06), (60e-6, 0.15),
    (63e-6, 0.0375), (65e-6, 0.15),
    (68e-6, 0.0225), (70e-6, 0.15),
    (73e-6, 0.0),
]
PEAK_END = 80e-6
# transfer: each level and the end of the window in which it has settled
PEAK_LEVELS = [(0.05, 9e-6), (0.08, 52e-6), (0.10, 14e-6), (0.12, 47e-6), (0.15, 19e-6),
               (0.20, 24e-6), (0.30, 29e-6), (0.50, 34e-6)]
PEAK_OFF = (34e-6, 42e-6)
PEAK_UP = (9e-6, 0.05, 0.10)
PEAK_DOWN = (47e-6, 0.12, 0.08)
PEAK_GATE = [(53e-6, 0.6), (58e-6, 0.4), (63e-6, 0.25), (68e-6, 0.15)]
PEAK_GATE_SPAN = 2e-6
PEAK_LAST_OFF = 73e-6
CARRIER_HZ = 6e6

PEAK_DECK = """Block peak_det: transfer, attack, release, droop and carrier gate
.include {header}
.include {netlist}
.option method=gear reltol=1e-4 rshunt=1e12

vdd    VDD    0      PWL(0 0 1u {{vdd}})
ibias  VDD    IBIAS  PWL(0 0 1u 10u)
cibias IBIAS  0      10p
vctrl  VCTRL  0      0.7
xbias  VDD 0 IBIAS VCTRL VCM NB VG VGC IBPD IBEA IBDM bias_gen
xw_nb  NB  0 cparasitic C=40f
xw_vcm VCM 0 cparasitic C=40f

* Carrier from a stand-in for stage 6 (its load resistance and output
* load), through the detector filter as in the channel, amplitude stepped
* by the bench
vamp   amp 0 PWL({schedule})
bsig   sig 0 V = v(amp) * sin(2 * 3.14159265358979 * {carrier} * time)
ep     sp VCM sig 0 0.5
en     sn VCM sig 0 -0.5
rp     sp OUTP {source_ohm}
rn     sn OUTN {source_ohm}
{detectors}
xw_vpk VPK 0 cparasitic C=5f

* VPK loaded by the error amplifier's input and divider, its output held
vea    VEA 0 0.7
xerr   VDD 0 VPK VREF IBEA VEA error_amp

.save v(VPK) v(OUTP) v(OUTN) v(xpeak.EN)
.control
tran 5n {end} 0 5n
set wr_singlescale
let out = v(OUTP) - v(OUTN)
wrdata peak_tran.txt v(VPK) out v(xpeak.EN)
.endc
.end
"""


def schedule_pwl(schedule, edge=10e-9):
    """PWL points of a stepped amplitude with edges of the given length."""
    points = [(0.0, schedule[0][1])]
    for (start, level) in schedule[1:]:
        points.append((start, points[-1][1]))
        points.append((start + edge, level))
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


SOURCE_OHM = "20k"


def peak_deck(vdd, header, netlist):
    return PEAK_DECK.format(header=header, netlist=netlist, carrier=CARRIER_HZ,
                            schedule=schedule_pwl(PEAK_SCHEDULE), end=f"{PEAK_END:.6g}",
                            source_ohm=SOURCE_OHM, detectors=detector_load())


# ------------------------------------------------------------------
# Demodulator: slicer trip, net current per code, capacitances
# ------------------------------------------------------------------

DEMOD_DECK = """Block ask_demod: slicer trip, net current per code, capacitances
.include {header}
.include {netlist}
.include demod_probe.spice
.option method=gear reltol=1e-4

{bias}
xpd IBPD IBPD 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
xea IBEA IBEA 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* differential input from VCM, code pins driven by the bench
vdiff  sig 0 0
ep     INP VCM sig 0 0.5
en     INN VCM sig 0 -0.5
vc0    C0 0 0
vc1    C1 0 0
vc2    C2 0 0
vcp    CP 0 0.6 AC 1
vkick  KICK 0 0 AC 0
xdemod VDD 0 INP INN C0 C1 C2 IBDM DOUT CP KICK ask_demod_probe
xinv   DLOAD DOUT VDD 0 sg13g2_inv_1

.control
set wr_singlescale

* slicer trip: CP where DOUT crosses half the supply
dc vcp 0 {vdd_v} 0.002
meas dc trip_v when v(DOUT)={half} cross=1
echo "trip_v = $&trip_v"

* net current into the comparator node against the input, each code
alter vcp dc = $&trip_v
{codes}
* capacitance of the comparator node, and of the kick capacitor into it
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = {vdd_v}
ac lin 1 1meg 1meg
let node_f = imag(-i(vcp)) / (2 * 3.14159265358979 * 1e6)
echo "node_f = $&node_f"
alter vcp ac = 0
alter vkick ac = 1
ac lin 1 1meg 1meg
let kick_f = imag(i(vcp)) / (2 * 3.14159265358979 * 1e6)
echo "kick_f = $&kick_f"
.endc
.end
"""


def demod_probe(subcircuit_lines):
    """The demodulator with its comparator node and kick node as ports.

    The kick resistor is left in place; the bench holds KICK with a source,
    which only the capacitance runs read.
    """
    out = []
    for line in subcircuit_lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = " ".join([words[0], "ask_demod_probe", *words[2:], "CP", "KICK"])
        out.append(line)
    return out


CODE_STEP = """alter vc0 dc = {c0}
alter vc1 dc = {c1}
alter vc2 dc = {c2}
dc vdiff -0.4 0.4 0.005
let inet = i(vcp)
wrdata demod_law_{code}.txt inet
"""


def demod_deck(vdd, header, netlist):
    codes = "".join(CODE_STEP.format(code=code, **{f"c{bit}": f"{vdd * ((code >> bit) & 1):.4g}"
                                                   for bit in range(3)})
                    for code in range(8))
    return DEMOD_DECK.format(header=header, netlist=netlist, bias=BIAS, half=f"{vdd / 2:.4g}",
                             vdd_v=f"{vdd:.4g}", codes=codes)


# ------------------------------------------------------------------
# Input-referred noise of the chain, and a poly resistor's own noise
# ------------------------------------------------------------------

NOISE_DECK = """Chain noise at VCTRL {vctrl}
.include {header}
.include {netlist}
.include {root}/spice/vga_chain.spice
* Sparse in place of the configuration's KLU, which breaks .noise
.option method=gear reltol=1e-4 sparse

{circuit}

.control
set wr_singlescale
alter vctrl dc = {vctrl}
noise v(OUTP, OUTN) vsig dec 20 1meg 100meg
setplot noise1
wrdata noise_chain.txt inoise_spectrum onoise_spectrum
.endc
.end
"""

RESISTOR_DECK = """One rppd alone: resistance and its noise in .noise
.include {header}
.include {netlist}
.option sparse

irt    0 RT DC 1u AC 1
xrt    RT 0 0 rppd w=0.5e-6 l=100e-6 m=1 b=0

.control
op
let rt_ohm = v(RT) / 1e-6
echo "rt_ohm = $&rt_ohm"
noise v(RT) irt lin 1 1k 1k
setplot noise1
let rt_density = onoise_spectrum
echo "rt_density = $&rt_density"
.endc
.end
"""


def resistor_deck(header, netlist):
    return RESISTOR_DECK.format(header=header, netlist=netlist)


def noise_deck(vdd, header, netlist, root, vctrl):
    circuit = CHAIN_CIRCUIT.format(bias=BIAS, detectors=detector_load())
    return NOISE_DECK.format(header=header, netlist=netlist, root=root, circuit=circuit,
                             vctrl=f"{vctrl:.4g}")
