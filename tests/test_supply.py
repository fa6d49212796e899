# ------------------------------------------------------------------
# test_supply.py
# Tests of the supply bench's decisions
# ------------------------------------------------------------------
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import supply  # noqa: E402


# ------------------------------------------------------------------
# settled_mv
# ------------------------------------------------------------------

def test_settled_takes_the_later_mean():
    assert supply.settled_mv(721.0, 721.5) == 721.5


def test_climbing_vctrl_is_not_settled():
    assert supply.settled_mv(700.0, 704.0) is None
    assert supply.settled_mv(704.0, 700.0) is None


def test_settled_limit_is_strict():
    assert supply.settled_mv(700.0, 702.0) is None
    assert supply.settled_mv(700.0, 701.9) == 701.9


def test_settled_rejects_missing_or_garbled():
    assert supply.settled_mv(None, 700.0) is None
    assert supply.settled_mv(700.0, float("nan")) is None
    assert supply.settled_mv("700", 700.0) is None


# ------------------------------------------------------------------
# worst_shift
# ------------------------------------------------------------------

def test_worst_shift_known_answer():
    # 45.86 to 43.79 dB at tt on the divider-referred converter
    leg, shift = supply.worst_shift({"lo": 43.79 - 45.86, "hi": -0.05})
    assert leg == "lo"
    assert math.isclose(shift, -2.07, abs_tol=1e-9)


def test_worst_shift_either_order():
    assert supply.worst_shift({"lo": 0.10, "hi": 0.30}) == ("hi", 0.30)
    assert supply.worst_shift({"lo": 0.30, "hi": 0.10}) == ("lo", 0.30)


def test_worst_shift_by_magnitude_not_sign():
    # a fall larger than the rise is the worst, and keeps its sign
    assert supply.worst_shift({"lo": 0.20, "hi": -0.40}) == ("hi", -0.40)
    assert supply.worst_shift({"lo": -0.40, "hi": 0.20}) == ("lo", -0.40)


def test_worst_shift_rejects_missing_or_garbled():
    assert supply.worst_shift({}) is None
    assert supply.worst_shift({"lo": 0.1, "hi": None}) is None
    assert supply.worst_shift({"lo": float("nan"), "hi": 0.1}) is None
    assert supply.worst_shift({"lo": "0.1", "hi": 0.1}) is None


# ------------------------------------------------------------------
# range_held
# ------------------------------------------------------------------

def test_range_held_inside_window():
    assert supply.range_held(45.8, 5.8)
    assert supply.range_held(45.8, 8.6)
    assert supply.range_held(45.8, 3.0)


def test_range_held_fails_outside_window_or_swapped():
    assert not supply.range_held(45.8, 25.8)
    assert not supply.range_held(5.8, 45.8)
    assert not supply.range_held(45.8, 45.8)
