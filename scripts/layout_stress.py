#!/usr/bin/env python3
# ------------------------------------------------------------------
# layout_stress.py : mirror and bias currents with drawn SA and SB
# ------------------------------------------------------------------

# Magic writes no SA or SB, so the extracted fingers simulate as if each
# stood in an endless diffusion. The kit's model carries the stress terms.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT      = Path(__file__).resolve().parent.parent
PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED  = f"{PDK_ROOT}/sky130A/libs.tech/combined"
WORK      = ROOT / "build" / "stress"
GDS       = ROOT / "build" / "layout" / "domira_core.gds"
EXTRACTED = ROOT / "build" / "extracted" / "domira_core.spice"
BIAS_GDS  = ROOT / "build" / "layout" / "domira_bias.gds"
BIAS      = ROOT / "build" / "extracted" / "domira_bias.spice"
BIAS_TCL  = ROOT / "layout" / "domira_bias.tcl"
ANALOG    = ROOT / "spice" / "domira_analog.spice"

# name, process, resistors and capacitors, supply (V), temperature (C),
# as in signoff/domira.limits.toml
CORNERS = (
    ("tt",      "tt", "nom",  1.8,  27),
    ("ss_hot",  "ss", "high", 1.7, 125),
    ("ss_cold", "ss", "high", 1.7, -40),
    ("ff_hot",  "ff", "low",  1.9, 125),
)

DIFF   = (65, 20)
POLY   = (66, 20)
FINGER = 4.26
ROW_TOP = 12.0
SEGMENT = 18

# The bias's matched rows: the drawing's plan of drain strips, the finger
# width and length (um), and each device's drain and gate. Every strip
# serves the two fingers beside it.
BIAS_ROWS = (
    ("output_plan", 20.0,   2.0),
    ("pair_plan",   14.8,   3.5),
    ("nmos_plan",   9.9,    5.0),
    ("mirror_plan", 12.375, 5.0),
)
BIAS_DEVICES = {
    "MPI": ("IREF", "PO"),
    "MPC": ("ICAS", "PO"),
    "MP3": ("PO",   "PO"),
    "MP1": ("PG",   "PG"),
    "MP2": ("NG",   "PG"),
    "MN1": ("PG",   "NG"),
    "MN2": ("NG",   "NG"),
    "MN3": ("PO",   "NG"),
}

# the kit's corner files, in the order that the .lib sections use
HEADER = """.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {path}/continuous/parameters_fet_{process}.spice
.include {path}/continuous/parameters_res_{rescap}.spice
.include {path}/continuous/parameters_cap_{rescap}.spice
.include {path}/continuous/models_global.spice
.include {path}/continuous/models_fet.spice
.include {path}/continuous/models_bjt.spice
.include {path}/continuous/models_diodes.spice
.include {path}/continuous/models_resistors.spice
.include {path}/continuous/models_capacitors.spice
.include {path}/corners/{process}.spice
.include {path}/corners/{process}/specialized_cells.spice
.include {path}/rescap/{table}.spice
.include {path}/rescap/{table}__lin.spice
"""

DECK = """* mirror ratio, {corner}
{header}.temp {temp}
.include core.spice
.include bias.spice
.include analog.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0
xdut vdd 0 rf_in rf_out en byp power_good domira_analog
rin rf_in 0 50
rout rf_out 0 50
.control
set num_threads=1
op
let drain = abs(l.xdut.xls.l1#branch)
let iref = abs(i(v.xdut.vsense_iref))
let icas = abs(i(v.xdut.vsense_icas))
let ratio = drain / (4 * iref)
print drain iref icas ratio
.endc
.end
"""


# ------------------------------------------------------------------
# Drawn SA and SB
# ------------------------------------------------------------------

