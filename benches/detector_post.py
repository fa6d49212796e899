# ------------------------------------------------------------------
# detector_post.py
# Detector floor and idle boost from the error amplifier's current
# ------------------------------------------------------------------
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import agcmeas as m  # noqa: E402

IDLE_S  = (6e-6, 8e-6)
LIFT_S  = (8e-6, 14e-6)
BOOST_A = 150e-9


class NotFound(ValueError):
    """The event that a figure is taken at did not happen in the run."""


def mean_between(time, value, begin, end):
    """Time-weighted mean of value from begin to end."""
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"too few points in [{begin:g}, {end:g}]")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def first_below(time, value, level, begin, end):
    """Index of the first point in (begin, end) where value lies under level."""
    hits = np.nonzero((time > begin) & (time < end) & (value < level))[0]
    if hits.size == 0:
        raise NotFound(f"the error amplifier's current never fell under {level * 1e9:g} nA as VX lifted its input")
    return int(hits[0])


def idle_figures(time, vpk, vpkx, current):
    """Floor, boost margin (mV) and idle boost (0 or 1) with no carrier.

    The floor is the lift of the error amplifier's input above the idle VPK
    at which its output current crosses zero, the margin the lift at which
    the boost stops. A current that does neither raises NotFound.
    """
    time, vpk, vpkx, current = (np.asarray(x, dtype=float) for x in (time, vpk, vpkx, current))
    vpk_idle = mean_between(time, vpk, *IDLE_S)
    boosted = mean_between(time, current, *IDLE_S) > BOOST_A
    stop = first_below(time, current, BOOST_A, *LIFT_S)
    zero = first_below(time, current, 0.0, *LIFT_S)
    return 1e3 * (vpkx[zero] - vpk_idle), 1e3 * (vpkx[stop] - vpk_idle), int(boosted)


def main():
    run = os.environ["SIGNOFF_DIR"]
    data = m.read_wrdata(os.path.join(run, "detector.txt"), ["v(vpk)", "v(vpkx)", "i(vctrl)"])
    try:
        floor, margin, boosted = idle_figures(data["time"], data["v(vpk)"], data["v(vpkx)"], data["i(vctrl)"])
    except NotFound as error:
        print(f"no figure floor_mv, boost_margin_mv or boost_idle: {error}", file=sys.stderr)
        return
    print(f"floor_mv = {floor:.6g}")
    print(f"boost_margin_mv = {margin:.6g}")
    print(f"boost_idle = {boosted}")


if __name__ == "__main__":
    main()
