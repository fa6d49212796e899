# ------------------------------------------------------------------
# test_noise_check.py
# Tests of the seeded idle noise and its figures
# ------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import noise_check as nc  # noqa: E402

FREQ = np.logspace(5, 8, 61)


def test_band_rms_of_flat_density():
    # 10 nV/rtHz from 1 to 5 MHz is 20 uVrms
    flat = np.full(FREQ.size, 10e-9)
    assert nc.band_rms(FREQ, flat, 1e6, 5e6) == pytest.approx(20e-6, rel=1e-6)


def test_band_rms_refuses_band_outside_spectrum():
    flat = np.full(FREQ.size, 10e-9)
    with pytest.raises(ValueError):
        nc.band_rms(FREQ, flat, 1e6, 200e6)
    with pytest.raises(ValueError):
        nc.band_rms(FREQ, flat, 5e6, 1e6)


def test_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        nc.band_rms(FREQ[::-1], np.full(FREQ.size, 1e-9), 1e6, 5e6)
    with pytest.raises(ValueError):
        nc.band_rms(FREQ, np.full(FREQ.size - 1, 1e-9), 1e6, 5e6)
    with pytest.raises(ValueError):
        nc.density_at(FREQ, np.full(FREQ.size, np.nan), 6e6)


def test_seeded_noise_has_the_density_asked():
    # 20 nV/rtHz from 100 kHz to 100 MHz is 632 uVrms; a factor of 2 in the
    # scaling would read 3 or 6 dB off
    flat = np.full(FREQ.size, 20e-9)
    _, volts = nc.seeded_noise(FREQ, flat, 2e-9, 200e-6, 7, 1e5, 1e8)
    assert np.std(volts) == pytest.approx(nc.band_rms(FREQ, flat, 1e5, 1e8), rel=0.03)


def test_seeded_noise_follows_the_shape():
    # 4x the density above 10 MHz: the power there grows 16 times
    shaped = np.where(FREQ > 10e6, 40e-9, 10e-9)
    step, end = 2e-9, 200e-6
    _, volts = nc.seeded_noise(FREQ, shaped, step, end, 3, 1e5, 1e8)
    spectrum = np.abs(np.fft.rfft(volts)) ** 2
    bins = np.fft.rfftfreq(volts.size, step)
    low = spectrum[(bins > 2e6) & (bins < 8e6)].mean()
    high = spectrum[(bins > 20e6) & (bins < 80e6)].mean()
    assert high / low == pytest.approx(16, rel=0.1)


def test_seeds_give_other_noise_and_repeat():
    flat = np.full(FREQ.size, 20e-9)
    _, first = nc.seeded_noise(FREQ, flat, 2e-9, 10e-6, 1, 1e5, 1e8)
    _, again = nc.seeded_noise(FREQ, flat, 2e-9, 10e-6, 1, 1e5, 1e8)
    _, other = nc.seeded_noise(FREQ, flat, 2e-9, 10e-6, 2, 1e5, 1e8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def record(pulse_start=None, pulse_ns=20):
    t = np.arange(0, 10e-6 + 1e-12, 1e-9)
    out = 0.1 + 0.05 * np.sin(2 * np.pi * 6e6 * t)
    vpk = np.where(t > 8e-6, 0.03, 0.0005)
    dout = np.zeros_like(t)
    if pulse_start is not None:
        dout[(t >= pulse_start) & (t < pulse_start + pulse_ns * 1e-9)] = 1.2
    return t, out, vpk, dout


def test_idle_figures_known_answer():
    t, out, vpk, dout = record(pulse_start=5e-6)
    figures = nc.idle_figures(t, out, vpk, dout, 1.2, 2e-6, 10e-6)
    # rms about the mean of a 50 mV sine is 35.4 mV; the offset is removed
    assert figures["out_rms"] == pytest.approx(0.05 / np.sqrt(2), rel=0.01)
    assert 19e-9 <= figures["dout_high_s"] <= 22e-9
    assert figures["vpk_max"] == pytest.approx(0.03)


def test_pulse_before_window_is_not_counted():
    t, out, vpk, dout = record(pulse_start=1e-6)
    assert nc.idle_figures(t, out, vpk, dout, 1.2, 2e-6, 10e-6)["dout_high_s"] == 0


def test_single_high_point_is_not_zero():
    t, out, vpk, dout = record()
    dout[6000] = 1.2
    assert nc.idle_figures(t, out, vpk, dout, 1.2, 2e-6, 10e-6)["dout_high_s"] > 0


def test_record_short_of_the_window_fails():
    t, out, vpk, dout = record()
    keep = t < 8e-6
    with pytest.raises(ValueError):
        nc.idle_figures(t[keep], out[keep], vpk[keep], dout[keep], 1.2, 2e-6, 10e-6)


def waveform_density(volts, step, factor, low, high, seed=11):
    """Mean one-sided density from low to high of the straight lines
    between the points, drawn on a grid factor times finer."""
    fine = np.arange((volts.size - 1) * factor + 1) * step / factor
    drawn = np.interp(fine, step * np.arange(volts.size), volts)
    spectrum = 2 * np.abs(np.fft.rfft(drawn)) ** 2 * (step / factor) / drawn.size
    bins = np.fft.rfftfreq(drawn.size, step / factor)
    return np.sqrt(spectrum[(bins > low) & (bins < high)].mean())


def test_interpolated_noise_holds_its_density_between_the_points():
    # at 5 ns the lines between the points keep sinc^2 of the density,
    # 0.90 at 36 MHz and 0.81 at 50 MHz; the interpolated source keeps
    # 20 nV/rtHz there
    flat = np.full(FREQ.size, 20e-9)
    step, end = 5e-9, 100e-6
    _, plain = nc.seeded_noise(FREQ, flat, step, end, 5, 1e5, 1e8)
    _, held = nc.seeded_noise(FREQ, flat, step, end, 5, 1e5, 1e8, interpolated=True)
    assert waveform_density(held, step, 8, 30e6, 60e6) == pytest.approx(20e-9, rel=0.06)
    assert waveform_density(plain, step, 8, 30e6, 60e6) < 0.87 * 20e-9
    # below 10 MHz the two agree
    assert waveform_density(held, step, 8, 1e6, 8e6) == pytest.approx(20e-9, rel=0.06)
    assert waveform_density(plain, step, 8, 1e6, 8e6) == pytest.approx(20e-9, rel=0.06)

