#!/usr/bin/env python3
# ------------------------------------------------------------------
# tune_output.py : RD, C1, CD and C2 for S22 on the extracted core
# ------------------------------------------------------------------

import argparse
import itertools
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED  = f"{PDK_ROOT}/sky130A/libs.tech/combined"
WORK      = ROOT / "build" / "tune_output"
EXTRACTED = ROOT / "build" / "extracted" / "domira_core.spice"
BIAS      = ROOT / "build" / "netlist" / "domira_bias.spice"
ANALOG    = ROOT / "spice" / "domira_analog.spice"
LIMITS    = ROOT / "signoff" / "domira.limits.toml"
WORKERS   = 2

# MIM banks by their plates, and the parameter that sets their unit side
BANKS = {
    ("d", "rf_out"):   "c1_side",
    ("d", "vdd"):      "cd_side",
    ("rf_out", "vss"): "c2_side",
}
RD_LINE = re.compile(r"^(x\S+\s+vdd\s+d\s+\S+\s+sky130_fd_pr__res_high_po_\S+\s+l=)(\S+)(.*)$",
                     re.IGNORECASE | re.MULTILINE)
MIM = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+l=(\S+)\s+w=(\S+)\s*$",
                 re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def header(corner):
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    # the kit names its typical parameter files nom and its typical corner files typical
    res_parameters = "nom" if res == "typical" else res
    cap_parameters = "nom" if cap == "typical" else cap
    lines = [f"* {corner['name']}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1",
             f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
             f".include {COMBINED}/continuous/parameters_res_{res_parameters}.spice",
             f".include {COMBINED}/continuous/parameters_cap_{cap_parameters}.spice"]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def parameterised_core():
    """The extracted core with each output MIM's side set by its bank's parameter."""
    text = EXTRACTED.read_text()
    found = set()

    def swap(match):
        plates = (match.group(2).lower(), match.group(3).lower())
        name = BANKS.get(plates)
        if name is None:
            return match.group(0)
        found.add(name)
        return f"{match.group(1)} {match.group(2)} {match.group(3)} " \
               f"sky130_fd_pr__cap_mim_m3_1 l={{{name}}} w={{{name}}}"

    text = MIM.sub(swap, text)
    missing = set(BANKS.values()) - found
    if missing:
        sys.exit(f"tune_output: no MIM for {', '.join(sorted(missing))} in {EXTRACTED.name}")

    # RD across Ld, by its drawn length at the kit's fixed width
    text, count = RD_LINE.subn(lambda match: f"{match.group(1)}{{rd_length}}{match.group(3)}", text)
    if count != 1:
        sys.exit(f"tune_output: {count} resistors from VDD to D in {EXTRACTED.name}, one expected")
    return text


def deck(corner, grid):
    rd, c1, cd, c2 = grid
    loops = [f"foreach rd {' '.join(map(str, rd))}",
             f"foreach c1 {' '.join(map(str, c1))}",
             f"foreach cd {' '.join(map(str, cd))}",
             f"foreach c2 {' '.join(map(str, c2))}",
             "alterparam rd_length = $rd",
             "alterparam c1_side = $c1",
             "alterparam cd_side = $cd",
             "alterparam c2_side = $c2",
             "reset",
             "sp lin 9 2.40e9 2.48e9",
             "let s22 = vecmax(db(s_2_2))",
             "let s21 = db(s_2_1)[4]",
             "let s11 = vecmax(db(s_1_1))",
             'echo "point $rd $c1 $cd $c2 $&s22 $&s21 $&s11"',
             "destroy all",
             "end", "end", "end", "end"]
    return header(corner) + f""".param rd_length={rd[0]} c1_side={c1[0]} cd_side={cd[0]} c2_side={c2[0]}
.include core.spice
.include {BIAS}
.include {ANALOG}
vdd    vdd    0  {{vdd}}
ven    en     0  {{vdd}}
vbyp   byp    0  0
xdut   vdd 0 rf_in rf_out en byp power_good domira_analog
cpadin  rf_in  0 100f
cpadout rf_out 0 100f
vp1    rf_in  0 dc 0 ac 1 portnum 1 z0 50
vp2    rf_out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
{chr(10).join(loops)}
.endc
.end
"""


def run_corner(corner, grid, core):
    folder = WORK / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core.spice").write_text(core)
    (folder / "tune.sp").write_text(deck(corner, grid))
    run = subprocess.run(["ngspice", "-b", "tune.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=3600)
    points = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["point"] and len(fields) == 8:
            key = tuple(float(value) for value in fields[1:5])
            points[key] = tuple(float(value) for value in fields[5:])
    expected = len(grid[0]) * len(grid[1]) * len(grid[2]) * len(grid[3])
    if run.returncode != 0 or len(points) != expected:
        sys.exit(f"tune_output: {corner['name']} gave {len(points)} of {expected} points\n"
                 f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return points


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------

def steps(text):
    start, stop, step = (float(value) for value in text.split(":"))
    count = int(round((stop - start) / step)) + 1
    return [round(start + i * step, 3) for i in range(count)]


def main():
    parser = argparse.ArgumentParser(description="Grid search of the output MIMs' unit sides.")
    parser.add_argument("--rd", default="1.0:1.0:1", help="RD length at w = 2.85 um, start:stop:step (um)")
    parser.add_argument("--c1", default="15.5:18.5:0.5", help="C1 unit side, start:stop:step (um)")
    parser.add_argument("--cd", default="24:30:1", help="CD side, start:stop:step (um)")
    parser.add_argument("--c2", default="13:19:1", help="C2 side, start:stop:step (um)")
    parser.add_argument("--corners", help="corner names, with commas between them (default: every corner)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="corners run at once")
    parser.add_argument("--s22-max", type=float,
                        help="list the points with S22 under this bound (dB) by least S21")
    args = parser.parse_args()

    for path in (EXTRACTED, BIAS):
        if not path.exists():
            sys.exit(f"tune_output: {path.relative_to(ROOT)} is missing (make netlist, signoff extract)")
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    if args.corners:
        wanted = args.corners.split(",")
        corners = [corner for corner in corners if corner["name"] in wanted]
        if len(corners) != len(wanted):
            sys.exit(f"tune_output: unknown corner in {args.corners}")
    grid = (steps(args.rd), steps(args.c1), steps(args.cd), steps(args.c2))
    core = parameterised_core()

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(lambda corner: run_corner(corner, grid, core), corners))

    names = [corner["name"] for corner in corners]
    table = []
    for key in itertools.product(*grid):
        s22 = [result[key][0] for result in results]
        s21 = [result[key][1] for result in results]
        s11 = [result[key][2] for result in results]
        table.append((max(s22), key, s22, min(s21), max(s11)))
    table.sort()
    if args.s22_max is not None:
        table = [row for row in table if row[0] <= args.s22_max]
        table.sort(key=lambda row: -row[3])
        if not table:
            sys.exit(f"tune_output: no point has S22 under {args.s22_max} dB at every corner")

    print("RD length  C1 side  CD side  C2 side  worst S22  " + "  ".join(f"{name:>8}" for name in names)
          + "  least S21  worst S11")
    for worst, key, s22, s21, s11 in table[:15]:
        print(f"{key[0]:9.2f}  {key[1]:7.2f}  {key[2]:7.2f}  {key[3]:7.2f}  {worst:9.2f}  "
              + "  ".join(f"{value:8.2f}" for value in s22) + f"  {s21:9.2f}  {s11:9.2f}")


if __name__ == "__main__":
    main()
