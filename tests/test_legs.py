# ------------------------------------------------------------------
# test_legs.py
# Tests of the log check of the command benches
# ------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import legs  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_finished_run_passes():
    assert not legs.log_failed(text("ngspice_log_ok.txt"))


def test_stopped_transient_fails():
    # a stopped transient may still print data rows and later commands
    assert legs.log_failed(text("ngspice_log_stopped.txt"))


def test_error_line_fails():
    assert legs.log_failed(text("ngspice_log_ok.txt") + "\nError: no such vector v(dif)\n")


def test_empty_log_fails():
    assert legs.log_failed("")
    assert legs.log_failed("\n  \n")


def test_stop_is_told_from_other_failures():
    assert legs.stopped(text("ngspice_log_stopped.txt"))
    assert not legs.stopped(text("ngspice_log_ok.txt"))
    assert not legs.stopped("Error: no such vector v(dif)\n")


DECK = "leg\n.option method=gear reltol=1e-3 rshunt=1e12\n.control\ntran 5n 40u 0 5n\n.endc\n.end\n"


def test_rerun_tightens_the_tolerance_only():
    rerun = legs.tightened(DECK)
    assert ".option method=gear reltol=8e-4 rshunt=1e12\n" in rerun
    assert "reltol=1e-3" not in rerun
    assert rerun.replace("reltol=8e-4", "reltol=1e-3") == DECK


def test_no_rerun_without_one_tolerance_line():
    assert legs.tightened(DECK.replace("reltol=1e-3", "reltol=1e-4")) is None
    assert legs.tightened(DECK.replace(".control", ".option reltol=1e-3\n.control")) is None
    assert legs.tightened("") is None


def test_warnings_stay_out_of_echoed_lines(tmp_path, monkeypatch):
    # node x floats, so every operating point warns on standard error while
    # the echoes go to standard output; no echoed line may come back split
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log = legs.run({"warn": text("ngspice_warning_deck.sp")})["warn"]
    rows = [line.split() for line in log.splitlines() if line.startswith("row ")]
    assert [int(words[1]) for words in rows] == list(range(200))
    assert all(len(words) == 3 for words in rows)
    assert "singular matrix" in log
    with open(tmp_path / "warn.log") as handle:
        assert "singular matrix" not in handle.read()


def test_transient_operating_point_fails_a_leg_from_its_op(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = text("ngspice_transient_op_deck.sp")
    log = legs.run({"op": deck})["op"]
    assert legs.transient_op(log)
    with pytest.raises(SystemExit, match="transient"):
        legs.run({"op": deck}, from_op=["op"])


def test_true_operating_point_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = text("ngspice_transient_op_deck.sp").replace("itl1=1 gminsteps=0 srcsteps=0 noopiter", "")
    log = legs.run({"op": deck}, from_op=["op"])["op"]
    assert not legs.transient_op(log)


def test_unknown_leg_from_op_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        legs.run({"op": text("ngspice_transient_op_deck.sp")}, from_op=["opp"])
