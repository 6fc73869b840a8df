# Flow report tests

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "flow_report.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def run(drc="route_drc_clean.rpt", route="route_clean.log", antenna="timing_slow.log",
        timing=("timing_slow.log", "timing_fast.log")):
    arguments = [sys.executable, SCRIPT, "--drc", os.path.join(CASES, drc),
                 "--route-log", os.path.join(CASES, route),
                 "--antenna", os.path.join(CASES, antenna)]
    arguments += [os.path.join(CASES, name) for name in timing]
    result = subprocess.run(arguments, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


# Read a clean layout, worst setup at slow and worst hold at fast
def test_clean_layout():
    code, figures = run()
    assert code == 0
    assert figures == {"violations": 0, "setup_slack_ns": 26.8422, "hold_slack_ns": 0.1925}


# Pick the same worst with the corners in the other order
def test_corner_order():
    code, figures = run(timing=("timing_fast.log", "timing_slow.log"))
    assert code == 0
    assert figures["setup_slack_ns"] == 26.8422
    assert figures["hold_slack_ns"] == 0.1925


# Add DRC, antenna and unrouted counts, and keep a negative slack negative
def test_violations_add_up():
    code, figures = run(drc="route_drc_three.rpt", route="route_three.log",
                        antenna="timing_fast_broken.log",
                        timing=("timing_slow.log", "timing_fast_broken.log"))
    assert code == 0
    assert figures["violations"] == 3 + 2 + 1
    assert figures["hold_slack_ns"] == -0.031
    code, figures = run(drc="route_drc_three.rpt", timing=("timing_fast_broken.log", "timing_slow.log"))
    assert code == 0
    assert figures["violations"] == 3 + 1
    assert figures["hold_slack_ns"] == -0.031


# Count the route log's last figure even when the report is empty
def test_route_log_counts():
    code, figures = run(route="route_three.log")
    assert code == 0
    assert figures["violations"] == 3


# Fail on a missing report
def test_missing_report_fails():
    assert run(drc="no_such.rpt")[0] != 0
    assert run(timing=("timing_slow.log", "no_such.log"))[0] != 0


# Fail on a garbled or incomplete report
def test_garbled_reports_fail():
    assert run(drc="route_drc_garbled.rpt")[0] != 0
    assert run(route="route_no_count.log")[0] != 0
    assert run(antenna="route_clean.log")[0] != 0
    assert run(timing=("timing_slow.log", "timing_no_hold.log"))[0] != 0
    assert run(timing=("timing_slow.log", "timing_garbled.log"))[0] != 0


# Fail when nothing was timed or a corner is missing or repeated
def test_unconstrained_and_corners_fail():
    assert run(timing=("timing_slow.log", "timing_unconstrained.log"))[0] != 0
    assert run(timing=("timing_slow.log",))[0] != 0
    assert run(timing=("timing_fast.log", "timing_fast_broken.log"))[0] != 0
