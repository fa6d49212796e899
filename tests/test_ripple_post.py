# ------------------------------------------------------------------
# test_ripple_post.py
# Tests of the envelope ripple of the ripple bench
# ------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ripple_post as rp  # noqa: E402


def record(depth, supply_mv=10.0):
    t = np.arange(0, 60e-6, 2e-9)
    amplitude = 0.165 * (1 + depth * np.sin(2 * np.pi * 100e3 * t))
    dif = amplitude * np.sin(2 * np.pi * 6e6 * t)
    supply = 1.2 + supply_mv / 2e3 * np.sin(2 * np.pi * 100e3 * t)
    return t, dif, supply


def test_known_modulation_depth():
    # 2 % amplitude modulation of a 330 mVpp carrier: 13.2 mVpp of envelope
    t, dif, supply = record(0.02)
    ripple, share, swing = rp.envelope_ripple(t, dif, supply, 1.2, 20e-6, 50e-6)
    assert ripple == pytest.approx(0.0132, rel=0.05)
    assert share == pytest.approx(0.04, rel=0.05)
    assert swing == pytest.approx(0.010, rel=0.01)


def test_steady_carrier_reads_near_zero():
    t, dif, supply = record(0.0)
    assert rp.envelope_ripple(t, dif, supply, 1.2, 20e-6, 50e-6)[0] < 1e-3


def test_supply_without_ripple_fails():
    t, dif, supply = record(0.02, supply_mv=0.0)
    with pytest.raises(ValueError):
        rp.envelope_ripple(t, dif, supply, 1.2, 20e-6, 50e-6)


def test_window_outside_record_fails():
    t, dif, supply = record(0.02)
    with pytest.raises(ValueError):
        rp.envelope_ripple(t, dif, supply, 1.2, 70e-6, 90e-6)
