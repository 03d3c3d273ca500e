#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py : short benches at the crossing corners
# ------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/domira_crossings.toml"
OUT = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings_table.rst"
PARTIAL = ROOT / "build" / "crossings" / "crossings_table.rst"
# The startup benches run two macros with the logic as kit cells for 13 us
# and longer, about 11 minutes a corner, so they are left to the sign-off
# run at the four corners.
BENCHES = ["sparam", "noise", "compression", "powerdown", "wakeup", "function"]
REFERENCE = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
CORNER_WORKERS = 4

# row, heading, unit, format, binding at every corner
ROWS = [
    ("s21_db",       "S21",      "dB",  "{:.2f}", True),
    ("s11_db",       "S11",      "dB",  "{:.1f}", True),
    ("nf_db",        "NF",       "dB",  "{:.2f}", True),
    ("p1db_dbm",     "P1dB",     "dBm", "{:.1f}", True),
    ("wakeup_us",    "Settle",   "us",  "{:.2f}", True),
    ("function_db",  "Function", "dB",  "{:.2f}", True),
    ("power_mw",     "Power",    "mW",  "{:.2f}", False),
    ("powerdown_ua", "EN low",   "uA",  "{:.2g}", False),
]

# bench, figure, heading, unit, format
SUPPORT = [
    ("sparam",      "idd_op_ma",     "IDD",       "mA", "{:.2f}"),
    ("sparam",      "k_min",         "K min",     "",   "{:.1f}"),
    ("sparam",      "s22_max_db",    "S22",       "dB", "{:.1f}"),
    ("compression", "gain_small_db", "Gain",      "dB", "{:.2f}"),
    ("compression", "v_xdut_d_swing_v", "D swing", "V", "{:.3f}"),
    ("wakeup",      "ready_ns",      "READY",     "ns", "{:.0f}"),
    ("wakeup",      "vb_minus_x_mv", "VB - X",    "mV", "{:.2f}"),
    ("wakeup",      "peak_ratio",    "Peak",      "",   "{:.2f}"),
    ("wakeup",      "peak_ma",       "Peak IDD",  "mA", "{:.1f}"),
]

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (\S+) .* at (\S+?)(;|$)")
BENCH_LINE = re.compile(r"^(\w+) (\S+): (\w+=\S+(, \w+=\S+)*)$")


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def crossing_corners(picked=None):
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = config.get("corner", [])
    if not corners:
        sys.exit(f"crossings: {CONFIG} holds no corner")
    corners = [REFERENCE] + corners
    if picked is None:
        return corners
    known = {corner["name"]: corner for corner in corners}
    unknown = [name for name in picked if name not in known]
    if unknown:
        sys.exit(f"crossings: no corner {', '.join(unknown)} in {CONFIG}")
    return [known[name] for name in picked]


def run_corner(name):
    command = ["signoff", "sim", "-j", "2", "--out", str(OUT / name), CONFIG,
               *BENCHES, "--corner", name]
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)

    rows, figures = {}, {}
    for line in run.stdout.splitlines():
        match = ROW_LINE.match(line)
        if match and match.group(4) == name:
            rows[match.group(1)] = (match.group(2), float(match.group(3)))
            continue
        match = BENCH_LINE.match(line)
        if match and match.group(2) == name:
            for pair in match.group(3).split(", "):
                key, value = pair.split("=")
                figures[f"{match.group(1)}.{key}"] = float(value)

    # the largest supply current after any EN edge of the wakeup bench
    peaks = [value for key, value in figures.items() if re.fullmatch(r"wakeup\.peak_edge\d+_ma", key)]
    if peaks:
        figures["wakeup.peak_ma"] = max(peaks)
    return rows, figures, run.returncode, wall


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

