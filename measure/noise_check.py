# ------------------------------------------------------------------
# noise_check.py
# Seeded noise from a .noise spectrum and idle figures
# ------------------------------------------------------------------
import numpy as np


def db(ratio):
    return float(20 * np.log10(ratio))


def _checked(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("spectrum needs matching frequency and density columns")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("spectrum frequencies must rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("spectrum density must be finite and not negative")
    return freq, density


def density_at(freq, density, hertz):
    """Density at one frequency, interpolated on log axes."""
    freq, density = _checked(freq, density)
    if not freq[0] <= hertz <= freq[-1]:
        raise ValueError(f"{hertz:g} Hz lies outside the spectrum")
    return float(np.exp(np.interp(np.log(hertz), np.log(freq), np.log(density))))


def band_rms(freq, density, low, high):
    """rms of a one-sided density (V/rtHz) from low to high."""
    freq, density = _checked(freq, density)
    if low < freq[0] or high > freq[-1] or low >= high:
        raise ValueError("band lies outside the spectrum")
    inside = (freq > low) & (freq < high)
    edges = [density_at(freq, density, low), density_at(freq, density, high)]
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(([edges[0]], density[inside], [edges[1]]))
    return float(np.sqrt(np.trapezoid(values ** 2, points)))


def seeded_noise(freq, density, step, end, seed, low, high, interpolated=False):
    """Times and volts of noise whose one-sided density follows the
    spectrum from low to high and is zero outside it, from a fixed seed.

    Unit white samples at a step dt have a one-sided density of 2 dt, so
    each bin is scaled by density / sqrt(2 dt). With interpolated, each bin
    is also divided by sinc^2(f dt), the response of the straight lines
    that a PWL source draws between the points, so that the waveform and
    not only its points has the density asked.
    """
    freq, density = _checked(freq, density)
    count = int(round(end / step)) + 1
    white = np.random.default_rng(seed).standard_normal(count)
    bins = np.fft.rfftfreq(count, step)
    shape = np.zeros_like(bins)
    inside = (bins >= low) & (bins <= high)
    shape[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(freq), np.log(density)))
    if interpolated:
        shape /= np.sinc(bins * step) ** 2
    volts = np.fft.irfft(np.fft.rfft(white) * shape / np.sqrt(2 * step), count)
    return step * np.arange(count), volts


def idle_figures(t, out, vpk, dout, vdd, start, end):
    """rms of the output about its mean, time DOUT spends above half the
    supply and the highest VPK, from start to end."""
    t = np.asarray(t, dtype=float)
    if t.size < 3 or t[-1] < end * (1 - 1e-6) or t[0] > start:
        raise ValueError("the record does not cover the window")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 3:
        raise ValueError("too few points in the window")
    ti = t[inside]
    span = ti[-1] - ti[0]
    values = np.asarray(out, dtype=float)[inside]
    mean = np.trapezoid(values, ti) / span
    rms = np.sqrt(np.trapezoid((values - mean) ** 2, ti) / span)
    high = (np.asarray(dout, dtype=float)[inside] > vdd / 2).astype(float)
    # an interval counts as high if either end is, so one point above
    # half the supply never reads as zero
    high_s = float(np.sum(np.maximum(high[:-1], high[1:]) * np.diff(ti)))
    return {"out_rms": float(rms), "dout_high_s": high_s,
            "vpk_max": float(np.max(np.asarray(vpk, dtype=float)[inside]))}
