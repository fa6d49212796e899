# ------------------------------------------------------------------
# test_flow.py
# Tests of the report parsing of the flow bench
# ------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    return flow.read_text(case(name))


# ------------------------------------------------------------------
# routing and antenna violations
# ------------------------------------------------------------------

def test_clean_route_has_no_violations():
    assert flow.route_violations(text("route_drc_clean.rpt"), text("route_log_clean.txt")) == 0


def test_markers_and_antenna_nets_add_up():
    # 3 markers and 2 antenna nets; an earlier check logged 4 nets, and pins are not counted
    assert flow.drc_markers(text("route_drc_three.rpt")) == 3
    assert flow.route_violations(text("route_drc_three.rpt"), text("route_log_three.txt")) == 5


def test_last_logged_count_is_taken():
    assert flow.last_count(text("route_log_three.txt"), flow.ROUTE_VIOLATIONS) == 3
    assert flow.last_count(text("route_log_clean.txt"), flow.ROUTE_VIOLATIONS) == 0


def test_report_from_another_run_fails():
    with pytest.raises(ValueError):
        flow.route_violations(text("route_drc_clean.rpt"), text("route_log_three.txt"))
    with pytest.raises(ValueError):
        flow.route_violations(text("route_drc_three.rpt"), text("route_log_clean.txt"))


@pytest.mark.parametrize("report", ["route_drc_truncated.rpt", "route_log_clean.txt"])
def test_garbled_report_fails(report):
    with pytest.raises(ValueError):
        flow.drc_markers(text(report))


def test_log_without_counts_fails():
    log = text("route_log_clean.txt")
    without_antenna = "\n".join(line for line in log.splitlines() if "ANT-0002" not in line)
    with pytest.raises(ValueError):
        flow.route_violations(text("route_drc_clean.rpt"), without_antenna)
    with pytest.raises(ValueError):
        flow.route_violations(text("route_drc_clean.rpt"), "")


def test_missing_report_fails():
    with pytest.raises(ValueError):
        flow.read_text(case("no_such_report.rpt"))


# ------------------------------------------------------------------
# worst slack
# ------------------------------------------------------------------

def test_setup_slack():
    assert flow.worst_slack(text("sta_slow.log"), "max") == pytest.approx(78.6104)


def test_negative_hold_slack_keeps_its_sign():
    assert flow.worst_slack(text("sta_fast_negative.log"), "min") == pytest.approx(-0.0421)


def test_slack_of_the_other_side_is_not_taken():
    with pytest.raises(ValueError):
        flow.worst_slack(text("sta_slow.log"), "min")


@pytest.mark.parametrize("name", ["sta_no_paths.log", "sta_stopped.log"])
def test_slack_missing_fails(name):
    with pytest.raises(ValueError):
        flow.worst_slack(text(name), "max")


def test_garbled_or_repeated_slack_fails():
    with pytest.raises(ValueError):
        flow.worst_slack("worst slack max 78.61O4\n", "max")
    with pytest.raises(ValueError):
        flow.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")
