# ------------------------------------------------------------------
# ripple_post.py
# Bits and envelope ripple of the ripple bench
# ------------------------------------------------------------------
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import agcmeas as m  # noqa: E402
import channel_post  # noqa: E402
import stimulus as s  # noqa: E402

# steady carrier read for the envelope: the last 20 us before the preamble
STEADY_S = 20e-6


def envelope_ripple(t, dif, supply, vdd, begin, end):
    """Peak-to-peak of the output envelope from begin to end, in V and as
    a share of its mean, and the supply's own peak-to-peak there."""
    t_env, env = m.envelope(t, dif, s.CARRIER_HZ)
    inside = (t_env >= begin) & (t_env <= end)
    if np.count_nonzero(inside) < 10:
        raise ValueError("too few carrier cycles in the steady window")
    rail = (t >= begin) & (t <= end)
    swing = float(np.ptp(supply[rail]))
    if swing < 1e-3 or abs(float(np.mean(supply[rail])) - vdd) > 0.01:
        raise ValueError("the supply in the window is not the rippled VDD")
    ripple = float(np.ptp(env[inside]))
    return ripple, ripple / float(np.mean(env[inside])), swing


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = m.read_wrdata(os.path.join(run, "ripple.txt"), ["v(dout_a)", "v(dif_a)", "v(vdd_a)"])
    latency, correct = channel_post.received(data["time"], data["v(dout_a)"], vdd)
    ripple, share, swing = envelope_ripple(data["time"], data["v(dif_a)"], data["v(vdd_a)"], vdd,
                                           s.PREAMBLE_S - STEADY_S, s.PREAMBLE_S)
    print(f"latency_ns = {latency * 1e9:.6g}")
    print(f"bits_correct = {correct}")
    print(f"envelope_ripple_mv = {ripple * 1e3:.6g}")
    print(f"envelope_ripple_pct = {share * 100:.6g}")
    print(f"supply_ripple_mv = {swing * 1e3:.6g}")


if __name__ == "__main__":
    main()
