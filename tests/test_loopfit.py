# ------------------------------------------------------------------
# test_loopfit.py
# Tests of the loop time constant measurement
# ------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.loopfit import time_constant  # noqa: E402

STEP = 10e-6
FINAL = 0.3


def response(tau, jump_db, end=60e-6):
    t = np.arange(0, end, 1 / 6e6)
    error_db = np.where(t < STEP, 0.0, jump_db * np.exp(-(t - STEP) / tau))
    return t, FINAL * 10 ** (error_db / 20)


@pytest.mark.parametrize("tau", [2e-6, 5e-6])
def test_step_up_known_tau(tau):
    t, env = response(tau, 6.0)
    assert time_constant(t, env, STEP, 60e-6, FINAL) == pytest.approx(tau, rel=0.05)


def test_step_down_same_as_up():
    t, env = response(4e-6, -6.0)
    assert time_constant(t, env, STEP, 60e-6, FINAL) == pytest.approx(4e-6, rel=0.05)


def test_unsettled_returns_window():
    t, env = response(100e-6, 6.0)
    assert time_constant(t, env, STEP, 30e-6, FINAL) == pytest.approx(20e-6)


def test_garbled_inputs_fail():
    t, env = response(4e-6, 6.0)
    with pytest.raises(ValueError):
        time_constant(t, env[:-1], STEP, 60e-6, FINAL)
    with pytest.raises(ValueError):
        time_constant(t, -env, STEP, 60e-6, FINAL)
    with pytest.raises(ValueError):
        time_constant([], [], STEP, 60e-6, FINAL)
    with pytest.raises(ValueError):
        time_constant(t, env, 70e-6, 80e-6, FINAL)
