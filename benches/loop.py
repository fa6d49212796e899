#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py
# Short two-leg run that a dead or one-ended loop fails
# ------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import legs  # noqa: E402
import stimulus  # noqa: E402
from measure import agcmeas as m  # noqa: E402

# leg: carrier peak amplitude for 2 and 200 mVpp
AMPLITUDES = {"lo": "1m", "hi": "100m"}

END_S    = 40e-6
SETTLE_S = 5e-6
HOLD_S   = 10e-6

DECK = """Loop leg {leg}: settled output and control voltage
{includes}
.include {root}/benches/channel_leg.spice

* constant carrier, code 100
Vamp amp 0 {amplitude}
Vdd vdd 0 PWL(0 0 1u {{vdd}})
X vdd amp dif dout vctrl 0 0 vdd channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif) v(vctrl)

.control
tran 5n {end} 0 5n
set wr_singlescale
set wr_vecnames
wrdata loop_{leg}.txt v(dif) v(vctrl)
.endc
.end
"""


def settled_leg(time, dif, vctrl):
    """Output (Vpp) and VCTRL, each a mean over the last SETTLE_S.

    Unsettled unless the output envelope has held within 1 dB of its mean
    for the last HOLD_S.
    """
    t_env, env = m.envelope(time, dif, stimulus.CARRIER_HZ)
    output = m.settled(t_env, env, END_S, SETTLE_S)
    tail = env[(t_env >= END_S - HOLD_S) & (t_env <= END_S)]
    if tail.size == 0 or not output > 0:
        raise ValueError("no output envelope before the end of the run")
    error = np.max(np.abs(20 * np.log10(np.maximum(tail, 1e-12) / output)))
    if error > 1.0:
        raise m.Unsettled(f"output {error:.2f} dB from its final mean in the last {HOLD_S * 1e6:g} us")
    return output, m.settled(time, vctrl, END_S, SETTLE_S)


def figures(records):
    """Print each leg's settled output and VCTRL, their spread and span.

    records maps lo and hi to (time, dif, vctrl). A leg that has not settled
    prints neither, and then no spread or span is printed.
    """
    settled = {}
    for leg in AMPLITUDES:
        try:
            settled[leg] = settled_leg(*records[leg])
        except m.Unsettled as error:
            print(f"no figure out_{leg}_mvpp: {error}", file=sys.stderr)
            continue
        print(f"out_{leg}_mvpp = {settled[leg][0] * 1e3:.6g}")
        print(f"vctrl_{leg}_mv = {settled[leg][1] * 1e3:.6g}")
    if len(settled) == len(AMPLITUDES):
        print(f"window_db = {m.window_db([output for output, _ in settled.values()]):.6g}")
        print(f"vctrl_span_mv = {(settled['lo'][1] - settled['hi'][1]) * 1e3:.6g}")


def main():
    decks = {f"loop_{leg}": DECK.format(leg=leg, amplitude=amplitude, end=f"{END_S:.6g}",
                                        includes=legs.includes(), root=legs.ROOT)
             for leg, amplitude in AMPLITUDES.items()}
    legs.run(decks)

    workdir = os.environ["SIGNOFF_DIR"]
    records = {}
    for leg in AMPLITUDES:
        data = m.read_wrdata(os.path.join(workdir, f"loop_{leg}.txt"), ["v(dif)", "v(vctrl)"])
        records[leg] = (data["time"], data["v(dif)"], data["v(vctrl)"])
    figures(records)


if __name__ == "__main__":
    main()
