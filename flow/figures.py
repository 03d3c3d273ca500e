#!/usr/bin/env python3
# ------------------------------------------------------------------
# figures.py : route and slack figures from the flow reports
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

DESIGN = "sky130hd/domira_sequencer/base"
CORNERS = ["slow", "fast"]
CHECKS = {"setup": "max", "hold": "min"}
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


# ------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------

def route_violations(logs, reports):
    text = read(logs / "5_2_route.log")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, flags=re.M)
    if not counts:
        raise ReportError("5_2_route.log: no final violation count")
    violations = int(counts[-1])

    # The router writes its marker file at every run, empty when clean.
    marker = reports / "5_route_drc.rpt"
    if not marker.is_file():
        raise ReportError(f"{marker}: missing")
    listed = len(re.findall(r"^\s*violation type:", marker.read_text(), flags=re.M))
    if listed != violations:
        raise ReportError(f"{marker}: {listed} violations listed, the log counts {violations}")
    return violations


# ------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------

def slack(reports, check, corner):
    path = reports / f"6_{check}_{corner}.rpt"
    text = read(path)
    path_types = re.findall(r"^Path Type: (\w+)\s*$", text, flags=re.M)
    corners = re.findall(r"^Corner: (\w+)\s*$", text, flags=re.M)
    slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", text, flags=re.M)
    if path_types != [CHECKS[check]]:
        raise ReportError(f"{path}: path type {path_types}, expected {CHECKS[check]}")
    if corners != [corner]:
        raise ReportError(f"{path}: corner {corners}, expected {corner}")
    if len(slacks) != 1:
        raise ReportError(f"{path}: {len(slacks)} slack lines, expected 1")
    value, verdict = float(slacks[0][0]), slacks[0][1]
    if (value < 0) != (verdict == "VIOLATED"):
        raise ReportError(f"{path}: slack {value} marked {verdict}")
    return value


# ------------------------------------------------------------------
# Clock gate
# ------------------------------------------------------------------

def clock_gate_root_buffered(reports):
    path = reports / "6_clock_gate.rpt"
    fields = [line.split() for line in read(path).splitlines() if line.strip()]
    cells = [words[1] for words in fields if words[0] == "cell"]
    drivers = [words[1:] for words in fields if words[0] == "driver"]
    if cells != [CLOCK_GATE]:
        raise ReportError(f"{path}: clock gate is {cells}, not {CLOCK_GATE}")
    if len(drivers) != 1:
        raise ReportError(f"{path}: {len(drivers)} drivers on the clock gate input")
    if drivers[0] == ["port", "CLK"]:
        return 0
    return 1


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow/figures.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    output = Path(arguments[0])
    reports = output / "reports" / DESIGN
    logs = output / "logs" / DESIGN

    try:
        figures = [("route_violations", route_violations(logs, reports))]
        for corner in CORNERS:
            for check in CHECKS:
                figures.append((f"{check}_slack_{corner}_ns", slack(reports, check, corner)))
        figures.append(("clock_gate_root_buffered", clock_gate_root_buffered(reports)))
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
