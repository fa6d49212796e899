#!/usr/bin/env python3
# ------------------------------------------------------------------
# flow.py
# OpenROAD flow of thr_search and its layout figures
# ------------------------------------------------------------------
"""Run flow/run.sh in SIGNOFF_DIR, then time the final layout in OpenSTA
and print violations, setup_slack_ns and hold_slack_ns.

Each corner is timed in its own session, with its own Liberty and the
flow's extracted SPEF: the slow corner for setup, the fast one for hold.
"""
import math
import os
import re
import shutil
import subprocess
import sys

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLATFORM  = "ihp-sg13g2"
DESIGN    = "thr_search"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBRARY   = os.path.join(FLOW_HOME, "platforms", PLATFORM, "lib")
SDC       = os.path.join(ROOT, "flow", "constraint.sdc")
DERATE    = 0.05

# corner: (Liberty, side of the worst slack, figure)
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max", "setup_slack_ns"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min", "hold_slack_ns"),
}

FLOW_MINUTES = 30
STA_MINUTES  = 5

STA = """read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -late {late}
set_timing_derate -early {early}
report_worst_slack -{side} -digits 4
"""

# ------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------
ROUTE_VIOLATIONS = r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$"
ANTENNA_NETS     = r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$"


def read_text(path):
    """The text of a report or log; a missing file is an error."""
    if not os.path.isfile(path):
        raise ValueError(f"no file {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def drc_markers(report):
    """Markers in the detailed router's DRC report, which is empty when the
    route is clean. Every marker has a type line and a bbox line."""
    types = re.findall(r"^violation type: \S.*$", report, re.M)
    boxes = re.findall(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$", report, re.M)
    if len(types) != len(boxes) or (report.strip() and not types):
        raise ValueError("DRC report not in the router's form")
    return len(types)


def last_count(log, pattern):
    """The count in the last log line that matches pattern."""
    found = re.findall(pattern, log, re.M)
    if not found:
        raise ValueError(f"no line matching {pattern!r} in the log")
    return int(found[-1])


def route_violations(report, log):
    """Routing DRC markers of the final detailed route plus antenna nets.

    The marker count must equal the router's last logged count, so that a
    report left from another run is not taken for this one.
    """
    markers = drc_markers(report)
    logged = last_count(log, ROUTE_VIOLATIONS)
    if markers != logged:
        raise ValueError(f"DRC report has {markers} markers, the route log {logged}")
    return markers + last_count(log, ANTENNA_NETS)


def worst_slack(output, side):
    """Worst slack in ns from report_worst_slack -max or -min."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise ValueError(f"worst slack {side} is {found[0]!r}") from None
    if not math.isfinite(slack):
        raise ValueError(f"worst slack {side} is {found[0]}: no constrained path")
    return slack


# ------------------------------------------------------------------
# Flow and timing
# ------------------------------------------------------------------
def run_flow(workdir):
    """Run the flow from scratch; return the folder of its results."""
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(os.path.join(workdir, folder), ignore_errors=True)
    with open(os.path.join(workdir, "flow.log"), "w") as log:
        status = subprocess.run(["sh", os.path.join(ROOT, "flow", "run.sh"), workdir],
                                cwd=ROOT, env=dict(os.environ, FLOW_HOME=FLOW_HOME),
                                stdout=log, stderr=subprocess.STDOUT,
                                timeout=FLOW_MINUTES * 60).returncode
    if status != 0:
        raise SystemExit(f"flow failed with status {status}; see {workdir}/flow.log")


def time_corner(workdir, results, corner):
    liberty, side, _ = CORNERS[corner]
    workdir, results = os.path.abspath(workdir), os.path.abspath(results)
    script = os.path.join(workdir, f"sta_{corner}.tcl")
    with open(script, "w") as handle:
        handle.write(STA.format(liberty=os.path.join(LIBRARY, liberty),
                                odb=os.path.join(results, "6_final.odb"),
                                spef=os.path.join(results, "6_final.spef"),
                                sdc=SDC, side=side,
                                late=1 + DERATE, early=1 - DERATE))
    for name in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise ValueError(f"no file {os.path.join(results, name)}")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script],
                          cwd=workdir, capture_output=True, text=True,
                          timeout=STA_MINUTES * 60)
    output = done.stdout + done.stderr
    with open(os.path.join(workdir, f"sta_{corner}.log"), "w") as handle:
        handle.write(output)
    if done.returncode != 0 or re.search(r"^\[ERROR|^Error:", output, re.M):
        raise SystemExit(f"OpenSTA failed at the {corner} corner; see {workdir}/sta_{corner}.log")
    return worst_slack(output, side)


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR",
                                             os.path.join(ROOT, "build", "flow")))
    os.makedirs(workdir, exist_ok=True)
    try:
        run_flow(workdir)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"flow bench: the flow ran over {FLOW_MINUTES} minutes")

    base = os.path.join(PLATFORM, DESIGN, "base")
    reports = os.path.join(workdir, "reports", base)
    logs = os.path.join(workdir, "logs", base)
    results = os.path.join(workdir, "results", base)
    try:
        violations = route_violations(read_text(os.path.join(reports, "5_route_drc.rpt")),
                                      read_text(os.path.join(logs, "5_2_route.log")))
        print(f"violations = {violations}")
        sys.stdout.flush()
        for corner in CORNERS:
            slack = time_corner(workdir, results, corner)
            print(f"{CORNERS[corner][2]} = {slack:.4f}")
            sys.stdout.flush()
    except (ValueError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"flow bench: {error}")


if __name__ == "__main__":
    main()