def drawn_gates(gds):
    """Every gate of a GDS as (W, L, centre y, diffusion, x, (SA, SB)), in um."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*DIFF))).merged()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*POLY))).merged()
    unit = layout.dbu

    gates = []
    for gate in (diff & poly).merged().each():
        box = gate.bbox()
        owner = [area for area in diff.each() if area.bbox().contains(box.center())]
        if len(owner) != 1:
            sys.exit(f"stress: the gate at {box.center()} lies in {len(owner)} diffusions")
        area = owner[0].bbox()
        gates.append((box.height() * unit, box.width() * unit, box.center().y * unit,
                      (area.left, area.bottom), box.left,
                      ((box.left - area.left) * unit, (area.right - box.right) * unit)))
    return gates


def drawn_fingers(gds):
    """(SA, SB) in um of every active row finger of the core, by device."""
    rows = {0.15: {}, 0.25: {}}
    for width, length, centre, key, left, pair in drawn_gates(gds):
        row = rows.get(round(length, 2))
        if abs(width - FINGER) > 0.01 or centre > ROW_TOP or row is None:
            continue
        row.setdefault(key, []).append((left, pair))

    fingers = {}
    for length, outer, inner in ((0.15, "M1", "M3"), (0.25, "M2", "M4")):
        diffusions = sorted(rows[length])
        if len(diffusions) < 3:
            sys.exit(f"stress: {len(diffusions)} diffusions of L = {length} um in the rows")
        middle = diffusions[len(diffusions) // 2]
        for key in diffusions:
            row = [pair for _, pair in sorted(rows[length][key])]
            # a diffusion of 2, 20, 38 ... gates is ended by one dummy each side
            if len(row) % SEGMENT == 2:
                row = row[1:-1]
            fingers.setdefault(inner if key == middle else outer, []).extend(row)
    return fingers


def bias_plans(path):
    """Each matched row's plan of drain strips, as the drawing lists it."""
    text = path.read_text()
    plans = {}
    for name, _, _ in BIAS_ROWS:
        match = re.search(r"^set\s+" + name + r"\s+\{([^}]*)\}", text, re.M)
        if match is None:
            sys.exit(f"stress: {path.name} sets no {name}")
        plans[name] = match.group(1).split()
    return plans


def drawn_bias_fingers(gds, plans):
    """(SA, SB) in um of every real finger of the bias's matched rows, by device."""
    gates = drawn_gates(gds)
    fingers = {}
    for name, width, length in BIAS_ROWS:
        plan = plans[name]
        rows = {}
        for gate_width, gate_length, _, key, left, pair in gates:
            if abs(gate_width - width) < 0.01 and abs(gate_length - length) < 0.01:
                rows.setdefault(key, []).append((left, pair))

        # the same number of dummies ends each diffusion of a row
        drawn = sum(len(row) for row in rows.values())
        spare = drawn - 2 * len(plan)
        if not rows or spare < 0 or spare % (2 * len(rows)):
            sys.exit(f"stress: {name} has {drawn} gates of W {width} and L {length} um in "
                     f"{len(rows)} diffusions, for {2 * len(plan)} real fingers")
        ends = spare // (2 * len(rows))
        real = []
        for key in sorted(rows):
            row = [pair for _, pair in sorted(rows[key])]
            real.extend(row[ends:len(row) - ends])
        for index, device in enumerate(plan):
            fingers.setdefault(device, []).extend(real[2 * index:2 * index + 2])
    return fingers


# ------------------------------------------------------------------
# Extracted netlist with SA and SB
# ------------------------------------------------------------------

def device_of(nodes, params):
    """Which row device an extracted finger belongs to, or None."""
    drain, gate, source = (node.upper() for node in nodes[:3])
    if drain == source or abs(float(params.get("w", 0)) - FINGER) > 0.01:
        return None
    length = round(float(params.get("l", 0)), 2)
    if length == 0.15:
        return {"G": "M1", "IREF": "M3"}.get(gate)
    if length == 0.25 and gate == "VCAS":
        return "M2" if "D" in (drain, source) else "M4" if "IREF" in (drain, source) else None
    return None


def bias_device_of(nodes, params):
    """Which matched bias device an extracted finger belongs to, or None."""
    drain, gate, source = (node.upper() for node in nodes[:3])
    if drain == source:
        return None
    width, length = float(params.get("w", 0)), float(params.get("l", 0))
    for _, row_width, row_length in BIAS_ROWS:
        if abs(width - row_width) < 0.01 and abs(length - row_length) < 0.01:
            break
    else:
        return None
    for name, (own_drain, own_gate) in BIAS_DEVICES.items():
        if gate == own_gate and own_drain in (drain, source):
            return name
    return None


def stressed(text, fingers, owner=device_of):
    left = {name: list(pairs) for name, pairs in fingers.items()}
    found = {name: 0 for name in fingers}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and "fet_01v8" in line:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            name = owner(words[1:5], params)
            if name:
                found[name] += 1
                if not left[name]:
                    sys.exit(f"stress: more extracted fingers of {name} than drawn ones")
                sa, sb = left[name].pop()
                line = f"{line} sa={sa:.3f} sb={sb:.3f}"
        lines.append(line)
    for name, pairs in fingers.items():
        if found[name] != len(pairs):
            sys.exit(f"stress: {name} has {found[name]} extracted and {len(pairs)} drawn fingers")
    return "\n".join(lines) + "\n"


