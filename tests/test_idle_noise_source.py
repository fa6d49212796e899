# ------------------------------------------------------------------
# test_idle_noise_source.py
# Tests of the seeded noise source that the idle noise bench writes
# ------------------------------------------------------------------
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import idle_noise  # noqa: E402

TIMES = [0.0, 2e-9, 4e-9]
VOLTS = [1e-4, -3e-4, 2e-4]


def points(text):
    """(time, volts) pairs of a source's continuation lines."""
    rows = [re.findall(r"[-+0-9.e]+", line[1:]) for line in text.splitlines()
            if line.startswith("+") and line.strip() != "+ )"]
    return [(float(a), float(b)) for a, b in rows]


def test_b_source_by_default_through_every_point_in_order():
    text = idle_noise.source_lines(TIMES, VOLTS)
    assert text.splitlines()[0] == "bsig sig 0 V = pwl(time,"
    assert points(text) == list(zip(TIMES, VOLTS))
    # pairs joined by commas, none after the last
    assert text.splitlines()[-2].strip().endswith("2.00000e-04")


def test_pwl_source_with_breakpoints_names_and_node():
    text = idle_noise.source_lines(TIMES, VOLTS, "Vnoise", "noise", breakpoints=True)
    assert text.splitlines()[0] == "Vnoise noise 0 PWL("
    assert points(text) == list(zip(TIMES, VOLTS))
    assert "," not in text


def test_sign_of_each_point_kept():
    text = idle_noise.source_lines(TIMES, VOLTS[::-1])
    assert [v for _, v in points(text)] == VOLTS[::-1]
    assert points(text)[1][1] < 0 < points(text)[0][1]


@pytest.mark.parametrize("times, volts", [(TIMES, VOLTS[:2]), ([0.0], [1e-4]), ([], []),
                                          (TIMES[::-1], VOLTS), ([0.0, 2e-9, 2e-9], VOLTS)])
def test_unequal_or_short_input_fails(times, volts):
    with pytest.raises(ValueError):
        idle_noise.source_lines(times, volts)
