# ------------------------------------------------------------------
# channel_post.py
# Figures of the channel bench from its waveforms
# ------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import agcmeas as m  # noqa: E402
import stimulus as s  # noqa: E402


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(dif_a)", "v(dif_b)", "v(dif_c)", "v(dout_a)",
             "v(vctrl_a)", "v(vctrl_b)", "v(vctrl_c)"]
    data = m.read_wrdata(os.path.join(run, "channel.txt"), names)
    time = data["time"]

    # envelopes per carrier cycle
    envelopes = {}
    for leg in "abc":
        envelopes[leg] = m.envelope(time, data[f"v(dif_{leg})"], s.CARRIER_HZ)

    # regulation window and acquisition
    settled = {}
    startup = {}
    for leg in "abc":
        t_env, env = envelopes[leg]
        settled[leg] = m.settled(t_env, env, s.STEP1_S, s.SETTLE_S)
        before = t_env < s.PREAMBLE_S
        cw = m.settled(t_env, env, s.PREAMBLE_S, s.SETTLE_S)
        startup[leg] = m.startup_time(t_env[before], env[before], 0.0, cw)
        figure(f"out_{leg}_mvpp", settled[leg] * 1e3)
        figure(f"startup_{leg}_us", startup[leg] * 1e6)
    figure("window_db", m.window_db(list(settled.values())))
    figure("startup_us", max(startup.values()) * 1e6)
    figure("acquire_margin_us", (s.PATTERN_S - max(startup.values())) * 1e6)

    # steps of 6 dB up and down
    settle = []
    overshoot = []
    for leg in "abc":
        t_env, env = envelopes[leg]
        for start, stop in ((s.STEP1_S, s.STEP2_S), (s.STEP2_S, s.END_S)):
            final = m.settled(t_env, env, stop, s.SETTLE_S)
            settle.append(m.settling_time(t_env, env, start, stop, final))
            overshoot.append(m.overshoot_db(t_env, env, start, stop, final))
            tau = m.time_constant(t_env, env, start, stop, final)
            tag = f"{leg}_{int(round(start * 1e6))}"
            figure(f"settle_{tag}_us", settle[-1] * 1e6)
            figure(f"overshoot_{tag}_db", overshoot[-1])
            figure(f"tau_{tag}_us", tau * 1e6)
    figure("settle_us", max(settle) * 1e6)
    figure("overshoot_db", max(overshoot))

    # ASK pattern at 2 mVpp
    dout = data["v(dout_a)"]
    last = range(len(s.PREAMBLE) - 4, len(s.PREAMBLE))
    edges = [s.PREAMBLE_S + k * s.BIT_S + s.EDGE_S / 2 for k in last]
    rising = s.PREAMBLE[last[0]] > s.PREAMBLE[last[0] - 1]
    latency = m.bit_latency(time, dout, vdd / 2, edges, first_rising=rising)
    decided = m.decide_bits(time, dout, vdd / 2, s.PATTERN_S, s.BIT_S, len(s.PATTERN), latency)
    figure("latency_ns", latency * 1e9)
    figure("bits_correct", m.count_correct(decided, s.PATTERN))


if __name__ == "__main__":
    main()
