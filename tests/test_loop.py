# ------------------------------------------------------------------
# test_loop.py
# Tests of the loop bench's settled outputs and their spread
# ------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402

CARRIER = 6e6


def leg(output_vpp, vctrl, tau=3e-6):
    """A leg that powers up to output_vpp with time constant tau."""
    t = np.arange(0, loop.END_S, 1 / CARRIER / 32)
    envelope = output_vpp * (1 - np.exp(-t / tau))
    return t, envelope / 2 * np.sin(2 * np.pi * CARRIER * t), np.full_like(t, vctrl)


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("low, high", [(0.33, 0.40), (0.40, 0.33)])
def test_regulated_range_known_answer(low, high, capsys):
    loop.figures({"lo": leg(low, 0.721), "hi": leg(high, 0.561)})
    figures = printed(capsys)
    assert figures["out_lo_mvpp"] == pytest.approx(1e3 * low, rel=0.01)
    assert figures["window_db"] == pytest.approx(20 * math.log10(0.40 / 0.33), abs=0.05)
    assert figures["vctrl_span_mv"] == pytest.approx(160, abs=0.1)


def test_range_lost_at_one_end_fails(capsys):
    # 2 mVpp regulated, 200 mVpp at the gain floor: the span alone passes
    loop.figures({"lo": leg(0.33, 0.721), "hi": leg(1.20, 0.021)})
    figures = printed(capsys)
    assert figures["vctrl_span_mv"] == pytest.approx(700, abs=0.1)
    assert figures["window_db"] == pytest.approx(20 * math.log10(1.20 / 0.33), abs=0.05)
    assert figures["window_db"] > 3


def test_dead_loop_reads_no_span(capsys):
    loop.figures({"lo": leg(1.2, 1.1), "hi": leg(1.2, 1.1)})
    assert printed(capsys)["vctrl_span_mv"] == pytest.approx(0, abs=1e-6)


def test_unsettled_leg_prints_no_spread(capsys):
    loop.figures({"lo": leg(0.33, 0.721, tau=30e-6), "hi": leg(0.33, 0.561)})
    figures = printed(capsys)
    assert "out_lo_mvpp" not in figures
    assert "window_db" not in figures
    assert "vctrl_span_mv" not in figures


def test_missing_leg_fails():
    with pytest.raises(KeyError):
        loop.figures({"lo": leg(0.33, 0.721)})
