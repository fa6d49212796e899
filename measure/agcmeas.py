# ------------------------------------------------------------------
# agcmeas.py
# Measurements of the AGC channel from simulation data
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

CYCLE_POINTS = 64
TAU_ONSET_S  = 2e-6
UNDECIDED    = -1


# ------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of the scale (under its header name) and the requested
    vectors. A complex vector, written by ngspice as two columns under the
    same name, is returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    # real and imaginary columns share a name
    vectors = {header[0]: data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)}")
    return {name: vectors[name] for name in [header[0], *names]}


# ------------------------------------------------------------------
# Envelope and loop response
# ------------------------------------------------------------------

def envelope(t, v, f_carrier):
    """Peak-to-peak of v over each whole carrier cycle, at the cycle centres."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    period = 1.0 / f_carrier
    cycles = int(math.floor((t[-1] - t[0]) / period + 1e-9))
    if cycles < 1:
        raise ValueError("shorter than one carrier cycle")

    starts = t[0] + period * np.arange(cycles)
    phase = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    grid = starts[:, None] + period * phase[None, :]
    samples = np.interp(grid, t, v)
    return starts + period / 2, samples.max(axis=1) - samples.min(axis=1)


def _window(t_env, env, t_begin, t_end):
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    inside = (t_env >= t_begin) & (t_env <= t_end)
    if not np.any(inside):
        raise ValueError(f"no envelope point in [{t_begin:g}, {t_end:g}]")
    return t_env[inside], env[inside]


def _error_db(env, reference):
    if not reference > 0:
        raise ValueError("reference must be positive")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.maximum(env, 0) / reference)


def settled(t_env, env, t_event, span=5e-6):
    """Mean envelope over the span before an event."""
    _, values = _window(t_env, env, t_event - span, t_event)
    return float(values.mean())


class Unsettled(ValueError):
    """The response had not settled when its window ended."""


def settling_time(t_env, env, t_step, t_end, reference, tol_db=1.0, hold=5e-6):
    """Time from t_step until env enters and stays within tol_db of reference.

    The reference must not come from the response being judged (take the
    regulated level before the step, or the same input in a settled leg).
    The envelope must stay inside the band for at least hold before t_end;
    otherwise the window ended before the response settled and Unsettled
    is raised.
    """
    times, values = _window(t_env, env, t_step, t_end)
    error = np.abs(_error_db(values, reference))
    outside = np.nonzero(error > tol_db)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        raise Unsettled(f"{error[-1]:.2f} dB from the reference at the end of the window")

    # entry into the band, interpolated between the last point out and the next
    e0, e1 = error[last], error[last + 1]
    fraction = 1.0 if not np.isfinite(e0) else (e0 - tol_db) / (e0 - e1)
    entry = times[last] + fraction * (times[last + 1] - times[last])
    if t_end - entry < hold:
        raise Unsettled(f"inside the band for only {(t_end - entry) * 1e6:.2f} us before the window ended")
    return float(entry - t_step)


def overshoot_db(t_env, env, t_step, t_end, reference):
    """Overshoot beyond reference after a step, in dB (0.0 when overdamped).

    The step direction is taken from the largest deviation from reference in
    the window, which a stable loop makes the initial jump. After that point,
    once env has crossed reference, the largest excursion on the far side
    counts.
    """
    _, values = _window(t_env, env, t_step, t_end)
    error = _error_db(values, reference)
    error[~np.isfinite(error)] = -1e3
    start = int(np.argmax(np.abs(error)))
    direction = np.sign(error[start])
    if direction == 0:
        return 0.0

    beyond = np.nonzero(direction * error[start:] < 0)[0]
    if len(beyond) == 0:
        return 0.0
    tail = error[start + beyond[0]:]
    return float(max(0.0, np.max(-direction * tail)))


def startup_time(t_env, env, t_start, t_end, reference, tol_db=1.0, hold=5e-6):
    """Time from t_start until env enters and stays within tol_db of reference.

    Same rules as settling_time: an independent reference, and Unsettled
    when the window ends before the envelope has held the band for hold.
    """
    return settling_time(t_env, env, t_start, t_end, reference, tol_db, hold)


def time_constant(t_env, env, t_step, t_end, reference):
    """Time for the dB error after a step to fall to 1/e of its peak.

    The peak is the largest error within TAU_ONSET_S of the step, so the
    jump that the step itself causes is the starting point. A loop that
    has not come within 1/e by t_end raises Unsettled.
    """
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    if t_env.size == 0 or t_env.size != env.size:
        raise ValueError("envelope is empty or its arrays differ in length")
    if reference <= 0 or np.any(env <= 0):
        raise ValueError("amplitudes must be positive")
    if not t_step < t_end:
        raise ValueError("t_end must follow t_step")

    window = (t_env >= t_step) & (t_env <= t_end)
    if not np.any(window):
        raise ValueError("no envelope samples after the step")
    times = t_env[window]
    error = np.abs(20 * np.log10(env[window] / reference))

    onset = times <= t_step + TAU_ONSET_S
    peak_index = int(np.argmax(np.where(onset, error, -1.0)))
    target = error[peak_index] / math.e
    after = np.nonzero(error[peak_index:] <= target)[0]
    if after.size == 0:
        raise Unsettled("error still above 1/e of its peak at the end of the window")

    # linear crossing between the samples either side
    index = peak_index + after[0]
    if index == peak_index:
        return times[index] - t_step
    e0, e1 = error[index - 1], error[index]
    share = (e0 - target) / (e0 - e1) if e0 != e1 else 1.0
    return times[index - 1] + share * (times[index] - times[index - 1]) - t_step


# ------------------------------------------------------------------
# Data output
# ------------------------------------------------------------------

def _crossings(t, v, vth):
    """Times and directions (+1 rising, -1 falling) of the crossings of vth."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > vth
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[index], v[index + 1]
    times = t[index] + (vth - v0) / (v1 - v0) * (t[index + 1] - t[index])
    return times, np.where(above[index + 1], 1, -1)


