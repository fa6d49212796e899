#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py
# Short two-leg run that a dead loop fails
# ------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import legs  # noqa: E402

# leg: carrier peak amplitude for 2 and 200 mVpp
AMPLITUDES = {"lo": "1m", "hi": "100m"}

DECK = """Loop leg {leg}: settled control voltage
{includes}
.include {root}/benches/channel_leg.spice

* constant carrier, code 100
Vamp amp 0 {amplitude}
Vdd vdd 0 PWL(0 0 1u {{vdd}})
X vdd amp dif dout vctrl 0 0 vdd channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(vctrl)

.control
tran 5n 40u 0 5n
meas tran vctrl_v avg v(vctrl) from=35u to=40u
let vctrl_mv = vctrl_v * 1e3
echo "vctrl_mv = $&vctrl_mv"
.endc
.end
"""


def main():
    decks = {f"loop_{leg}": DECK.format(leg=leg, amplitude=amplitude,
                                        includes=legs.includes(), root=legs.ROOT)
             for leg, amplitude in AMPLITUDES.items()}
    logs = legs.run(decks)

    vctrl = {leg: legs.echoed(logs[f"loop_{leg}"], "vctrl_mv") for leg in AMPLITUDES}
    for leg, value in vctrl.items():
        print(f"vctrl_{leg}_mv = {value:.6g}")
    print(f"vctrl_span_mv = {vctrl['lo'] - vctrl['hi']:.6g}")


if __name__ == "__main__":
    main()
