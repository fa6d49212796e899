# ------------------------------------------------------------------
# test_channel_post.py
# Tests of the channel bench's windows and bit decision
# ------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import agcmeas  # noqa: E402
import channel_post  # noqa: E402
import stimulus  # noqa: E402

CARRIER = 6e6
LEVEL = 0.33
OLD_WATCH_S = 25e-6


def late_excursion(step, end):
    """A down-step that recovers in 5 us, then leaves the 1 dB band from
    26 to 47 us after the step and peaks 1.73 dB over the level."""
    t = np.arange(0, end, 1 / CARRIER)
    x = t - step
    ratio = np.where(x < 0, 1.0, 1 - 0.5 * np.exp(-np.clip(x, 0, None) / 3e-6))
    bump = (10 ** (1.73 / 20) - 1) * np.sin(np.pi * np.clip((x - 13e-6) / 47e-6, 0, 1)) ** 2
    return t, LEVEL * (ratio + bump)


@pytest.mark.parametrize("leg", "abc")
def test_every_step_is_watched_past_the_limit(leg):
    for start, stop in channel_post.step_windows(leg):
        assert stop - start >= 45e-6 - 1e-12


@pytest.mark.parametrize("leg", "abc")
def test_late_excursion_fails_every_step(leg):
    for start, stop in channel_post.step_windows(leg):
        t, env = late_excursion(start, stop + 10e-6)

        # a 25 us window passed it
        assert agcmeas.settling_time(t, env, start, start + OLD_WATCH_S, LEVEL) < 6e-6
        assert agcmeas.overshoot_db(t, env, start, start + OLD_WATCH_S, LEVEL) < 1.0

        with pytest.raises(agcmeas.Unsettled):
            agcmeas.settling_time(t, env, start, stop, LEVEL)
        assert agcmeas.overshoot_db(t, env, start, stop, LEVEL) == pytest.approx(1.73, abs=0.02)


def test_startup_windows_end_before_each_legs_first_event():
    assert channel_post.startup_end("a") == stimulus.PREAMBLE_S
    for leg in "bc":
        assert channel_post.startup_end(leg) == stimulus.steps(leg)[0]
    # the worst start-up seen, 16.4 us, holds the band for 5 us in every window
    assert min(channel_post.startup_end(leg) for leg in "abc") > 16.4e-6 + 5e-6 + 10e-6


def keyed_output(latency, vdd=1.2, glitch_s=0.0):
    """DOUT for the preamble and pattern, with an optional glitch of the
    wrong level 0.6 of the way into every pattern bit."""
    bits = stimulus.bits()
    t = np.arange(0, stimulus.PATTERN_END_S + 2e-6, 1e-9)
    dout = np.zeros_like(t)
    for k, bit in enumerate(bits):
        begin = stimulus.PREAMBLE_S + stimulus.EDGE_S / 2 + k * stimulus.BIT_S + latency
        inside = (t >= begin) & (t < begin + stimulus.BIT_S)
        dout[inside] = vdd * bit
        if glitch_s and k >= len(stimulus.PREAMBLE):
            centre = begin + 0.6 * stimulus.BIT_S
            wrong = inside & (np.abs(t - centre) < glitch_s / 2)
            dout[wrong] = vdd * (1 - bit)
    return t, dout


def test_received_pattern_and_latency():
    t, dout = keyed_output(180e-9)
    latency, correct = channel_post.received(t, dout, 1.2)
    assert latency == pytest.approx(180e-9, abs=2e-9)
    assert correct == len(stimulus.PATTERN)


def test_received_counts_short_glitches():
    t, dout = keyed_output(180e-9, glitch_s=20e-9)
    _, correct = channel_post.received(t, dout, 1.2)
    assert correct == 0


def test_received_inverted_output_fails():
    t, dout = keyed_output(180e-9)
    with pytest.raises(ValueError):
        channel_post.received(t, 1.2 - dout, 1.2)
