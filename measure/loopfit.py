# ------------------------------------------------------------------
# loopfit.py
# Loop time constant from an envelope step response
# ------------------------------------------------------------------
import math

import numpy as np

ONSET_S = 2e-6


def time_constant(t_env, env, t_step, t_end, final):
    """Time for the dB error after a step to fall to 1/e of its peak.

    The peak is the largest error within ONSET_S of the step, so the
    jump that the step itself causes is the starting point. A loop that
    has not come within 1/e by t_end returns t_end - t_step.
    """
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    if t_env.size == 0 or t_env.size != env.size:
        raise ValueError("envelope is empty or its arrays differ in length")
    if final <= 0 or np.any(env <= 0):
        raise ValueError("amplitudes must be positive")
    if not t_step < t_end:
        raise ValueError("t_end must follow t_step")

    window = (t_env >= t_step) & (t_env <= t_end)
    if not np.any(window):
        raise ValueError("no envelope samples after the step")
    times = t_env[window]
    error = np.abs(20 * np.log10(env[window] / final))

    onset = times <= t_step + ONSET_S
    peak_index = int(np.argmax(np.where(onset, error, -1.0)))
    target = error[peak_index] / math.e
    after = np.nonzero(error[peak_index:] <= target)[0]
    if after.size == 0:
        return t_end - t_step

    # linear crossing between the samples either side
    index = peak_index + after[0]
    if index == peak_index:
        return times[index] - t_step
    e0, e1 = error[index - 1], error[index]
    share = (e0 - target) / (e0 - e1) if e0 != e1 else 1.0
    return times[index - 1] + share * (times[index] - times[index - 1]) - t_step
