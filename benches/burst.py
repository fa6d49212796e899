#!/usr/bin/env python3
# ------------------------------------------------------------------
# burst.py
# Idle-to-burst acquisition against a leg powered into the burst
# ------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import burst_post  # noqa: E402
import legs  # noqa: E402
import stimulus  # noqa: E402

# start: title, supply source, references held from the start, end of the run
STARTS = {
    "power": ("supply ramp into the burst",                   "PWL(0 0 1u {vdd})", 0, stimulus.FIRST_END_S),
    "idle":  ("operating point with no carrier, idle, burst", "{vdd}",             1, stimulus.BURST_END_S),
}

DECK = """Burst leg {leg} {start}: {title}
{includes}
.include {root}/benches/channel_leg.spice
.include {root}/build/stim/burst_stimulus.spice

* code 100
Vdd vdd 0 {supply}
X vdd amp_{leg}_{start} dif dout vctrl 0 0 vdd channel_leg powered={powered}

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif) v(vctrl) v(x.xleg.xdut.vpk)

.control
tran 5n {end} 0 5n
set wr_singlescale
set wr_vecnames
wrdata burst_{leg}_{start}.txt v(dif) v(vctrl) v(x.xleg.xdut.vpk)
.endc
.end
"""


def main():
    decks = {}
    for leg in stimulus.BURSTS:
        for start, (title, supply, powered, end) in STARTS.items():
            decks[f"burst_{leg}_{start}"] = DECK.format(
                leg=leg, start=start, title=title, includes=legs.includes(), root=legs.ROOT,
                supply=supply, powered=powered, end=f"{end:.6g}")
    legs.run(decks, from_op=[f"burst_{leg}_idle" for leg in stimulus.BURSTS])
    burst_post.figures(os.environ["SIGNOFF_DIR"])


if __name__ == "__main__":
    main()
