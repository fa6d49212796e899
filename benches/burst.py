#!/usr/bin/env python3
# ------------------------------------------------------------------
# burst.py
# Idle-to-burst acquisition against the level before the idle
# ------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import burst_post  # noqa: E402
import legs  # noqa: E402

DECK = """Burst leg {leg}: burst from power-up, idle, burst again
{includes}
.include {root}/benches/channel_leg.spice
.include {root}/build/stim/burst_stimulus.spice

* code 100
Vdd vdd 0 PWL(0 0 1u {{vdd}})
X vdd amp_{leg} dif dout vctrl 0 0 vdd channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif) v(vctrl)

.control
tran 5n 300u 0 5n
set wr_singlescale
set wr_vecnames
wrdata burst_{leg}.txt v(dif) v(vctrl)
.endc
.end
"""


def main():
    decks = {f"burst_{leg}": DECK.format(leg=leg, includes=legs.includes(), root=legs.ROOT)
             for leg in burst_post.LEGS}
    legs.run(decks)
    burst_post.figures(os.environ["SIGNOFF_DIR"])


if __name__ == "__main__":
    main()
