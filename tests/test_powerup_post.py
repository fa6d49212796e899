# ------------------------------------------------------------------
# test_powerup_post.py
# Tests of the precharge release on the supply ramps
# ------------------------------------------------------------------
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import powerup_post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TIME = np.linspace(0, 115e-6, 4601)
VDD = np.clip(TIME / 100e-6, 0, 1) * 1.2


def gate_on(begin, end):
    """Gate of the onset source, pulled 0.5 V under VDD from begin to end."""
    return np.where((TIME >= begin) & (TIME <= end), VDD - 0.5, VDD)


@pytest.mark.parametrize("end, expected", [(103e-6, 3e-6), (107e-6, 7e-6), (96e-6, 0.0)])
def test_release_after_the_ramp(end, expected):
    release = powerup_post.precharge_release(TIME, VDD, gate_on(60e-6, end), 100e-6)
    assert release == pytest.approx(expected, abs=0.05e-6)


def test_last_release_counts():
    gate = np.minimum(gate_on(60e-6, 101e-6), gate_on(104e-6, 106e-6))
    assert powerup_post.precharge_release(TIME, VDD, gate, 100e-6) == pytest.approx(6e-6, abs=0.05e-6)


def test_never_on_is_not_found():
    with pytest.raises(powerup_post.NotFound):
        powerup_post.precharge_release(TIME, VDD, VDD, 100e-6)


def test_still_on_at_the_end_is_not_found():
    with pytest.raises(powerup_post.NotFound):
        powerup_post.precharge_release(TIME, VDD, gate_on(60e-6, 200e-6), 100e-6)


def test_precharge_that_never_fires_prints_no_figure(tmp_path, monkeypatch, capsys):
    # the old deck printed precharge_100_us = 0 for this run
    shutil.copy(os.path.join(CASES, "powerup_never_fires.txt"), tmp_path / "powerup.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    powerup_post.main()
    out, err = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    assert figures["precharge_10_us"] == pytest.approx(2.5)
    assert figures["vctrl_pre_10_mv"] == pytest.approx(650)
    assert "precharge_100_us" not in figures
    assert "vctrl_pre_100_mv" not in figures
    assert "never turned on" in err


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        powerup_post.main()
