# ------------------------------------------------------------------
# burst_post.py
# Figures of the burst bench from its leg waveforms
# ------------------------------------------------------------------
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import agcmeas as m  # noqa: E402
import stimulus as s  # noqa: E402

ONES_AVERAGED = 5
IDLE_STILL_V  = 1e-3
VPK           = "v(x.xleg.xdut.vpk)"


def figure(name, value):
    print(f"{name} = {value:.6g}")


def missing(name, error):
    # an unjudged burst prints no figure, so its row fails
    print(f"no figure {name}: {error}", file=sys.stderr)


def read_leg(run, name):
    return m.read_wrdata(os.path.join(run, f"{name}.txt"), ["v(dif)", "v(vctrl)", VPK])


def reference_level(power):
    """Mean of the last ones of the burst that the supply ramped into.

    Unsettled if the ones before them lie more than 1 dB away.
    """
    t_env, env = m.envelope(power["time"], power["v(dif)"], s.CARRIER_HZ)
    level = np.interp(s.burst_ones(s.FIRST_S, s.FIRST_END_S), t_env, env)
    reference = float(np.mean(level[-ONES_AVERAGED:]))
    earlier = float(np.mean(level[-2 * ONES_AVERAGED:-ONES_AVERAGED]))
    if not reference > 0 or abs(20 * np.log10(earlier / reference)) > 1.0:
        raise m.Unsettled("the burst from power-up had not settled, so it gives no reference")
    return reference


def idle_movement(idle):
    """Peak-to-peak of VCTRL and of VPK over the last part of the idle."""
    begin = s.BURST_S - s.IDLE_CHECK_S
    return (m.peak_to_peak(idle["time"], idle["v(vctrl)"], begin, s.BURST_S),
            m.peak_to_peak(idle["time"], idle[VPK], begin, s.BURST_S))


def acquisition(idle, reference):
    """Time from the judged burst's start to its ones held within 1 dB."""
    t_env, env = m.envelope(idle["time"], idle["v(dif)"], s.CARRIER_HZ)
    ones = np.array(s.burst_ones(s.BURST_S, s.BURST_END_S))
    return m.startup_time(ones, np.interp(ones, t_env, env), s.BURST_S, s.BURST_END_S, reference)


def figures(run):
    acquire = {}
    movement = []
    for leg in s.BURSTS:
        power = read_leg(run, f"burst_{leg}_power")
        idle = read_leg(run, f"burst_{leg}_idle")

        # idle from the operating point
        vctrl_pp, vpk_pp = idle_movement(idle)
        movement += [vctrl_pp, vpk_pp]
        figure(f"vctrl_idle_{leg}_mv", np.interp(s.BURST_S, idle["time"], idle["v(vctrl)"]) * 1e3)
        figure(f"idle_vctrl_pp_{leg}_mv", vctrl_pp * 1e3)
        figure(f"idle_vpk_pp_{leg}_mv", vpk_pp * 1e3)

        try:
            reference = reference_level(power)
            figure(f"out_{leg}_mvpp", reference * 1e3)
            if max(vctrl_pp, vpk_pp) > IDLE_STILL_V:
                raise m.Unsettled("VCTRL or VPK still moving at the end of the idle")
            acquire[leg] = acquisition(idle, reference)
            figure(f"acquire_{leg}_us", acquire[leg] * 1e6)
        except m.Unsettled as error:
            missing(f"acquire_{leg}_us", error)

    figure("idle_pp_mv", max(movement) * 1e3)
    if len(acquire) == len(s.BURSTS):
        figure("acquire_us", max(acquire.values()) * 1e6)
