# ------------------------------------------------------------------
# modelfit.py
# Model parameters from block runs, and the model's error
# ------------------------------------------------------------------
import math

import numpy as np

MIDBAND_HZ   = 1e6
CARRIER_HZ   = 6e6
FLOOR_DB     = -5.0
MIN_POINTS   = 5


# ------------------------------------------------------------------
# Stage and filter laws from the AC runs
# ------------------------------------------------------------------

def _log_interp(x, xs, ys):
    return float(np.interp(math.log(x), np.log(xs), ys))


def pole_frequency(freq, magnitude, reference):
    """First frequency above MIDBAND_HZ where magnitude falls 3 dB under
    reference, interpolated in log f and dB. Raises if it never does."""
    freq = np.asarray(freq, dtype=float)
    level = 20 * np.log10(np.asarray(magnitude, dtype=float) / reference)
    above = np.nonzero((freq > MIDBAND_HZ) & (level < -3.0))[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError("no -3 dB point inside the sweep")
    k = above[0]
    share = (level[k - 1] + 3.0) / (level[k - 1] - level[k])
    return float(math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1]))))


def stage_pole(freq, magnitude, gain):
    """Pole of a stage, or the top of the sweep for a stage that attenuates
    and stays within 3 dB of its gain over the whole sweep. Far under the
    control range the stage is a capacitive feedthrough with no pole."""
    try:
        return pole_frequency(freq, magnitude, gain)
    except ValueError:
        if gain < 1.0 and np.all(20 * np.log10(np.asarray(magnitude) / gain) > -3.0):
            return float(freq[-1])
        raise


def highpass_corner(freq, magnitude, passband):
    """Corner of a first-order high-pass from its lowest point and its pass band."""
    ratio = passband / float(magnitude[0])
    if not ratio > 1.0:
        raise ValueError("the lowest point is not under the pass band")
    return float(freq[0] * math.sqrt(ratio ** 2 - 1.0))


def stage_law(rows, filtered=False):
    """Per VCTRL point of a stage run: gain at MIDBAND_HZ, pole, and the
    transmission at CARRIER_HZ of what follows the stage (the next block),
    with its corner when that block is a high-pass filter.

    rows: columns frequency, VCTRL, stage magnitude, follower magnitude,
    one AC sweep after another.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 4:
        raise ValueError("stage rows need four columns")
    starts = np.nonzero(np.diff(rows[:, 0]) < 0)[0] + 1
    sweeps = np.split(rows, starts)
    if len({len(sweep) for sweep in sweeps}) != 1:
        raise ValueError("sweeps of unequal length")
    law = {key: [] for key in ("vctrl", "gain", "pole_hz", "follow")}
    if filtered:
        law["corner_hz"] = []
    for sweep in sweeps:
        freq, stage, follow = sweep[:, 0], sweep[:, 2], sweep[:, 3]
        if np.ptp(sweep[:, 1]) != 0:
            raise ValueError("VCTRL changes inside a sweep")
        gain = _log_interp(MIDBAND_HZ, freq, stage)
        passband = _log_interp(CARRIER_HZ, freq, follow)
        law["vctrl"].append(sweep[0, 1])
        law["gain"].append(gain)
        law["pole_hz"].append(stage_pole(freq, stage, gain))
        law["follow"].append(passband)
        if filtered:
            law["corner_hz"].append(highpass_corner(freq, follow, passband))
    law = {key: np.array(values) for key, values in law.items()}
    if np.any(np.diff(law["vctrl"]) <= 0):
        raise ValueError("VCTRL not rising from sweep to sweep")
    return law


def output_limit(volts_in, volts_out):
    """Largest differential output of a DC transfer swept both ways."""
    volts_out = np.abs(np.asarray(volts_out, dtype=float))
    if volts_out.size < 3:
        raise ValueError("DC transfer too short")
    return float(min(volts_out[0], volts_out[-1]))


def operating_points(log_text):
    """VCTRL and the current into it from 'op VCTRL current' lines."""
    return echoed_rows(log_text, "op")


def echoed_rows(log_text, tag, minimum=MIN_POINTS):
    """Numbers of every 'tag VCTRL value' line, in order, as (VCTRL, value)."""
    rows = []
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == tag:
            rows.append((float(words[1]), float(words[2])))
    if len(rows) < minimum:
        raise ValueError(f"too few '{tag}' lines in the log")
    return np.array(rows)


def common_mode(log_text, step_v):
    """Per VCTRL point: the output common mode (against VCM) with the input
    at VCM, its gain to an input moved by step_v, and the stage gain at
    MIDBAND_HZ with the input moved."""
    centred = echoed_rows(log_text, "centred")
    moved = echoed_rows(log_text, "moved")
    gain = echoed_rows(log_text, "moved_gain")
    if not (np.array_equal(centred[:, 0], moved[:, 0]) and np.array_equal(centred[:, 0], gain[:, 0])):
        raise ValueError("common-mode lines do not share their VCTRL points")
    return {"vctrl": centred[:, 0], "offset": centred[:, 1],
            "cm_gain": (moved[:, 1] - centred[:, 1]) / step_v, "moved_gain": gain[:, 1]}


# ------------------------------------------------------------------
# Error amplifier
# ------------------------------------------------------------------

def output_shift(volts, up, down, hold_v):
    """Change of the output current with the output voltage, from the hold
    point: the mean of a small error either way, less its value at hold_v.
    It stands for the output conductance and the rails."""
    volts = np.asarray(volts, dtype=float)
    middle = 0.5 * (np.asarray(up, dtype=float) + np.asarray(down, dtype=float))
    if volts.size < 3 or volts.shape != middle.shape:
        raise ValueError("output sweeps too short or unequal")
    if not (np.interp(hold_v, volts, up) > 0 > np.interp(hold_v, volts, down)):
        raise ValueError("the small errors do not drive the output both ways at the hold point")
    return middle - float(np.interp(hold_v, volts, middle))


# ------------------------------------------------------------------
# Peak detector
# ------------------------------------------------------------------

def mean_between(t, v, t_begin, t_end):
    t = np.asarray(t, dtype=float)
    inside = (t >= t_begin) & (t < t_end)
    if not np.any(inside):
        raise ValueError(f"no sample in [{t_begin:g}, {t_end:g})")
    return float(np.mean(np.asarray(v, dtype=float)[inside]))


def amplitude_between(t, v, t_begin, t_end):
    """Half the peak-to-peak of v over a window."""
    t = np.asarray(t, dtype=float)
    inside = (t >= t_begin) & (t < t_end)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"too few samples in [{t_begin:g}, {t_end:g})")
    values = np.asarray(v, dtype=float)[inside]
    return float(0.5 * (values.max() - values.min()))


def entry_time(t, v, t_start, reference, band, hold):
    """Time after t_start from which v stays within band of reference.

    The reference must come from another run. A response that has not held
    the band for hold before the data end is unsettled and raises.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    after = t >= t_start
    if np.count_nonzero(after) < 2:
        raise ValueError("no samples after the start")
    outside = np.nonzero(after & (np.abs(v - reference) > band))[0]
    entry = t_start if len(outside) == 0 else t[outside[-1]]
    if len(outside) and outside[-1] == len(t) - 1 or t[-1] - entry < hold:
        raise ValueError("not settled within the band before the data end")
    return float(entry - t_start)


