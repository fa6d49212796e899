# ------------------------------------------------------------------
# test_pattern_noise.py
# Tests of the pattern-in-noise bench's keying and bit figures
# ------------------------------------------------------------------
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import channel_post   # noqa: E402
import pattern_noise  # noqa: E402
import stimulus       # noqa: E402

BITS = stimulus.PREAMBLE + pattern_noise.PATTERN


def keyed(latency, vdd=1.32, glitch_bit=None, glitch_at=0.5, glitch_s=30e-9, skew=0.0):
    """DOUT for the preamble and the pattern at a latency, rising edges
    skew later and falling edges skew earlier, with an optional glitch of
    the wrong level in one pattern bit."""
    t = np.arange(0, pattern_noise.END_S, 1e-9)
    level = np.zeros(len(BITS) + 1)
    for k, bit in enumerate(BITS):
        level[k + 1] = bit
    dout = np.zeros_like(t)
    for k, bit in enumerate(BITS):
        start = pattern_noise.PREAMBLE_S + stimulus.EDGE_S / 2 + k * stimulus.BIT_S + latency
        if bit != level[k]:
            start += skew if bit else -skew
        stop = pattern_noise.PREAMBLE_S + stimulus.EDGE_S / 2 + (k + 1) * stimulus.BIT_S + latency
        if k + 1 < len(BITS) and BITS[k + 1] != bit:
            stop += -skew if bit else skew
        inside = (t >= start) & (t < stop)
        dout[inside] = vdd * bit
        begin = start
        if glitch_bit is not None and k == len(stimulus.PREAMBLE) + glitch_bit:
            centre = begin + glitch_at * stimulus.BIT_S
            wrong = inside & (np.abs(t - centre) < glitch_s / 2)
            dout[wrong] = vdd * (1 - bit)
    return {"time": t, "v(dout)": dout}


def envelope_points():
    line = pattern_noise.envelope()
    values = [float(v) for v in re.findall(r"[-+0-9.e]+", line.split("PWL(")[1])]
    return np.array(values[0::2]), np.array(values[1::2])


def test_envelope_keys_the_pattern_after_the_preamble():
    times, peaks = envelope_points()
    assert peaks[0] == pytest.approx(pattern_noise.AMPLITUDE_V)
    for k, bit in enumerate(BITS):
        centre = pattern_noise.PREAMBLE_S + (k + 0.5) * stimulus.BIT_S
        assert np.interp(centre, times, peaks) == pytest.approx(bit * pattern_noise.AMPLITUDE_V)
    # carrier from the start until the preamble
    assert np.interp(pattern_noise.PREAMBLE_S - 1e-6, times, peaks) == pytest.approx(1e-3)
    assert times[-1] == pytest.approx(pattern_noise.END_S)


def test_pattern_has_runs_of_at_most_four():
    runs = "".join(map(str, pattern_noise.PATTERN)).replace("0", " ").split() + \
        "".join(map(str, pattern_noise.PATTERN)).replace("1", " ").split()
    assert max(len(run) for run in runs) == 4
    assert len(pattern_noise.PATTERN) == 32


def test_clean_output_at_its_latency():
    data = keyed(200e-9)
    latency, correct = channel_post.received(data["time"], data["v(dout)"], 1.32,
                                             pattern_noise.PATTERN, stimulus.EDGE_S,
                                             pattern_noise.PREAMBLE_S)
    assert latency == pytest.approx(200e-9, abs=2e-9)
    assert correct == 32
    figures = pattern_noise.judged(data, 1.32, latency)
    assert figures["correct"] == 32
    # the latency counts from the middle of the keying edge, the instants
    # from the start of the bit, so every edge lies half an edge nearer
    assert figures["margin"] == pytest.approx(500e-9 - stimulus.EDGE_S / 2, abs=3e-9)
    assert figures["extra"] == 0


def test_unequal_edges_count_no_noise_edges():
    # rising edges 120 ns late and falling edges 120 ns early, as a slow
    # rise against a fast fall; the first pattern edge then lies before
    # the mean latency
    data = keyed(200e-9, skew=120e-9)
    latency, correct = channel_post.received(data["time"], data["v(dout)"], 1.32,
                                             pattern_noise.PATTERN, stimulus.EDGE_S,
                                             pattern_noise.PREAMBLE_S)
    assert latency == pytest.approx(200e-9, abs=2e-9)
    figures = pattern_noise.judged(data, 1.32, latency)
    assert figures["correct"] == 32
    assert figures["extra"] == 0
    assert figures["margin"] == pytest.approx(500e-9 - 120e-9 - stimulus.EDGE_S / 2, abs=3e-9)
    mirrored = keyed(200e-9, skew=-120e-9)
    assert pattern_noise.judged(mirrored, 1.32, latency)["extra"] == 0


def test_glitch_in_a_zero_is_an_error_and_two_edges():
    # bit 5 of the pattern is a zero; a glitch at its centre
    assert pattern_noise.PATTERN[5] == 0
    data = keyed(200e-9, glitch_bit=5)
    figures = pattern_noise.judged(data, 1.32, 200e-9)
    assert figures["correct"] == 31
    assert figures["extra"] == 2
    assert figures["margin"] < 20e-9


def test_glitch_outside_the_middle_half_costs_margin_only():
    data = keyed(200e-9, glitch_bit=5, glitch_at=0.1)
    figures = pattern_noise.judged(data, 1.32, 200e-9)
    assert figures["correct"] == 32
    assert figures["margin"] == pytest.approx(0.4e-6 - 15e-9 - stimulus.EDGE_S / 2, abs=3e-9)


def test_wrong_latency_reads_errors():
    data = keyed(200e-9)
    assert pattern_noise.judged(data, 1.32, 700e-9)["correct"] < 32


def test_short_record_fails():
    data = keyed(200e-9)
    cut = data["time"] < pattern_noise.PATTERN_S + 10e-6
    with pytest.raises(ValueError):
        pattern_noise.judged({"time": data["time"][cut], "v(dout)": data["v(dout)"][cut]},
                             1.32, 200e-9)