def bit_latency(t, dout, vth, edge_times, first_rising=True):
    """Mean delay from input edges to the matching crossings of vth by dout.

    Input edges alternate, the first one rising unless first_rising is False.
    Each edge must be followed by a crossing in its own direction before the
    next edge.
    """
    edges = np.asarray(edge_times, dtype=float)
    if len(edges) == 0:
        raise ValueError("no edges")
    times, directions = _crossings(t, dout, vth)
    delays = []
    for k, edge in enumerate(edges):
        direction = 1 if (k % 2 == 0) == first_rising else -1
        limit = edges[k + 1] if k + 1 < len(edges) else np.inf
        match = (times > edge) & (times < limit) & (directions == direction)
        if not np.any(match):
            raise ValueError(f"no {'rising' if direction > 0 else 'falling'} crossing after the edge at {edge:g}")
        delays.append(times[match][0] - edge)
    return float(np.mean(delays))


def decide_bits(t, dout, vth, t_first, period, count, latency):
    """Decide each bit from every point of dout in the middle half of the bit.

    The bit window is shifted by the latency. A bit whose points all lie
    above vth is 1, all below is 0, and a bit whose points straddle vth is
    UNDECIDED, which matches no expected bit. The ends of each window are
    interpolated, so a window between two points is still decided.
    """
    t = np.asarray(t, dtype=float)
    dout = np.asarray(dout, dtype=float)
    if t.shape != dout.shape or t.ndim != 1:
        raise ValueError("t and dout must be 1-D arrays of equal length")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    begins = t_first + latency + period * (np.arange(count) + 0.25)
    ends = begins + 0.5 * period
    if count < 1 or begins[0] < t[0] or ends[-1] > t[-1]:
        raise ValueError("bit windows outside the data")

    decided = []
    for begin, end in zip(begins, ends):
        inside = dout[(t > begin) & (t < end)]
        values = np.concatenate([np.interp([begin, end], t, dout), inside])
        if values.min() > vth:
            decided.append(1)
        elif values.max() < vth:
            decided.append(0)
        else:
            decided.append(UNDECIDED)
    return decided


def edge_margin(t, dout, vth, instants):
    """Smallest distance from a crossing of vth by dout to a sampling
    instant, over the crossings from half a period before the first instant
    to half a period after the last."""
    instants = np.asarray(instants, dtype=float)
    if instants.size < 2 or np.any(np.diff(instants) <= 0):
        raise ValueError("need two or more rising sampling instants")
    half = 0.5 * (instants[1] - instants[0])
    times, _ = _crossings(t, dout, vth)
    inside = times[(times > instants[0] - half) & (times < instants[-1] + half)]
    if inside.size == 0:
        raise ValueError("dout never crosses the threshold between the instants")
    return float(np.min(np.abs(inside[:, None] - instants[None, :])))


def extra_edges(t, dout, vth, t_begin, t_end, expected):
    """Crossings of vth by dout from t_begin to t_end beyond the number
    that the keyed input makes there."""
    if t_end <= t_begin:
        raise ValueError("the window must end after it begins")
    t = np.asarray(t, dtype=float)
    if t.size < 2 or t[0] > t_begin or t[-1] < t_end:
        raise ValueError("the record does not cover the window")
    times, _ = _crossings(t, dout, vth)
    return int(np.count_nonzero((times > t_begin) & (times < t_end))) - expected


