# ------------------------------------------------------------------
# channel_post.py
# Figures of the channel bench from its leg waveforms
# ------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import agcmeas as m  # noqa: E402
import stimulus as s  # noqa: E402

LEGS = "abc"


def figure(name, value):
    print(f"{name} = {value:.6g}")


def missing(name, error):
    # an unsettled window prints no figure, so its row fails
    print(f"no figure {name}: {error}", file=sys.stderr)


def received(time, dout, vdd, pattern=s.PATTERN, edge_s=s.EDGE_S, preamble_s=s.PREAMBLE_S):
    """Latency from the last preamble bits, and the pattern bits received.

    The pattern follows the preamble that starts at preamble_s, as in the
    stimulus, and edge_s is the length of the input's keying edges. Each bit
    is decided from every point of DOUT in the middle half of the bit.
    """
    last = range(len(s.PREAMBLE) - 4, len(s.PREAMBLE))
    edges = [preamble_s + k * s.BIT_S + edge_s / 2 for k in last]
    rising = s.PREAMBLE[last[0]] > s.PREAMBLE[last[0] - 1]
    latency = m.bit_latency(time, dout, vdd / 2, edges, first_rising=rising)

    pattern_s = preamble_s + len(s.PREAMBLE) * s.BIT_S
    decided = m.decide_bits(time, dout, vdd / 2, pattern_s, s.BIT_S, len(pattern), latency)
    return latency, m.count_correct(decided, pattern)


def startup_end(leg):
    """End of a leg's start-up window: its preamble, or else its first step."""
    keyed = {name: flag for name, _, _, _, flag, _ in s.INPUTS}
    return s.PREAMBLE_S if keyed[leg] else s.steps(leg)[0]


def step_windows(leg):
    """Each step's window, from the step to the next step or the end."""
    step1, step2, end = s.steps(leg)
    return [(step1, step2), (step2, end)]


def read_leg(run, leg):
    """Time, differential output, DOUT and VCTRL of one leg's record."""
    return m.read_wrdata(os.path.join(run, f"channel_{leg}.txt"), ["v(dif)", "v(dout)", "v(vctrl)"])


def figures(run, vdd):
    data = {leg: read_leg(run, leg) for leg in LEGS}

    envelopes = {leg: m.envelope(data[leg]["time"], data[leg]["v(dif)"], s.CARRIER_HZ) for leg in LEGS}

    # settled levels before the steps, and the control voltage there
    before = {}
    vctrl = {}
    for leg in LEGS:
        t_env, env = envelopes[leg]
        step1 = s.steps(leg)[0]
        before[leg] = m.settled(t_env, env, step1, s.SETTLE_S)
        vctrl[leg] = m.settled(data[leg]["time"], data[leg]["v(vctrl)"], step1, s.SETTLE_S)
        figure(f"out_{leg}_mvpp", before[leg] * 1e3)
        figure(f"vctrl_{leg}_mv", vctrl[leg] * 1e3)
    figure("window_db", m.window_db(list(before.values())))
    figure("vctrl_span_mv", m.span(list(vctrl.values())) * 1e3)

    # acquisition, judged against the same input at the end of the run
    startup = {}
    for leg in LEGS:
        t_env, env = envelopes[leg]
        reference = m.settled(t_env, env, s.steps(leg)[2], s.SETTLE_S)
        try:
            startup[leg] = m.startup_time(t_env, env, 0.0, startup_end(leg), reference)
            figure(f"startup_{leg}_us", startup[leg] * 1e6)
        except m.Unsettled as error:
            missing(f"startup_{leg}_us", error)
    if len(startup) == len(LEGS):
        worst = max(startup.values())
        figure("startup_us", worst * 1e6)
        figure("acquire_margin_us", (s.PATTERN_S - worst) * 1e6)

    # 6 dB steps, each judged over its whole window against the level
    # before the first step
    settle = {}
    overshoot = {}
    for leg in LEGS:
        t_env, env = envelopes[leg]
        for order, (start, stop) in enumerate(step_windows(leg), 1):
            tag = f"{leg}_{order}"
            overshoot[tag] = m.overshoot_db(t_env, env, start, stop, before[leg])
            figure(f"overshoot_{tag}_db", overshoot[tag])
            try:
                settle[tag] = m.settling_time(t_env, env, start, stop, before[leg])
                figure(f"settle_{tag}_us", settle[tag] * 1e6)
                figure(f"tau_{tag}_us", m.time_constant(t_env, env, start, stop, before[leg]) * 1e6)
            except m.Unsettled as error:
                missing(f"settle_{tag}_us", error)
    if len(settle) == 2 * len(LEGS):
        figure("settle_us", max(settle.values()) * 1e6)
    figure("overshoot_db", max(overshoot.values()))

    # leg c runs at threshold code 111, and steps down first
    if "c_1" in settle:
        figure("settle_code7_us", settle["c_1"] * 1e6)

    # ASK pattern at 2 mVpp
    latency, correct = received(data["a"]["time"], data["a"]["v(dout)"], vdd)
    figure("latency_ns", latency * 1e9)
    figure("bits_correct", correct)