def verdict(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "MISSED"
    return None


def rst_table(caption, headings, units, lines):
    columns = [headings] + [units] + lines
    widths = [max(len(line[i]) for line in columns) for i in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    text = [f".. table:: {caption}", ""]

    def row(cells):
        return "   " + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    text += ["   " + rule, row(headings), row(units), "   " + rule]
    text += [row(line) for line in lines]
    text += ["   " + rule, ""]
    return text


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    changed = [line for line in changed.splitlines()
               if not line.endswith(str(TABLE.relative_to(ROOT)))]
    return head + (" with uncommitted changes" if changed else "")


def main():
    parser = argparse.ArgumentParser(description="Short benches at the crossing corners.")
    parser.add_argument("--corners", help="comma-separated corner names; the table then goes to "
                        f"{PARTIAL.relative_to(ROOT)} and the committed one is kept")
    parser.add_argument("--workers", type=int, default=CORNER_WORKERS,
                        help=f"corners run at a time, two cores each (default {CORNER_WORKERS})")
    args = parser.parse_args()
    picked = args.corners.split(",") if args.corners else None
    table_path = PARTIAL if picked else TABLE

    corners = crossing_corners(picked)
    revision = commit()
    results, faults, misses, total = [], [], [], 0.0

    # some corners at a time, two cores each
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        runs = list(pool.map(run_corner, [corner["name"] for corner in corners]))
    total = time.monotonic() - start

    for corner, (rows, figures, status, wall) in zip(corners, runs):
        name = corner["name"]
        results.append((corner, rows, figures, wall))

        for row, *_ in ROWS:
            if row not in rows or verdict(rows[row][0]) is None:
                faults.append(f"{name}: row {row} was not judged")
        for bench, figure, *_ in SUPPORT:
            if f"{bench}.{figure}" not in figures:
                faults.append(f"{name}: bench {bench} printed no {figure}")
        for row, heading, _, _, binding in ROWS:
            if row in rows and verdict(rows[row][0]) == "MISSED":
                if binding:
                    misses.append(f"{name}: {heading} {rows[row][1]:g}")
                else:
                    print(f"crossings: note, {name}: {heading} {rows[row][1]:g} is over the "
                          "limit that binds at another corner")
        if status != 0 and not any(verdict(value[0]) == "MISSED" for value in rows.values()):
            faults.append(f"{name}: signoff sim exited with {status} and missed no row")

    # main table
    headings = ["Corner", "Process", "VDD", "Temp", "R/C"] + [row[1] for row in ROWS]
    units = ["", "", "(V)", "(C)", ""] + [f"({row[2]})" for row in ROWS]
    lines = []
    for corner, rows, _, _ in results:
        cells = [corner["name"], corner["process"], f"{corner['vdd']:.1f}",
                 f"{corner['temp']:g}", corner.get("res", "typ")]
        for row, _, _, form, binding in ROWS:
            if row not in rows or verdict(rows[row][0]) is None:
                cells.append("not run")
                continue
            word = verdict(rows[row][0])
            value = form.format(rows[row][1])
            cells.append(f"{value} {word}" if binding else f"{value} ({word})")
        lines.append(cells)

    # supporting figures
    support_headings = ["Corner"] + [item[2] for item in SUPPORT] + ["Wall"]
    support_units = [""] + [f"({item[3]})" if item[3] else "" for item in SUPPORT] + ["(s)"]
    support_lines = []
    for corner, _, figures, wall in results:
        cells = [corner["name"]]
        for bench, figure, _, _, form in SUPPORT:
            key = f"{bench}.{figure}"
            cells.append(form.format(figures[key]) if key in figures else "none")
        support_lines.append(cells + [f"{wall:.0f}"])

    command = (f"signoff sim -j 2 --out build/crossings/CORNER {CONFIG} "
               f"{' '.join(BENCHES)} --corner CORNER")
    text = [".. Generated by scripts/crossings.py (make crossings); do not edit.", "",
            f"Each line below is one run of the command that follows, at commit {revision},",
            f"with {args.workers} corner{'s' if args.workers > 1 else ''} at a time, "
            f"in {total:.0f} s of wall time in all.", "",
            f"    {command}", ""]
    text += rst_table("Binding rows at each crossing, core and bias extracted", headings, units, lines)
    text += rst_table("Supporting figures at each crossing, core and bias extracted",
                      support_headings, support_units, support_lines)
    peaks = [(figures["wakeup.peak_ma"], corner["name"]) for corner, _, figures, _ in results
             if "wakeup.peak_ma" in figures]
    if peaks:
        peak, where = max(peaks)
        text += [".. begin peak", "",
                 f"The largest supply current after an EN edge over these {len(results)} corners "
                 f"is {peak:.1f} mA, at {where}, with the core and the bias extracted (wakeup "
                 f"bench, make crossings at commit {revision}).", "", ".. end peak", ""]
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text("\n".join(text))
    print(f"crossings: wrote {table_path.relative_to(ROOT)}, {total:.0f} s of wall time")

    for miss in misses:
        print(f"crossings: missed {miss}")
    for fault in faults:
        print(f"crossings: {fault}")
    if faults or misses:
        sys.exit(1)


if __name__ == "__main__":
    main()
