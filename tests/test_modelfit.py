# ------------------------------------------------------------------
# test_modelfit.py
# Tests of the model's parameter fits and its error
# ------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import modelfit as fit  # noqa: E402

FREQ = np.logspace(5, 9, 81)


def single_pole(gain, pole_hz):
    return gain / np.sqrt(1 + (FREQ / pole_hz) ** 2)


def highpass(passband, corner_hz):
    ratio = FREQ / corner_hz
    return passband * ratio / np.sqrt(1 + ratio ** 2)


def sweep(vctrl, gain, pole_hz, passband, corner_hz):
    return np.column_stack([FREQ, np.full(FREQ.size, vctrl), single_pole(gain, pole_hz),
                            highpass(passband, corner_hz)])


# ------------------------------------------------------------------
# Stage and filter laws
# ------------------------------------------------------------------

def test_pole_of_a_single_pole_stage():
    assert fit.pole_frequency(FREQ, single_pole(3.0, 50e6), 3.0) == pytest.approx(50e6, rel=0.01)


def test_pole_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        fit.pole_frequency(FREQ, single_pole(3.0, 5e9), 3.0)


def test_attenuating_stage_without_pole_takes_the_sweep_top():
    flat = np.full(FREQ.size, 0.2)
    assert fit.stage_pole(FREQ, flat, 0.2) == pytest.approx(FREQ[-1])
    with pytest.raises(ValueError):
        fit.stage_pole(FREQ, np.full(FREQ.size, 2.0), 2.0)


def test_highpass_corner_known_answer():
    assert fit.highpass_corner(FREQ, highpass(0.9, 150e3), 0.9) == pytest.approx(150e3, rel=1e-6)


def test_stage_law_reads_each_sweep():
    rows = np.vstack([sweep(0.5, 2.0, 80e6, 0.95, 140e3), sweep(0.6, 3.5, 45e6, 0.9, 150e3)])
    law = fit.stage_law(rows, filtered=True)
    assert law["vctrl"].tolist() == [0.5, 0.6]
    # gain at 1 MHz, under the pole's own loss there
    assert law["gain"] == pytest.approx([2.0, 3.5], rel=1e-3)
    assert law["pole_hz"] == pytest.approx([80e6, 45e6], rel=0.01)
    assert law["follow"] == pytest.approx([0.95, 0.9], rel=1e-3)
    assert law["corner_hz"] == pytest.approx([140e3, 150e3], rel=1e-3)


def test_stage_law_fails_on_falling_vctrl():
    rows = np.vstack([sweep(0.6, 2.0, 80e6, 0.95, 140e3), sweep(0.5, 3.5, 45e6, 0.9, 150e3)])
    with pytest.raises(ValueError):
        fit.stage_law(rows)


def test_stage_law_fails_on_garbled_rows():
    rows = sweep(0.5, 2.0, 80e6, 0.95, 140e3)
    with pytest.raises(ValueError):
        fit.stage_law(rows[:, :3])
    with pytest.raises(ValueError):
        fit.stage_law(np.vstack([rows, rows[:40]]))


def test_output_limit_takes_the_smaller_end():
    assert fit.output_limit([-0.4, 0, 0.4], [-0.65, 0, 0.6]) == pytest.approx(0.6)
    assert fit.output_limit([-0.4, 0, 0.4], [-0.6, 0, 0.65]) == pytest.approx(0.6)


def test_operating_points_parsed_and_short_log_fails():
    text = "\n".join(f"op {0.1 * k:.2f} {1e-6 * (5 - k):.3e}" for k in range(6))
    points = fit.operating_points("noise line\n" + text)
    assert points[2].tolist() == pytest.approx([0.2, 3e-6])
    with pytest.raises(ValueError):
        fit.operating_points("op 0.1 1e-6\nop 0.2 garbled")


# ------------------------------------------------------------------
# Error amplifier and peak detector
# ------------------------------------------------------------------

def test_output_shift_zero_at_the_hold_point():
    volts = np.array([0.1, 0.7, 1.2])
    shift = fit.output_shift(volts, [30e-9, 18e-9, -37e-9], [-2e-9, -14e-9, -55e-9], 0.7)
    assert shift.tolist() == pytest.approx([12e-9, 0.0, -48e-9])


def test_output_shift_fails_when_not_driven_both_ways():
    with pytest.raises(ValueError):
        fit.output_shift([0.1, 0.7, 1.2], [30e-9, -1e-9, -37e-9], [-2e-9, -14e-9, -55e-9], 0.7)
    with pytest.raises(ValueError):
        fit.output_shift([0.1, 0.7], [30e-9, 18e-9], [-2e-9, -14e-9], 0.7)


