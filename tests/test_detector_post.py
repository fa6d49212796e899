# ------------------------------------------------------------------
# test_detector_post.py
# Tests of the detector floor and idle boost
# ------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import detector_post  # noqa: E402

TIME = np.linspace(0, 20e-6, 4001)
VPK = np.full_like(TIME, 0.5e-3)
LIFT = np.interp(TIME, [0, 8e-6, 14e-6, 14.5e-6, 20e-6], [0, 0, 0.3, 0, 0])
VPKX = VPK + LIFT


def amplifier(boost_a, boost_stops_v, zero_v):
    """Output current against input lift: the boost until boost_stops_v,
    then a linear stage that crosses zero at zero_v."""
    linear = 100e-9 * (zero_v - LIFT) / (zero_v - boost_stops_v)
    return np.where(LIFT < boost_stops_v, boost_a, linear)


@pytest.mark.parametrize("stops, zero", [(0.163, 0.18), (0.12, 0.25)])
def test_floor_known_answer(stops, zero):
    floor, margin, boosted = detector_post.idle_figures(TIME, VPK, VPKX, amplifier(250e-9, stops, zero))
    assert floor == pytest.approx(1e3 * zero, abs=0.5)
    assert margin == pytest.approx(1e3 * stops, abs=0.5)
    assert boosted == 1


def test_no_boost_at_idle():
    _, margin, boosted = detector_post.idle_figures(TIME, VPK, VPKX, amplifier(100e-9, 0.163, 0.18))
    assert boosted == 0
    assert margin == pytest.approx(0, abs=0.5)


def test_current_that_never_crosses_zero_is_not_found():
    # with the old deck this kept the default floor, the lift at the run's end
    with pytest.raises(detector_post.NotFound):
        detector_post.idle_figures(TIME, VPK, VPKX, np.full_like(TIME, 60e-9))


def test_boost_that_never_stops_is_not_found():
    with pytest.raises(detector_post.NotFound):
        detector_post.idle_figures(TIME, VPK, VPKX, np.full_like(TIME, 250e-9))


def test_no_idle_record_fails():
    late = TIME > 9e-6
    with pytest.raises(ValueError):
        detector_post.idle_figures(TIME[late], VPK[late], VPKX[late], amplifier(250e-9, 0.163, 0.18)[late])
