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

LEGS          = "de"
ONES_AVERAGED = 5
IDLE_DRIFT_V  = 10e-3


def figure(name, value):
    print(f"{name} = {value:.6g}")


def missing(name, error):
    # an unjudged burst prints no figure, so its row fails
    print(f"no figure {name}: {error}", file=sys.stderr)


def figures(run):
    acquire = {}
    drifts = []
    for leg in LEGS:
        data = m.read_wrdata(os.path.join(run, f"burst_{leg}.txt"), ["v(dif)", "v(vctrl)"])
        time = data["time"]
        t_env, env = m.envelope(time, data["v(dif)"], s.CARRIER_HZ)

        # reference: the ones at the end of the burst from power-up
        first = np.array(s.burst_ones(s.FIRST_S, s.IDLE_S))
        first_level = np.interp(first, t_env, env)
        reference = float(np.mean(first_level[-ONES_AVERAGED:]))
        earlier = float(np.mean(first_level[-2 * ONES_AVERAGED:-ONES_AVERAGED]))
        figure(f"out_{leg}_mvpp", reference * 1e3)

        # idle steady state before the judged burst
        vctrl = data["v(vctrl)"]
        drift = m.drift(time, vctrl, s.BURST_S - s.IDLE_CHECK_S, s.BURST_S)
        drifts.append(abs(drift))
        figure(f"vctrl_idle_{leg}_mv", np.interp(s.BURST_S, time, vctrl) * 1e3)
        figure(f"idle_drift_{leg}_mv", drift * 1e3)

        ones = np.array(s.burst_ones(s.BURST_S, s.BURST_END_S))
        level = np.interp(ones, t_env, env)
        try:
            if abs(20 * np.log10(earlier / reference)) > 1.0:
                raise m.Unsettled("the burst from power-up had not settled, so it gives no reference")
            if abs(drift) > IDLE_DRIFT_V:
                raise m.Unsettled("VCTRL still moving at the end of the idle")
            acquire[leg] = m.startup_time(ones, level, s.BURST_S, s.BURST_END_S, reference)
            figure(f"acquire_{leg}_us", acquire[leg] * 1e6)
        except m.Unsettled as error:
            missing(f"acquire_{leg}_us", error)

    figure("idle_drift_mv", max(drifts) * 1e3)
    if len(acquire) == len(LEGS):
        figure("acquire_us", max(acquire.values()) * 1e6)