def changes(bits, before):
    """Number of bit changes in a sequence that follows the bit before."""
    sequence = [before] + list(bits)
    return sum(int(a != b) for a, b in zip(sequence[:-1], sequence[1:]))


def count_correct(decided, expected):
    """Number of positions where the decided bits equal the expected ones."""
    if len(decided) != len(expected):
        raise ValueError(f"{len(decided)} bits decided, {len(expected)} expected")
    return sum(int(a == b) for a, b in zip(decided, expected))


def window_db(values):
    """Spread of positive amplitudes as 20 log10(max/min)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(~(values > 0)):
        raise ValueError("amplitudes must be positive")
    return float(20 * np.log10(values.max() / values.min()))


def span(values):
    """Largest minus smallest of a list of finite values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite values")
    return float(values.max() - values.min())


def peak_to_peak(t, v, t_begin, t_end):
    """Largest minus smallest point of v from t_begin to t_end."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if not t_begin < t_end or t_begin < t[0] or t_end > t[-1]:
        raise ValueError(f"[{t_begin:g}, {t_end:g}] not inside the data")
    inside = v[(t >= t_begin) & (t <= t_end)]
    values = np.concatenate([np.interp([t_begin, t_end], t, v), inside])
    return float(values.max() - values.min())


# ------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------

def _amplitude(times, weighted, weight_sum, frequency):
    return 2 * abs(np.sum(weighted * np.exp(-2j * np.pi * frequency * times))) / weight_sum


def im3_dbc(t, v, f1, f2, t_start, t_stop):
    """Worse third-order product of a two-tone test, in dB below the mean fundamental.

    The record is cut to a whole number (at least two) of periods of f2 - f1
    and given a periodic Hann window. The tones and products are then whole
    multiples of that period apart, so none leaks into another.
    """
    spacing = abs(f2 - f1)
    if spacing == 0:
        raise ValueError("f1 and f2 must differ")
    periods = math.floor((t_stop - t_start) * spacing + 1e-9)
    if periods < 2:
        raise ValueError("record shorter than two periods of f2 - f1")
    span = periods / spacing
    t = np.asarray(t, dtype=float)
    if t_start < t[0] or t_start + span > t[-1]:
        raise ValueError("record outside the data")

    highest = max(f1, f2, 2 * f2 - f1, 2 * f1 - f2)
    count = int(math.ceil(span * 16 * highest))
    times = t_start + span * np.arange(count) / count
    samples = np.interp(times, t, np.asarray(v, dtype=float))
    samples = samples - samples.mean()
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    weighted = samples * window

    tones = [_amplitude(times, weighted, window.sum(), f) for f in (f1, f2)]
    products = [_amplitude(times, weighted, window.sum(), f) for f in (2 * f1 - f2, 2 * f2 - f1)]
    reference = (tones[0] + tones[1]) / 2
    if reference <= 0:
        raise ValueError("no fundamental")
    return float(20 * np.log10(max(products) / reference))


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def tian_loop_gain(A, B, C, D):
    """Loop gain by Tian's double injection from two AC runs.

    A and B are the current of the 1 V series probe source and the node
    voltage with that source on, C and D the same with the 1 A shunt source.
    The shunt source drives the node at the series source's positive
    terminal, B and D are that node's voltage, and A and C are the current
    as ngspice reports it, into the positive terminal.
    Sign convention: T is the return ratio, positive at low frequency for a
    negative-feedback loop.
    """
    A, B, C, D = (np.asarray(x, dtype=complex) for x in (A, B, C, D))
    return -1 / (1 - 1 / (2 * (A * D - B * C) + B + C))


def phase_margin(freq, T):
    """Phase margin in degrees at the first fall of |T| through 1.

    T is a return ratio as given by tian_loop_gain, so the margin is 180
    degrees plus its phase, unwrapped from the lowest frequency. The
    crossing is interpolated linearly in log f and log |T|.
    """
    freq = np.asarray(freq, dtype=float)
    T = np.asarray(T, dtype=complex)
    if not T.real[0] > 0:
        raise ValueError("return ratio not positive at the lowest frequency, so not a negative-feedback loop")
    magnitude = np.abs(T)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise ValueError("|T| never falls through 1")
    k = falls[0]

    log_m = np.log10(magnitude[k:k + 2])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    phase = np.degrees(np.unwrap(np.angle(T)))
    phase -= 360 * np.round(phase[0] / 360)
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180 + crossing_phase)
