#!/usr/bin/env python3
# ------------------------------------------------------------------
# im3.py
# Two tones at 5.9 and 6.1 MHz, gain held and loop closed
# ------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import im3_post  # noqa: E402
import legs  # noqa: E402

# composite peak-to-peak of each leg; each tone carries half of it
LEVELS = {"a": "2m", "b": "20m", "c": "200m"}

DECK = """IM3 leg {leg}: two tones at {vpp}Vpp
{includes}

.param vref = 0.185
.param f1   = 5.9e6
.param f2   = 6.1e6
.param rsrc = 1k
.param vpp  = {vpp}

Vdd    vdd 0 PWL(0 0 1u {{vdd}})
Ibias  vdd ibias PWL(0 0 1u 10u)
* pin and source capacitance of the reference; with a bare current source
* gear stops at ff_cold with a timestep too small at this node
Cibias ibias 0 1p
Vref   vref_src 0 PWL(0 0 1u {{vref}})
Rref   vref_src vref 10k
Cvref  vref 0 10p

Bsig   sig 0 V = {{vpp / 4}} * (sin(2 * 3.14159265358979 * f1 * time) + sin(2 * 3.14159265358979 * f2 * time))
Ep     sp vcm sig 0 0.5
En     sn vcm sig 0 -0.5
Rp     sp inp {{rsrc}}
Rn     sn inn {{rsrc}}

Xdut   vdd 0 inp inn vref ibias 0 0 vdd dout outp outn vcm vctrl agc_channel

Cp     outp 0 50f
Cn     outn 0 50f
Xload  dout_load dout vdd 0 sg13g2_inv_1
Edif   dif 0 outp outn 1

* gain hold: open while the loop settles, then 1 Ohm to the settled VCTRL
Vhold  hold 0 0
Rhold  hold vctrl 1T

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif) v(vctrl)

.control
set wr_singlescale
set wr_vecnames

* loop closed: settle, then the loop-closed record
tran 5n 70u 0 5n
meas tran vctrl_v avg v(vctrl) from=60u to=70u
wrdata im3_loop_{leg}.txt v(dif) v(vctrl)
alter vhold dc = vctrl_v
alter rhold = 1

* gain held at the settled VCTRL
tran 5n 35u 0 5n
wrdata im3_{leg}.txt v(dif) v(vctrl)
.endc
.end
"""


def main():
    decks = {f"im3_{leg}": DECK.format(leg=leg, vpp=vpp, includes=legs.includes())
             for leg, vpp in LEVELS.items()}
    legs.run(decks)
    im3_post.figures(os.environ["SIGNOFF_DIR"])


if __name__ == "__main__":
    main()