def slope_between(t, v, t_begin, t_end):
    """Least-squares slope of v over a window, in units per second."""
    t = np.asarray(t, dtype=float)
    inside = (t >= t_begin) & (t < t_end)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"too few samples in [{t_begin:g}, {t_end:g})")
    return float(np.polyfit(t[inside], np.asarray(v, dtype=float)[inside], 1)[0])


def rise_time(t, v, t_step, low, high, share=1 - math.exp(-1)):
    """Time after t_step for v to cover share of the way from low to high."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    target = low + share * (high - low)
    after = np.nonzero((t >= t_step) & (v >= target))[0]
    if len(after) == 0:
        raise ValueError("the step never reaches its target")
    return float(t[after[0]] - t_step)


ATTACK_S = 4e-9


def fall_time(t, v, t_step, target):
    """Time after t_step for v to fall to target."""
    t = np.asarray(t, dtype=float)
    after = np.nonzero((t >= t_step) & (np.asarray(v, dtype=float) <= target))[0]
    if len(after) == 0:
        raise ValueError("the fall never reaches its target")
    return float(t[after[0]] - t_step)


def hold_mean(amplitude, release_s, attack_s=ATTACK_S, step_s=2e-9, carrier_hz=CARRIER_HZ):
    """Mean hold of the model's peak detector on a steady carrier.

    The same update as peak_det_model.sv with its gate open: charge towards
    the rectified input above the hold, release towards zero below it. The
    run lasts six charge time constants and at least 24 carrier cycles.
    """
    cycles = 24 + int(6 * attack_s * carrier_hz)
    steps = int(round(cycles / carrier_hz / step_s))
    times = np.arange(steps) * step_s
    rectified = np.abs(amplitude * np.sin(2 * math.pi * carrier_hz * times))
    charge = 1.0 - math.exp(-step_s / attack_s)
    release = math.exp(-step_s / release_s)
    hold = 0.0
    trace = np.empty(steps)
    for index in range(steps):
        hold = hold + (rectified[index] - hold) * charge if rectified[index] > hold else hold * release
        trace[index] = hold
    last = int(round(4 / carrier_hz / step_s))
    return float(trace[-last:].mean())


def gate_ratio(shares, open_fractions, open_above=0.5):
    """Threshold of the carrier gate as a share of the held peak, between
    the lowest share that kept the gate open and the highest that shut it."""
    shares = np.asarray(shares, dtype=float)
    opened = np.asarray(open_fractions, dtype=float) > open_above
    if opened.all() or not opened.any():
        raise ValueError("the gate did not both open and shut over the shares run")
    lowest_open = shares[opened].min()
    highest_shut = shares[~opened].max()
    if highest_shut > lowest_open:
        raise ValueError("the gate shut at a share above one that kept it open")
    return float(0.5 * (lowest_open + highest_shut))


# ------------------------------------------------------------------
# Model against the transistors
# ------------------------------------------------------------------

def gain_error(vctrl, model_db, transistor_db, floor_db=FLOOR_DB):
    """Worst |model - transistor| over the control range, and its VCTRL.

    The control range is every point at which the transistor chain's gain
    is at least floor_db, the bottom of the budgeted gain range.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    model_db = np.asarray(model_db, dtype=float)
    transistor_db = np.asarray(transistor_db, dtype=float)
    if not (vctrl.shape == model_db.shape == transistor_db.shape) or vctrl.ndim != 1:
        raise ValueError("VCTRL, model and transistor gains must match point for point")
    if not (np.all(np.isfinite(model_db)) and np.all(np.isfinite(transistor_db))):
        raise ValueError("a gain is not finite")
    inside = transistor_db >= floor_db
    if np.count_nonzero(inside) < MIN_POINTS:
        raise ValueError("too few points inside the control range")
    error = np.abs(model_db - transistor_db)
    error[~inside] = -1.0
    worst = int(np.argmax(error))
    return float(error[worst]), float(vctrl[worst])
