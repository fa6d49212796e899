#!/usr/bin/env python3
# ------------------------------------------------------------------
# channel.py
# Whole channel: regulation, steps, ASK pattern, current
# ------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_post  # noqa: E402
import legs  # noqa: E402
import stimulus  # noqa: E402

# leg: threshold code pins C0 C1 C2; code 100 on a and b, 111 on c
CODES = {"a": "0 0 vdd", "b": "0 0 vdd", "c": "vdd vdd vdd"}

# supply current while leg a receives the pattern, and over the last 25 us
# of the others, settled again at their first input
IDD_WINDOWS = {"a": (stimulus.PATTERN_S, stimulus.PATTERN_END_S),
               "b": (stimulus.steps("b")[2] - 25e-6, stimulus.steps("b")[2]),
               "c": (stimulus.steps("c")[2] - 25e-6, stimulus.steps("c")[2])}

DECK = """Channel leg {leg}: power-up, steps{pattern}
{includes}
.include {root}/benches/channel_leg.spice
.include {root}/build/stim/channel_stimulus.spice

Vdd vdd 0 PWL(0 0 1u {{vdd}})
X vdd amp_{leg} dif dout vctrl {codes} channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif) v(dout) v(vctrl) i(vdd)

.control
tran 5n {end} 0 5n

meas tran idd avg i(vdd) from={idd_from} to={idd_to}
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
wrdata channel_{leg}.txt v(dif) v(dout) v(vctrl)
.endc
.end
"""


def main():
    decks = {}
    for leg, codes in CODES.items():
        start, stop = IDD_WINDOWS[leg]
        decks[f"channel_{leg}"] = DECK.format(
            leg=leg, codes=codes, includes=legs.includes(), root=legs.ROOT,
            pattern=", 32-bit pattern" if leg == "a" else "",
            end=f"{stimulus.steps(leg)[2]:.6g}", idd_from=f"{start:.6g}", idd_to=f"{stop:.6g}")
    logs = legs.run(decks)

    current = {leg: legs.echoed(logs[f"channel_{leg}"], "idd_ua") for leg in CODES}
    for leg, value in current.items():
        channel_post.figure(f"idd_{leg}_ua", value)
    channel_post.figure("idd_ua", max(current.values()))
    channel_post.figures(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    main()