def test_rise_time_of_an_exponential():
    t = np.linspace(0, 5e-6, 5001)
    v = 0.1 + 0.05 * (1 - np.exp(-np.maximum(t - 1e-6, 0) / 0.4e-6))
    assert fit.rise_time(t, v, 1e-6, 0.1, 0.15) == pytest.approx(0.4e-6, rel=0.01)
    with pytest.raises(ValueError):
        fit.rise_time(t, v, 1e-6, 0.1, 0.3)


def test_amplitude_of_a_carrier():
    t = np.linspace(0, 2e-6, 4001)
    v = 0.6 + 0.15 * np.sin(2 * math.pi * 6e6 * t)
    assert fit.amplitude_between(t, v, 0.5e-6, 1.5e-6) == pytest.approx(0.15, rel=1e-3)
    with pytest.raises(ValueError):
        fit.amplitude_between(t, v, 3e-6, 4e-6)


def test_entry_time_of_a_climb():
    t = np.linspace(0, 600e-6, 6001)
    v = 0.9 - 0.35 * np.exp(-np.maximum(t - 40e-6, 0) / 50e-6)
    # 0.35 exp(-x / 50 us) = 10 mV at x = 50 ln 35 us
    assert fit.entry_time(t, v, 40e-6, 0.9, 0.01, 50e-6) == pytest.approx(50e-6 * math.log(35), rel=0.01)


def test_entry_time_fails_on_a_slow_climb():
    t = np.linspace(0, 600e-6, 6001)
    v = 0.55 + 0.35 * t / 600e-6
    with pytest.raises(ValueError):
        fit.entry_time(t, v, 40e-6, 0.92, 0.01, 50e-6)


def test_slope_between_known_and_empty():
    t = np.linspace(0, 1e-6, 101)
    assert fit.slope_between(t, 0.2 - 3e3 * t, 0, 1e-6) == pytest.approx(-3e3)
    with pytest.raises(ValueError):
        fit.slope_between(t, t, 2e-6, 3e-6)


def test_hold_mean_near_the_peak_with_a_slow_release():
    assert fit.hold_mean(0.1, 3e-6) == pytest.approx(0.1, rel=0.05)
    assert fit.hold_mean(0.1, 3e-6) < 0.1
    # a release ten times faster leaves the hold lower
    assert fit.hold_mean(0.1, 0.3e-6) < fit.hold_mean(0.1, 3e-6) - 0.005


def test_fall_time_known_and_never():
    t = np.linspace(0, 2e-6, 2001)
    v = 0.3 - 1e5 * t
    assert fit.fall_time(t, v, 0.5e-6, 0.2) == pytest.approx(0.5e-6, abs=2e-9)
    with pytest.raises(ValueError):
        fit.fall_time(t, v, 0, -1.0)


def test_gate_ratio_between_open_and_shut():
    assert fit.gate_ratio([0.6, 0.4, 0.25], [1.0, 0.9, 0.0]) == pytest.approx(0.325)
    assert fit.gate_ratio([0.25, 0.4, 0.6], [0.0, 0.9, 1.0]) == pytest.approx(0.325)


def test_gate_ratio_fails_when_undecided():
    with pytest.raises(ValueError):
        fit.gate_ratio([0.6, 0.4, 0.25], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        fit.gate_ratio([0.6, 0.4, 0.25], [0.0, 1.0, 1.0])


# ------------------------------------------------------------------
# Model against the transistors
# ------------------------------------------------------------------

VCTRL = np.linspace(0.5, 1.0, 6)
CHAIN = np.array([-20.0, 0.0, 20.0, 40.0, 55.0, 60.0])


def test_gain_error_worst_in_either_order():
    model = CHAIN + np.array([0.0, 0.3, -1.2, 0.5, 0.2, 0.0])
    error, where = fit.gain_error(VCTRL, model, CHAIN)
    assert error == pytest.approx(1.2)
    assert where == pytest.approx(VCTRL[2])
    error, where = fit.gain_error(VCTRL[::-1], model[::-1], CHAIN[::-1])
    assert (error, where) == (pytest.approx(1.2), pytest.approx(VCTRL[2]))


def test_gain_error_ignores_points_under_the_range():
    model = CHAIN + np.array([9.0, 0.3, 0.1, 0.5, 0.2, 0.0])
    assert fit.gain_error(VCTRL, model, CHAIN)[0] == pytest.approx(0.5)


def test_gain_error_fails_on_missing_or_bad_points():
    with pytest.raises(ValueError):
        fit.gain_error(VCTRL, CHAIN[:-1], CHAIN)
    with pytest.raises(ValueError):
        fit.gain_error(VCTRL, np.where(VCTRL > 0.9, math.nan, CHAIN), CHAIN)
    with pytest.raises(ValueError):
        fit.gain_error(VCTRL, CHAIN, CHAIN - 30)
