# ------------------------------------------------------------------
# powerup_post.py
# Precharge release of the power-up bench on each ramp
# ------------------------------------------------------------------
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import agcmeas as m  # noqa: E402

# ramp tag: leg and end of its supply ramp
RAMPS = {"10": ("a", 10e-6), "100": ("b", 100e-6)}

# the onset source conducts while its gate lies this far under VDD
ON_MARGIN_V = 0.1


class NotFound(ValueError):
    """The event that a figure is taken at did not happen in the run."""


def precharge_release(time, vdd, gate, ramp_end):
    """Time from the ramp end to the last instant the precharge source is on.

    A source that turned off for good before the ramp ended gives 0. One
    that never turned on, or is still on at the end of the run, raises
    NotFound.
    """
    time = np.asarray(time, dtype=float)
    on = np.asarray(gate, dtype=float) < np.asarray(vdd, dtype=float) - ON_MARGIN_V
    if not ramp_end < time[-1]:
        raise ValueError("the run ends before the ramp")
    if not on.any():
        raise NotFound("the precharge never turned on")
    if on[-1]:
        raise NotFound("the precharge is still on at the end of the run")
    return max(0.0, float(time[np.nonzero(on)[0][-1]]) - ramp_end)


def main():
    run = os.environ["SIGNOFF_DIR"]
    names = [f"v({kind}_{leg})" for leg, _ in RAMPS.values() for kind in ("vdd", "vctrl")]
    names += [f"v(x{leg}.xbias.fy)" for leg, _ in RAMPS.values()]
    data = m.read_wrdata(os.path.join(run, "powerup.txt"), names)
    time = data["time"]
    for tag, (leg, ramp_end) in RAMPS.items():
        try:
            release = precharge_release(time, data[f"v(vdd_{leg})"], data[f"v(x{leg}.xbias.fy)"], ramp_end)
        except NotFound as error:
            print(f"no figure precharge_{tag}_us: {error}", file=sys.stderr)
            continue
        vctrl = np.interp(ramp_end + release, time, data[f"v(vctrl_{leg})"])
        print(f"precharge_{tag}_us = {release * 1e6:.6g}")
        print(f"vctrl_pre_{tag}_mv = {vctrl * 1e3:.6g}")


if __name__ == "__main__":
    main()
