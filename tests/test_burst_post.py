# ------------------------------------------------------------------
# test_burst_post.py
# Tests of the burst bench's idle check and acquisition
# ------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import burst_post  # noqa: E402
import stimulus as s  # noqa: E402

LEVEL = 0.33
TAU = 3e-6


def keyed(t, start, stop):
    """1 during the ones of an alternating burst, else 0."""
    index = np.floor((t - start) / s.BIT_S)
    return ((t >= start) & (t < stop) & (index % 2 == 0)).astype(float)


def write_leg(folder, name, t, envelope, vctrl, vpk):
    dif = envelope / 2 * np.sin(2 * np.pi * s.CARRIER_HZ * t)
    rows = np.column_stack([t, dif, vctrl, vpk])
    np.savetxt(os.path.join(folder, f"{name}.txt"), rows, fmt="%.9g", comments="",
               header=f"time v(dif) v(vctrl) {burst_post.VPK}")


def write_run(folder, vctrl_slope=0.0, reference_tau=TAU, start_ratio=3.0):
    """Both legs of each burst: the power-up leg settles to LEVEL with
    reference_tau, the judged burst from start_ratio times LEVEL with TAU."""
    for leg in s.BURSTS:
        t = np.arange(0, s.FIRST_END_S, 1 / s.CARRIER_HZ / 32)
        settle = 1 + 2 * np.exp(-np.clip(t - s.FIRST_S, 0, None) / reference_tau)
        write_leg(folder, f"burst_{leg}_power", t, LEVEL * settle * keyed(t, s.FIRST_S, s.FIRST_END_S),
                  np.full_like(t, 0.7), np.full_like(t, 0.18))

        t = np.arange(0, s.BURST_END_S, 1 / s.CARRIER_HZ / 32)
        settle = 1 + (start_ratio - 1) * np.exp(-np.clip(t - s.BURST_S, 0, None) / TAU)
        write_leg(folder, f"burst_{leg}_idle", t, LEVEL * settle * keyed(t, s.BURST_S, s.BURST_END_S),
                  0.93 + vctrl_slope * t, np.full_like(t, 0.4e-3))


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines()}


def test_idle_burst_known_answer(tmp_path, capsys):
    write_run(tmp_path)
    burst_post.figures(tmp_path)
    figures = printed(capsys)
    expected = TAU * math.log(2 / (10 ** (1 / 20) - 1))
    assert figures["out_d_mvpp"] == pytest.approx(1e3 * LEVEL, rel=0.01)
    assert figures["idle_pp_mv"] == pytest.approx(0, abs=1e-9)
    # decided on the ones, which lie 2 us apart
    assert figures["acquire_us"] == pytest.approx(1e6 * expected, abs=2.0)
    assert figures["acquire_us"] > 1e6 * expected - 0.5


def test_climbing_vctrl_fails_the_idle(tmp_path, capsys):
    # 1 mV/us over the last 10 us of idle; two 1 us means 10 us apart
    # gave 9.5 mV against the old 10 mV limit
    write_run(tmp_path, vctrl_slope=1e3)
    burst_post.figures(tmp_path)
    figures = printed(capsys)
    assert figures["idle_pp_mv"] == pytest.approx(10, rel=0.01)
    assert figures["idle_pp_mv"] > 1e3 * burst_post.IDLE_STILL_V
    assert "acquire_us" not in figures
    assert "acquire_d_us" not in figures


def test_unsettled_reference_gives_no_acquisition(tmp_path, capsys):
    write_run(tmp_path, reference_tau=20e-6)
    burst_post.figures(tmp_path)
    figures = printed(capsys)
    assert "acquire_us" not in figures
    assert "out_e_mvpp" not in figures


def test_burst_clipped_for_its_window_fails(tmp_path, capsys):
    write_run(tmp_path, start_ratio=1e6)
    burst_post.figures(tmp_path)
    assert "acquire_us" not in printed(capsys)


def test_missing_leg_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "burst_e_idle.txt")
    with pytest.raises(ValueError):
        burst_post.figures(tmp_path)
