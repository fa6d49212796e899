# ------------------------------------------------------------------
# test_agcmeas.py
# Tests of the channel measurement functions
# ------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import agcmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CARRIER = 6e6


def case(name):
    return os.path.join(CASES, name)


def uneven_time(end, step, seed=3):
    """Time points with steps between 0.3 and 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(end / step) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= end]


# ------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------

def test_wrdata_transient_rc():
    data = agcmeas.read_wrdata(case("wrdata_tran.txt"), ["v(out)"])
    assert set(data) == {"time", "v(out)"}
    t, out = data["time"], data["v(out)"]
    late = t > 2e-6
    expected = 1 - np.exp(-(t[late] - 1.005e-6) / 1e-6)
    assert np.allclose(out[late], expected, atol=0.01)


def test_wrdata_complex_ac_rc():
    data = agcmeas.read_wrdata(case("wrdata_ac.txt"), ["v(out)", "i(v1)"])
    f = data["frequency"]
    expected = 1 / (1 + 2j * np.pi * f * 1e-6)
    assert np.allclose(data["v(out)"], expected, rtol=1e-6)
    assert np.allclose(data["i(v1)"], -(1 - expected) / 1e3, rtol=1e-6)


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_header_only.txt",
                                  "wrdata_ragged.txt", "wrdata_garbled.txt", "no_such_file.txt"])
def test_wrdata_bad_file(name):
    with pytest.raises(ValueError):
        agcmeas.read_wrdata(case(name), ["v(out)"])


def test_wrdata_absent_vector():
    with pytest.raises(ValueError):
        agcmeas.read_wrdata(case("wrdata_tran.txt"), ["v(out)", "v(vpk)"])


# ------------------------------------------------------------------
# envelope and loop response
# ------------------------------------------------------------------

def test_envelope_of_known_sine():
    t = uneven_time(20e-6, 2e-9)
    amplitude = np.where(t < 10e-6, 0.1, 0.4)
    v = 0.6 + amplitude / 2 * np.sin(2 * np.pi * CARRIER * t + 0.3)
    centres, vpp = agcmeas.envelope(t, v, CARRIER)
    assert np.allclose(np.diff(centres), 1 / CARRIER)
    assert np.allclose(vpp[centres < 9.8e-6], 0.1, rtol=0.005)
    assert np.allclose(vpp[centres > 10.2e-6], 0.4, rtol=0.005)


def test_envelope_needs_one_cycle():
    with pytest.raises(ValueError):
        agcmeas.envelope([0, 1e-8, 2e-8], [0, 1, 0], CARRIER)


def test_settled_mean_of_span():
    t = np.arange(0, 40e-6, 1 / CARRIER)
    env = 1e4 * t
    assert agcmeas.settled(t, env, 30e-6) == pytest.approx(1e4 * 27.5e-6, rel=0.01)
    assert agcmeas.settled(t, env, 30e-6, span=2e-6) == pytest.approx(1e4 * 29e-6, rel=0.01)


def exponential(final, start_ratio, tau, step=10e-6, end=60e-6):
    t = np.arange(0, end, 1 / CARRIER)
    ratio = np.where(t < step, 1.0, 1 + (start_ratio - 1) * np.exp(-(t - step) / tau))
    return t, final * ratio


@pytest.mark.parametrize("start_ratio, expected", [(2.0, math.log(1 / (10 ** (1 / 20) - 1))),
                                                   (0.5, math.log(0.5 / (1 - 10 ** (-1 / 20))))])
def test_settling_time_of_exponential(start_ratio, expected):
    tau = 3e-6
    t, env = exponential(0.3, start_ratio, tau)
    result = agcmeas.settling_time(t, env, 10e-6, 60e-6, 0.3)
    assert result == pytest.approx(expected * tau, abs=0.1e-6)


def test_settling_time_tolerance():
    tau = 3e-6
    t, env = exponential(0.3, 2.0, tau)
    wide = agcmeas.settling_time(t, env, 10e-6, 60e-6, 0.3, tol_db=3.0)
    assert wide == pytest.approx(tau * math.log(1 / (10 ** (3 / 20) - 1)), abs=0.1e-6)


def test_settling_time_unsettled_fails():
    t, env = exponential(0.3, 2.0, 100e-6)
    with pytest.raises(agcmeas.Unsettled):
        agcmeas.settling_time(t, env, 10e-6, 40e-6, 0.3)


def test_settling_time_needs_hold_before_window_end():
    tau = 3e-6
    t, env = exponential(0.3, 2.0, tau)
    entry = 10e-6 + tau * math.log(1 / (10 ** (1 / 20) - 1))
    assert agcmeas.settling_time(t, env, 10e-6, entry + 5.5e-6, 0.3) == pytest.approx(entry - 10e-6, abs=0.1e-6)
    with pytest.raises(agcmeas.Unsettled):
        agcmeas.settling_time(t, env, 10e-6, entry + 4.5e-6, 0.3)


def test_settling_time_reference_not_the_final_value():
    # settles exactly, but 2 dB away from the level before the step
    t, env = exponential(0.3 * 10 ** (2 / 20), 1.0, 3e-6)
    with pytest.raises(agcmeas.Unsettled):
        agcmeas.settling_time(t, env, 10e-6, 60e-6, 0.3)


def underdamped(final, start_ratio, sigma, omega, step=10e-6, end=60e-6):
    t = np.arange(0, end, 1 / CARRIER / 4)
    x = np.clip(t - step, 0, None)
    ratio = np.where(t < step, 1.0, 1 + (start_ratio - 1) * np.exp(-sigma * x) * np.cos(omega * x))
    return t, final * ratio


def first_extreme(sigma, omega):
    """Value of exp(-sigma t) cos(omega t) at its first extreme after t = 0."""
    t = (math.pi - math.atan(sigma / omega)) / omega
    return math.exp(-sigma * t) * math.cos(omega * t)


@pytest.mark.parametrize("start_ratio", [2.0, 0.5])
def test_overshoot_of_underdamped_step(start_ratio):
    sigma, omega = 2e5, 2 * math.pi * 60e3
    t, env = underdamped(0.3, start_ratio, sigma, omega)
    expected = abs(20 * math.log10(1 + (start_ratio - 1) * first_extreme(sigma, omega)))
    result = agcmeas.overshoot_db(t, env, 10e-6, 60e-6, 0.3)
    assert result == pytest.approx(expected, abs=0.02)
    assert result > 0.5


@pytest.mark.parametrize("start_ratio", [2.0, 0.5])
def test_overshoot_overdamped_is_zero(start_ratio):
    t, env = exponential(0.3, start_ratio, 3e-6)
    assert agcmeas.overshoot_db(t, env, 10e-6, 60e-6, 0.3) == 0.0


def test_startup_time_of_rising_envelope():
    tau = 4e-6
    t = np.arange(0, 100e-6, 1 / CARRIER)
    env = np.where(t < 5e-6, 0.0, 0.3 * (1 - np.exp(-(t - 5e-6) / tau)))
    expected = 5e-6 + tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert agcmeas.startup_time(t, env, 0.0, 80e-6, 0.3) == pytest.approx(expected, abs=0.1e-6)


# ------------------------------------------------------------------
# responses that must fail (first-circuit review cases)
# ------------------------------------------------------------------

def test_ringing_loop_fails_settling():
    # 45 us ringing period, judged over the 25 us between two steps
    sigma, omega = 2e4, 2 * math.pi / 45e-6
    t, env = underdamped(0.3, 2.0, sigma, omega, step=135e-6, end=185e-6)
    with pytest.raises(agcmeas.Unsettled):
        agcmeas.settling_time(t, env, 135e-6, 160e-6, 0.3)
    assert agcmeas.overshoot_db(t, env, 135e-6, 185e-6, 0.3) > 1.5


def test_slow_loop_fails_settling():
    t, env = exponential(0.3, 2.0, 50e-6, step=135e-6, end=185e-6)
    with pytest.raises(agcmeas.Unsettled):
        agcmeas.settling_time(t, env, 135e-6, 160e-6, 0.3)


def test_clipped_burst_fails_acquisition():
    # an output clipped at 1.3 Vpp for the whole burst, against a 0.43 Vpp level
    ones = 100e-6 + (np.arange(0, 50, 2) + 0.5) * 1e-6
    level = np.full_like(ones, 1.3)
    with pytest.raises(agcmeas.Unsettled):
        agcmeas.startup_time(ones, level, 100e-6, ones[-1], 0.43)


def test_acquisition_after_window_fails():
    # acquires at 120 us, window ends at 80 us
    t = np.arange(0, 185e-6, 1 / CARRIER)
    env = np.where(t < 120e-6, 1.3, 0.43)
    with pytest.raises(agcmeas.Unsettled):
        agcmeas.startup_time(t, env, 0.0, 80e-6, 0.43)
    assert agcmeas.startup_time(t, env, 0.0, 185e-6, 0.43) == pytest.approx(120e-6, abs=0.2e-6)


# ------------------------------------------------------------------
# data output
# ------------------------------------------------------------------

BIT = 1e-6


def data_output(bits, rise_delay, fall_delay, t_first=2e-6, vdd=1.2, slope=5e-9):
    """DOUT for a bit pattern, with its own delays for rising and falling edges."""
    t = uneven_time(t_first + (len(bits) + 1) * BIT, 1e-9)
    dout = np.zeros_like(t)
    level, edges = 0, []
    for k, bit in enumerate(bits):
        if bit != level:
            edge = t_first + k * BIT
            edges.append(edge)
            delay = rise_delay if bit else fall_delay
            ramp = np.clip((t - edge - delay) / slope + 0.5, 0, 1)
            dout = np.where(t < edge, dout, vdd * (ramp if bit else 1 - ramp))
            level = bit
    return t, dout, edges


def test_latency_rising_and_falling():
    bits = [1, 0, 1, 0, 1, 1, 0, 0]
    t, dout, edges = data_output(bits, 120e-9, 180e-9)
    assert agcmeas.bit_latency(t, dout, 0.6, edges) == pytest.approx(
        (3 * 120e-9 + 3 * 180e-9) / 6, abs=1e-9)
    assert agcmeas.bit_latency(t, dout, 0.6, edges[1:], first_rising=False) == pytest.approx(
        (2 * 120e-9 + 3 * 180e-9) / 5, abs=1e-9)


def test_latency_swapped_polarity_fails():
    t, dout, edges = data_output([1, 0, 1, 0], 120e-9, 180e-9)
    with pytest.raises(ValueError):
        agcmeas.bit_latency(t, 1.2 - dout, 0.6, edges)


def test_latency_missing_edge_fails():
    t, dout, edges = data_output([1, 0, 1, 0], 120e-9, 180e-9)
    with pytest.raises(ValueError):
        agcmeas.bit_latency(t, dout, 0.6, [edges[0], edges[0] + 0.1e-6])


def test_decisions_of_pattern():
    bits = [1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0]
    t, dout, _ = data_output(bits, 150e-9, 150e-9)
    assert agcmeas.decide_bits(t, dout, 0.6, 2e-6, BIT, len(bits), 150e-9) == bits


def test_decisions_follow_latency():
    bits = [1, 0, 1, 1, 0, 0]
    t, dout, _ = data_output(bits, 700e-9, 700e-9)
    assert agcmeas.decide_bits(t, dout, 0.6, 2e-6, BIT, len(bits), 700e-9) == bits
    # without the latency every edge lands inside the sampled half
    undecided = agcmeas.UNDECIDED
    assert agcmeas.decide_bits(t, dout, 0.6, 2e-6, BIT, len(bits), 0.0) == [
        undecided, undecided, undecided, 1, undecided, 0]


def test_glitching_output_counts_errors():
    # 200 ns of the wrong level inside every bit
    bits = [1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0]
    t, dout, _ = data_output(bits, 150e-9, 150e-9)
    glitch = np.zeros_like(t, dtype=bool)
    for k in range(len(bits)):
        start = 2e-6 + 150e-9 + k * BIT + 0.4 * BIT
        glitch |= (t > start) & (t < start + 200e-9)
    dout = np.where(glitch, 1.2 - dout, dout)
    decided = agcmeas.decide_bits(t, dout, 0.6, 2e-6, BIT, len(bits), 150e-9)
    assert decided == [agcmeas.UNDECIDED] * len(bits)
    assert agcmeas.count_correct(decided, bits) == 0


def test_glitch_outside_middle_half_is_ignored():
    bits = [1, 0, 1, 1, 0, 0]
    t, dout, _ = data_output(bits, 150e-9, 150e-9)
    glitch = np.zeros_like(t, dtype=bool)
    for k in range(len(bits)):
        start = 2e-6 + 150e-9 + k * BIT + 0.05 * BIT
        glitch |= (t > start) & (t < start + 150e-9)
    dout = np.where(glitch, 1.2 - dout, dout)
    assert agcmeas.decide_bits(t, dout, 0.6, 2e-6, BIT, len(bits), 150e-9) == bits


def test_short_glitch_between_old_instants_counts_errors():
    # 20 ns of the wrong level midway between two of nine instants that
    # once sampled the middle half, 62.5 ns apart
    bits = [1, 0, 1, 1, 0, 0, 0, 1]
    t, dout, _ = data_output(bits, 150e-9, 150e-9)
    glitch = np.zeros_like(t, dtype=bool)
    for k in range(len(bits)):
        centre = 2e-6 + 150e-9 + k * BIT + 0.25 * BIT + 1.5 * BIT / 16
        glitch |= (t > centre - 10e-9) & (t < centre + 10e-9)
    glitched = np.where(glitch, 1.2 - dout, dout)
    old_instants = 2e-6 + 150e-9 + BIT * (np.arange(len(bits))[:, None] + 0.25 + 0.5 * np.arange(9) / 8)
    assert not np.any(np.interp(old_instants, t, glitched) != np.interp(old_instants, t, dout))
    decided = agcmeas.decide_bits(t, glitched, 0.6, 2e-6, BIT, len(bits), 150e-9)
    assert decided == [agcmeas.UNDECIDED] * len(bits)


def test_bit_window_between_two_points_is_decided():
    # a record with one point per 2 us still decides from the interpolated ends
    t = np.array([0.0, 2e-6, 4e-6, 6e-6])
    dout = np.array([1.2, 1.2, 0.0, 0.0])
    assert agcmeas.decide_bits(t, dout, 0.6, 0.0, BIT, 2, 0.0) == [1, 1]
    assert agcmeas.decide_bits(t, dout, 0.6, 4e-6, BIT, 2, 0.0) == [0, 0]
    assert agcmeas.decide_bits(t, dout, 0.6, 2e-6, BIT, 2, 0.0) == [1, 0]
    assert agcmeas.decide_bits(t, dout, 0.6, 2.5e-6, BIT, 1, 0.0) == [agcmeas.UNDECIDED]


def test_decisions_reject_garbled_input():
    bits = [1, 0, 1, 1]
    t, dout, _ = data_output(bits, 150e-9, 150e-9)
    with pytest.raises(ValueError):
        agcmeas.decide_bits(t, dout[:-1], 0.6, 2e-6, BIT, len(bits), 150e-9)
    with pytest.raises(ValueError):
        agcmeas.decide_bits(t[::-1], dout, 0.6, 2e-6, BIT, len(bits), 150e-9)
    with pytest.raises(ValueError):
        agcmeas.decide_bits(t, dout, 0.6, 2e-6, BIT, len(bits) + 2, 150e-9)


# ------------------------------------------------------------------
# Edge margin and noise edges
# ------------------------------------------------------------------

def sampling_instants(count, latency, t_first=2e-6):
    return t_first + latency + BIT * (np.arange(count) + 0.5)


@pytest.mark.parametrize("rise, fall", [(150e-9, 250e-9), (250e-9, 150e-9)])
def test_edge_margin_of_unequal_delays(rise, fall):
    # sampled at the rising latency, the falling edges come 100 ns late, so
    # they lie 400 ns from the next instant in either order
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    t, dout, _ = data_output(bits, rise, fall)
    instants = sampling_instants(len(bits), min(rise, fall))
    assert agcmeas.edge_margin(t, dout, 0.6, instants) == pytest.approx(400e-9, abs=2e-9)


def test_edge_margin_of_a_glitch_near_an_instant():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    t, dout, _ = data_output(bits, 150e-9, 150e-9)
    instants = sampling_instants(len(bits), 150e-9)
    assert agcmeas.edge_margin(t, dout, 0.6, instants) == pytest.approx(500e-9, abs=2e-9)
    near = (t > instants[4] + 30e-9) & (t < instants[4] + 50e-9)
    glitched = np.where(near, 1.2 - dout, dout)
    assert agcmeas.edge_margin(t, glitched, 0.6, instants) == pytest.approx(30e-9, abs=2e-9)


def test_edge_margin_rejects():
    bits = [1, 0, 1, 1]
    t, dout, _ = data_output(bits, 150e-9, 150e-9)
    instants = sampling_instants(len(bits), 150e-9)
    with pytest.raises(ValueError):
        agcmeas.edge_margin(t, np.zeros_like(t), 0.6, instants)
    with pytest.raises(ValueError):
        agcmeas.edge_margin(t, dout, 0.6, instants[::-1])
    with pytest.raises(ValueError):
        agcmeas.edge_margin(t, dout, 0.6, instants[:1])


def test_extra_edges_counts_glitches_only():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    t, dout, _ = data_output(bits, 150e-9, 150e-9)
    begin, end = 2e-6 + 150e-9 - 0.5 * BIT, 2e-6 + 150e-9 + (len(bits) - 0.5) * BIT
    expected = agcmeas.changes(bits, 0)
    assert expected == 6
    assert agcmeas.extra_edges(t, dout, 0.6, begin, end, expected) == 0
    near = (t > 4.6e-6) & (t < 4.62e-6)
    assert agcmeas.extra_edges(t, np.where(near, 1.2 - dout, dout), 0.6, begin, end, expected) == 2


def test_extra_edges_rejects():
    bits = [1, 0, 1, 1]
    t, dout, _ = data_output(bits, 150e-9, 150e-9)
    with pytest.raises(ValueError):
        agcmeas.extra_edges(t, dout, 0.6, 3e-6, 2e-6, 0)
    with pytest.raises(ValueError):
        agcmeas.extra_edges(t, dout, 0.6, 1e-6, t[-1] + 1e-6, 0)


def test_changes_depend_on_the_bit_before():
    assert agcmeas.changes([1, 1, 0, 0, 1], 0) == 3
    assert agcmeas.changes([1, 1, 0, 0, 1], 1) == 2
    assert agcmeas.changes([], 1) == 0


def test_count_correct():
    assert agcmeas.count_correct([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    assert agcmeas.count_correct([1, 0], [1, 0]) == 2
    with pytest.raises(ValueError):
        agcmeas.count_correct([1, 0, 1], [1, 0])


@pytest.mark.parametrize("values", [[0.1, 0.2], [0.2, 0.1], [0.2, 0.1, 0.15]])
def test_window_db(values):
    assert agcmeas.window_db(values) == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("values", [[0.1, 0.0], [-0.1, 0.2], [], [0.1, float("nan")]])
def test_window_db_rejects(values):
    with pytest.raises(ValueError):
        agcmeas.window_db(values)


@pytest.mark.parametrize("values", [[0.61, 0.25, 0.4], [0.25, 0.61], [0.4, 0.61, 0.25]])
def test_span_both_orders(values):
    assert agcmeas.span(values) == pytest.approx(0.36)


@pytest.mark.parametrize("values", [[], [0.3], [0.3, float("nan")]])
def test_span_rejects(values):
    with pytest.raises(ValueError):
        agcmeas.span(values)


def test_peak_to_peak_of_a_climb():
    # VCTRL still climbing at 1 mV/us reads 10 mV over 10 us, either way
    t = np.linspace(0, 100e-6, 20001)
    rising = 0.4 + 1e3 * t
    assert agcmeas.peak_to_peak(t, rising, 90e-6, 100e-6) == pytest.approx(0.01, rel=1e-6)
    assert agcmeas.peak_to_peak(t, 1 - rising, 90e-6, 100e-6) == pytest.approx(0.01, rel=1e-6)
    assert agcmeas.peak_to_peak(t, rising, 90e-6, 95e-6) == pytest.approx(0.005, rel=1e-6)


def test_peak_to_peak_of_a_limit_cycle():
    # a 10 us cycle has no drift between means 10 us apart, but its swing counts
    t = np.linspace(0, 100e-6, 20001)
    cycle = 0.9 + 2e-3 * np.sin(2 * np.pi * t / 10e-6)
    assert agcmeas.peak_to_peak(t, cycle, 90e-6, 100e-6) == pytest.approx(4e-3, rel=1e-3)


def test_peak_to_peak_rejects():
    t = np.linspace(0, 100e-6, 201)
    v = np.zeros_like(t)
    with pytest.raises(ValueError):
        agcmeas.peak_to_peak(t, v, 90e-6, 120e-6)
    with pytest.raises(ValueError):
        agcmeas.peak_to_peak(t, v, 95e-6, 90e-6)
    with pytest.raises(ValueError):
        agcmeas.peak_to_peak(t, v[:-1], 80e-6, 90e-6)


# ------------------------------------------------------------------
# spectrum
# ------------------------------------------------------------------

F1, F2 = 5.9e6, 6.1e6


def two_tone(low, high, a1=0.15, a2=0.1):
    t = uneven_time(40e-6, 1e-9)
    v = (0.6 + a1 * np.sin(2 * np.pi * F1 * t) + a2 * np.sin(2 * np.pi * F2 * t + 1.0)
         + low * np.sin(2 * np.pi * (2 * F1 - F2) * t + 0.4)
         + high * np.sin(2 * np.pi * (2 * F2 - F1) * t + 2.0))
    return t, v


@pytest.mark.parametrize("low, high", [(1.25e-3, 0.3e-3), (0.3e-3, 1.25e-3)])
def test_im3_worse_product(low, high):
    t, v = two_tone(low, high)
    expected = 20 * math.log10(1.25e-3 / 0.125)
    assert agcmeas.im3_dbc(t, v, F1, F2, 5e-6, 38e-6) == pytest.approx(expected, abs=0.1)


def test_im3_record_too_short():
    t, v = two_tone(1e-3, 1e-3)
    with pytest.raises(ValueError):
        agcmeas.im3_dbc(t, v, F1, F2, 5e-6, 12e-6)


# ------------------------------------------------------------------
# loop gain
# ------------------------------------------------------------------

def tian_runs(gain, r_out, r_in):
    """Probe runs on an inverting amplifier whose output feeds its own input.

    The amplifier (gain, output resistance r_out) drives node o, the loop
    closes through the series source to node i, loaded by r_in. The shunt
    source drives node i, at the positive terminal.
    """
    results = []
    for v_series, i_shunt in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns: v(i), v(o), current into the positive terminal
        matrix = np.array([[1 / r_in, 0, 1],
                           [gain / r_out, 1 / r_out, -1],
                           [1, -1, 0]], dtype=complex)
        rhs = np.array([i_shunt, 0, v_series], dtype=complex)
        v_i, _, current = np.linalg.solve(matrix, rhs)
        results += [current, v_i]
    return results


def test_tian_unilateral_loop():
    A, B, C, D = tian_runs(10.0, 1e3, 3e3)
    assert agcmeas.tian_loop_gain(A, B, C, D) == pytest.approx(10.0 * 3e3 / 4e3)


def test_tian_single_pole_loop():
    freq = np.logspace(3, 8, 11)
    gain = 100 / (1 + 1j * freq / 1e5)
    runs = [tian_runs(g, 2e3, 2e3) for g in gain]
    A, B, C, D = (np.array(column) for column in zip(*runs))
    assert np.allclose(agcmeas.tian_loop_gain(A, B, C, D), gain / 2)


def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def analytic_margin(dc_gain, pole1, pole2):
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


@pytest.mark.parametrize("dc_gain, pole2", [(1000, 2e6), (1000, 0.5e6), (300, 5e6)])
def test_phase_margin_two_pole(dc_gain, pole2):
    freq = np.logspace(1, 9, 8 * 40 + 1)
    T = two_pole(freq, dc_gain, 1e3, pole2)
    expected = analytic_margin(dc_gain, 1e3, pole2)
    assert agcmeas.phase_margin(freq, T) == pytest.approx(expected, abs=0.3)


def test_phase_margin_of_swapped_sign_fails():
    freq = np.logspace(1, 9, 8 * 40 + 1)
    T = two_pole(freq, 1000, 1e3, 2e6)
    assert agcmeas.phase_margin(freq, T) > 45
    with pytest.raises(ValueError):
        agcmeas.phase_margin(freq, -T)


def test_phase_margin_without_crossing():
    freq = np.logspace(1, 9, 81)
    with pytest.raises(ValueError):
        agcmeas.phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))


# ------------------------------------------------------------------
# loop time constant
# ------------------------------------------------------------------

STEP_TAU = 10e-6
FINAL_TAU = 0.3


def response(tau, jump_db, end=60e-6):
    t = np.arange(0, end, 1 / 6e6)
    error_db = np.where(t < STEP_TAU, 0.0, jump_db * np.exp(-(t - STEP_TAU) / tau))
    return t, FINAL_TAU * 10 ** (error_db / 20)


@pytest.mark.parametrize("tau", [2e-6, 5e-6])
def test_step_up_known_tau(tau):
    t, env = response(tau, 6.0)
    assert agcmeas.time_constant(t, env, STEP_TAU, 60e-6, FINAL_TAU) == pytest.approx(tau, rel=0.05)


def test_step_down_same_as_up():
    t, env = response(4e-6, -6.0)
    assert agcmeas.time_constant(t, env, STEP_TAU, 60e-6, FINAL_TAU) == pytest.approx(4e-6, rel=0.05)


def test_unsettled_time_constant_fails():
    t, env = response(100e-6, 6.0)
    with pytest.raises(agcmeas.Unsettled):
        agcmeas.time_constant(t, env, STEP_TAU, 30e-6, FINAL_TAU)


def test_garbled_inputs_fail():
    t, env = response(4e-6, 6.0)
    with pytest.raises(ValueError):
        agcmeas.time_constant(t, env[:-1], STEP_TAU, 60e-6, FINAL_TAU)
    with pytest.raises(ValueError):
        agcmeas.time_constant(t, -env, STEP_TAU, 60e-6, FINAL_TAU)
    with pytest.raises(ValueError):
        agcmeas.time_constant([], [], STEP_TAU, 60e-6, FINAL_TAU)
    with pytest.raises(ValueError):
        agcmeas.time_constant(t, env, 70e-6, 80e-6, FINAL_TAU)