def analog_with_sense(text):
    """The analog level with 0 V sources in series with the core's IREF and ICAS pins."""
    match = re.search(r"^xcore\s.*$", text, flags=re.M)
    words = match.group(0).split() if match else []
    if len(words) < 7 or words[5:7] != ["iref", "icas"]:
        sys.exit(f"stress: no xcore line with iref and icas as its fifth and sixth pins "
                 f"in {ANALOG.name}")
    words[5:7] = ["iref_core", "icas_core"]
    return text.replace(match.group(0), " ".join(words) + "\nvsense_iref iref iref_core 0"
                        "\nvsense_icas icas icas_core 0")


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def header(process, rescap):
    table = ("res_typical__cap_typical" if rescap == "nom"
             else f"res_{rescap}__cap_{rescap}")
    return HEADER.format(path=COMBINED, process=process, rescap=rescap, table=table)


def ratio(core, bias, corner, process, rescap, vdd, temp):
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core.spice").write_text(core)
    (folder / "bias.spice").write_text(bias)
    (folder / "analog.spice").write_text(analog_with_sense(ANALOG.read_text()))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "ratio.sp").write_text(DECK.format(corner=corner, header=header(process, rescap),
                                                 temp=temp, vdd=vdd))
    run = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    values = dict(re.findall(r"^(drain|iref|icas|ratio)\s*=\s*(\S+)", run.stdout, re.M))
    if run.returncode != 0 or len(values) != 4 or "error" in run.stdout.lower():
        sys.exit(f"stress: ngspice failed at {corner}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return {key: float(value) for key, value in values.items()}


def describe(fingers):
    for name in sorted(fingers):
        pairs = sorted(set((round(sa, 2), round(sb, 2)) for sa, sb in fingers[name]))
        print(f"{name}  {len(fingers[name])} fingers, SA from {min(p[0] for p in pairs):.2f} "
              f"to {max(p[0] for p in pairs):.2f} um, {len(pairs)} distinct (SA, SB)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--bias-gds", type=Path, default=BIAS_GDS)
    parser.add_argument("--bias-extracted", type=Path, default=BIAS)
    args = parser.parse_args()
    for path in (args.gds, args.extracted, args.bias_gds, args.bias_extracted, BIAS_TCL):
        if not path.exists():
            sys.exit(f"stress: {path} is missing (make layout netlist, signoff extract)")

    fingers = drawn_fingers(args.gds)
    plain = args.extracted.read_text()
    with_stress = stressed(plain, fingers)
    bias_fingers = drawn_bias_fingers(args.bias_gds, bias_plans(BIAS_TCL))
    bias_plain = args.bias_extracted.read_text()
    bias_stress = stressed(bias_plain, bias_fingers, bias_device_of)
    describe(fingers)
    describe(bias_fingers)

    # the core's mirror, bias without stress
    print()
    print("Mirror ratio I(M1) / (4 IREF), core's SA and SB off and on")
    print(f"{'corner':8s} {'ID mA':>7s} {'IREF mA':>8s} {'ratio':>7s}   "
          f"{'ID mA':>7s} {'ratio':>7s}   {'change':>7s}")
    plains = {}
    for corner, process, rescap, vdd, temp in CORNERS:
        base = plains[corner] = ratio(plain, bias_plain, corner, process, rescap, vdd, temp)
        drawn = ratio(with_stress, bias_plain, corner, process, rescap, vdd, temp)
        change = drawn["ratio"] / base["ratio"] - 1
        print(f"{corner:8s} {base['drain'] * 1e3:7.3f} {base['iref'] * 1e3:8.3f} "
              f"{base['ratio']:7.4f}   {drawn['drain'] * 1e3:7.3f} {drawn['ratio']:7.4f}   "
              f"{change * 100:+6.2f}%")

    # the bias's currents, core without stress
    print()
    print("Bias currents, bias's SA and SB off and on")
    print(f"{'corner':8s} {'IREF mA':>8s} {'ICAS uA':>8s} {'ID mA':>7s}   "
          f"{'IREF mA':>8s} {'ICAS uA':>8s} {'ID mA':>7s}   {'IREF':>7s}")
    for corner, process, rescap, vdd, temp in CORNERS:
        base = plains[corner]
        drawn = ratio(plain, bias_stress, corner, process, rescap, vdd, temp)
        change = drawn["iref"] / base["iref"] - 1
        print(f"{corner:8s} {base['iref'] * 1e3:8.4f} {base['icas'] * 1e6:8.2f} "
              f"{base['drain'] * 1e3:7.3f}   {drawn['iref'] * 1e3:8.4f} "
              f"{drawn['icas'] * 1e6:8.2f} {drawn['drain'] * 1e3:7.3f}   {change * 100:+6.2f}%")


if __name__ == "__main__":
    main()
