# ------------------------------------------------------------------
# test_flow_figures.py : route and slack figures from flow reports
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, parse_figures

SCRIPT = ROOT / "flow" / "figures.py"
DESIGN = "sky130hd/domira_sequencer/base"

ROUTE_LOG = """[INFO DRT-0195] Start detail routing.
    Completing 100% with {first} violations.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0267] cpu time = 00:00:01
"""

PATH_REPORT = """Startpoint: count[0]$_DFFE_PN0P_
Endpoint: count[3]$_DFFE_PN0P_
Path Group: sequencer_clock
Path Type: {path_type}
Corner: {corner}

                                 4.1718   data arrival time
-------------------------------------------------------------------------------
                                {slack:8.4f}   slack ({verdict})
"""

MARKER = """violation type: Short
  srcs: net1 net2
  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
"""

SLACKS = {("setup", "slow"): 27.7253, ("hold", "slow"): 0.6863,
          ("setup", "fast"): 30.1602, ("hold", "fast"): -0.0421}


def write_reports(folder, violations=0, slacks=SLACKS, gate="sky130_fd_sc_hd__dlclkp_1",
                  driver="driver port CLK"):
    logs = folder / "logs" / DESIGN
    reports = folder / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(first=violations + 7, last=violations))
    (reports / "5_route_drc.rpt").write_text(MARKER * violations)
    for (check, corner), slack in slacks.items():
        (reports / f"6_{check}_{corner}.rpt").write_text(PATH_REPORT.format(
            path_type={"setup": "max", "hold": "min"}[check], corner=corner, slack=slack,
            verdict="MET" if slack >= 0 else "VIOLATED"))
    (reports / "6_clock_gate.rpt").write_text(f"cell {gate}\nnet CLK\n{driver}\n")
    return reports


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True,
                          text=True, timeout=60)


def assert_fails(result, text):
    assert result.returncode != 0
    assert result.stdout == ""
    assert text in result.stderr


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_figures_from_each_report(tmp_path):
    write_reports(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {
        "route_violations": 0,
        "setup_slack_slow_ns": 27.7253,
        "hold_slack_slow_ns": 0.6863,
        "setup_slack_fast_ns": 30.1602,
        "hold_slack_fast_ns": -0.0421,
        "clock_gate_root_buffered": 0,
    }


def test_last_violation_count_is_read(tmp_path):
    write_reports(tmp_path, violations=3)
    assert parse_figures(run(tmp_path).stdout)["route_violations"] == 3


def test_buffered_clock_gate_is_shown(tmp_path):
    write_reports(tmp_path, driver="driver clkbuf_0_CLK/X sky130_fd_sc_hd__clkbuf_8")
    assert parse_figures(run(tmp_path).stdout)["clock_gate_root_buffered"] == 1


# ------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    reports = write_reports(tmp_path)
    (reports / "6_hold_fast.rpt").unlink()
    assert_fails(run(tmp_path), "6_hold_fast.rpt: missing")


def test_swapped_corner_fails(tmp_path):
    reports = write_reports(tmp_path)
    slow = (reports / "6_setup_slow.rpt").read_text()
    (reports / "6_setup_slow.rpt").write_text(slow.replace("Corner: slow", "Corner: fast"))
    assert_fails(run(tmp_path), "corner")


def test_swapped_check_fails(tmp_path):
    reports = write_reports(tmp_path)
    hold = (reports / "6_hold_slow.rpt").read_text()
    (reports / "6_hold_slow.rpt").write_text(hold.replace("Path Type: min", "Path Type: max"))
    assert_fails(run(tmp_path), "path type")


def test_garbled_slack_fails(tmp_path):
    reports = write_reports(tmp_path)
    setup = (reports / "6_setup_fast.rpt").read_text()
    (reports / "6_setup_fast.rpt").write_text(setup.replace("30.1602", "30.16O2"))
    assert_fails(run(tmp_path), "slack lines")


def test_sign_against_verdict_fails(tmp_path):
    reports = write_reports(tmp_path)
    setup = (reports / "6_setup_slow.rpt").read_text()
    (reports / "6_setup_slow.rpt").write_text(setup.replace("(MET)", "(VIOLATED)"))
    assert_fails(run(tmp_path), "marked VIOLATED")


def test_marker_and_log_disagree_fails(tmp_path):
    reports = write_reports(tmp_path)
    (reports / "5_route_drc.rpt").write_text(MARKER)
    assert_fails(run(tmp_path), "1 violations listed")


def test_no_final_count_fails(tmp_path):
    write_reports(tmp_path)
    log = tmp_path / "logs" / DESIGN / "5_2_route.log"
    log.write_text("[INFO DRT-0195] Start detail routing.\n")
    assert_fails(run(tmp_path), "no final violation count")


def test_replaced_clock_gate_fails(tmp_path):
    write_reports(tmp_path, gate="sky130_fd_sc_hd__dlclkp_2")
    assert_fails(run(tmp_path), "not sky130_fd_sc_hd__dlclkp_1")
