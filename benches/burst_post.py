# ------------------------------------------------------------------
# burst_post.py
# Figures of the burst bench from its waveforms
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


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    run = os.environ["SIGNOFF_DIR"]
    names = ["v(dif_d)", "v(dif_e)", "v(dif_f)"]
    data = m.read_wrdata(os.path.join(run, "burst.txt"), names)
    time = data["time"]

    # acquisition on the ones of an alternating burst
    ones = s.BURST_S + (np.arange(0, s.BURST_BITS, 2) + 0.5) * s.BIT_S
    acquire = []
    for leg in "de":
        t_env, env = m.envelope(time, data[f"v(dif_{leg})"], s.CARRIER_HZ)
        level = np.interp(ones, t_env, env)
        final = float(np.mean(level[-ONES_AVERAGED:]))
        acquire.append(m.startup_time(ones, level, s.BURST_S, final))
        figure(f"acquire_{leg}_us", acquire[-1] * 1e6)
        figure(f"out_{leg}_mvpp", final * 1e3)
    figure("acquire_us", max(acquire) * 1e6)

    # step down at the top threshold code
    t_env, env = m.envelope(time, data["v(dif_f)"], s.CARRIER_HZ)
    final = m.settled(t_env, env, s.BURST_END_S, s.SETTLE_S)
    figure("settle_code7_us", m.settling_time(t_env, env, s.BURST_STEP_S, s.BURST_END_S, final) * 1e6)


if __name__ == "__main__":
    main()
