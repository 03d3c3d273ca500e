#!/usr/bin/env python3
# ------------------------------------------------------------------
# route_runs.py : unextracted routes typed into the extracted core
# ------------------------------------------------------------------

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from domira_meas import MeasurementError, noise, sparam      # noqa: E402
from scripts.model_bench import BenchError, inline, write_deck as bench_deck  # noqa: E402

# ------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------

# Each route splits one net of the extracted core. The terminals picked by
# the selectors move to a new node, which is joined to the net by the
# route's series R and L. Selectors pick by connection:
#   mim to=NET    a MIM's terminal on the split net, its other plate on NET
#                 (to=VSS|VDD takes either)
#   res to=NET    a poly resistor's terminal on the split net, its other end on NET
#   nfet g l=L    the gates (d, g or s) on the split net of nfets of length L
# The net's extracted wiring capacitance stays on the original node.
ROUTES = [
    # name        net     moved to the new node                                       R (ohm)  L (pH)
    ("d_bus",     "D",    ["nfet d l=0.25"],                                            0.74,    30.0),
    ("vcas_feed", "vcas", ["nfet g l=0.25"],                                            1.5,     14.0),
]

# Routes that the analog level already simulates are shown by a copy with
# the element shorted, so that their cost reads against the unchanged run.
#   name          elements of spice/domira_analog.spice shorted        R (ohm)  L (pH)
LEVEL_ROUTES = [
    ("tank_hub",  ["ltank", "rtank"],                                    0.10,    8.6),
    ("x_pin",     ["rxpin"],                                             0.04,    0.0),
]

CORNERS   = ["tt", "ss_hot"]
CONFIG    = "signoff/domira.toml"
EXTRACTED = ROOT / "build" / "extracted" / "domira_core.spice"
OUT       = ROOT / "build" / "route_runs"
CORE      = "domira_core"
UNCHANGED = "unchanged"
FIGURES   = [("sparam", "s21_db", "S21 (dB)"), ("sparam", "s22_max_db", "S22 (dB)"),
             ("sparam", "k_min", "K"), ("noise", "nf_db", "NF (dB)")]
TERMINALS = {"nfet": "dgsb", "pfet": "dgsb"}
MODELS    = {"mim": ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"),
             "res": ("sky130_fd_pr__res_high_po",),
             "nfet": ("sky130_fd_pr__nfet_01v8",),
             "pfet": ("sky130_fd_pr__pfet_01v8",)}


class RouteError(Exception):
    pass


# ------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------

def core_text(text, where):
    match = re.search(rf"^\.subckt {CORE} .*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not match:
        raise RouteError(f"{where}: no subcircuit {CORE}")
    return match


def cards(body):
    """Lines of a subcircuit body with continuations joined."""
    joined = []
    for line in body.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def device(card):
    """(kind, nodes, parameters) of a kit device card, or None."""
    words = card.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    for kind, models in MODELS.items():
        found = [index for index, word in enumerate(words) if word.lower().startswith(models)]
        if found:
            parameters = dict(word.lower().split("=", 1) for word in words[found[0] + 1:] if "=" in word)
            return kind, words[1:found[0]], parameters
    return None


def selected(selector, kind, nodes, parameters, net):
    """Indices of the nodes that the selector moves off the net."""
    words = selector.split()
    if words[0] != kind:
        return []
    if kind in ("mim", "res"):
        targets = words[1].split("=", 1)[1].split("|")
        ends = nodes[:2]
        return [index for index in range(2) if ends[index] == net and ends[1 - index] in targets]
    terminal, length = words[1], float(words[2].split("=", 1)[1])
    index = TERMINALS[kind].index(terminal)
    if abs(float(parameters.get("l", "nan")) - length) > 1e-6 or nodes[index] != net:
        return []
    return [index]


def split(netlist, name, net, selectors, r_ohm, l_ph):
    """The netlist with the route typed in, and the count of terminals each selector moved."""
    for selector in selectors:
        if not re.fullmatch(r"(mim|res) to=\S+|[np]fet [dgsb] l=\d*\.?\d+", selector):
            raise RouteError(f"route {name}: selector '{selector}' is not understood")
    match = core_text(netlist, "netlist")
    lines = cards(match.group(0))
    ports = lines[0].split()[2:]
    node = f"{net}_{name}"
    middle = f"{node}_rl"
    if any(node in line.split() or middle in line.split() for line in lines):
        raise RouteError(f"route {name}: node {node} already exists")
    counts = dict.fromkeys(selectors, 0)
    edited = []
    for line in lines:
        found = device(line)
        if found:
            kind, nodes, parameters = found
            moved = set()
            for selector in selectors:
                picked = selected(selector, kind, nodes, parameters, net)
                counts[selector] += len(picked)
                moved.update(picked)
            if moved:
                words = line.split()
                for index in moved:
                    words[1 + index] = node
                line = " ".join(words)
        edited.append(line)
    missing = [selector for selector, count in counts.items() if count == 0]
    if missing:
        raise RouteError(f"route {name}: '{missing[0]}' picks no terminal on {net}")
    if net not in ports and not any(net in line.split()[1:] for line in edited[1:]):
        raise RouteError(f"route {name}: net {net} is left with nothing on it")
    ends = edited.pop()
    edited += [f"* route {name}, typed in",
               f"rroute_{name} {net} {middle} {r_ohm}",
               f"lroute_{name} {middle} {node} {l_ph}p",
               ends]
    text = "\n".join(edited) + "\n"
    return netlist[:match.start()] + text + netlist[match.end():], counts


# ------------------------------------------------------------------
# One corner, under signoff sim
# ------------------------------------------------------------------

def shorted(lines, elements):
    """Deck lines with each named two-terminal element replaced by a short."""
    found = set()
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() in elements:
            found.add(words[0].lower())
            kind = words[0][0].lower()
            value = "1e-6" if kind == "r" else "1e-18"
            line = " ".join(words[:3] + [value])
        result.append(line)
    missing = sorted(set(elements) - found)
    if missing:
        raise RouteError(f"no element {missing[0]} in the analog level")
    return result


def write_deck(folder, bench, cells, elements=()):
    lines = inline(bench)
    if elements:
        lines = shorted(lines, elements)
    return bench_deck(bench.stem, bench, folder=folder, netlist=cells.name, lines=lines)


def ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                        r"Timestep too small|Unable to open|no such command|Undefined parameter", line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{folder.name}/{deck.stem}: "
                         f"{bad[0].strip() if bad else f'ngspice exited {result.returncode}'}")


def run_corner(netlist_path):
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulated = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    given = netlist_path.read_text()
    if core_text(given, netlist_path).group(0) != core_text(simulated, "SIGNOFF_NETLIST").group(0):
        raise RouteError(f"{netlist_path} is not the core that signoff extracted here "
                         "(run signoff extract signoff/domira_core.toml domira_core)")

    # the other cells come from signoff's netlist, the core from the given file
    match = core_text(simulated, "SIGNOFF_NETLIST")
    base = simulated[:match.start()] + core_text(given, netlist_path).group(0) + simulated[match.end():]
    variants = [(UNCHANGED, base, {}, ())]
    for name, net, selectors, r_ohm, l_ph in ROUTES:
        text, counts = split(base, name, net, selectors, r_ohm, l_ph)
        variants.append((name, text, counts, ()))
    for name, elements, r_ohm, l_ph in LEVEL_ROUTES:
        variants.append((f"no_{name}", base, {}, tuple(element.lower() for element in elements)))

    for label, text, counts, elements in variants:
        work = folder / label
        work.mkdir(exist_ok=True)
        (work / ".spiceinit").write_text((Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text()
                                         if "SPICE_USERINIT_DIR" in os.environ else
                                         "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        cells = work / "cells.spice"
        cells.write_text(text)
        for bench in ("sparam", "noise"):
            ngspice(work, write_deck(work, ROOT / "benches" / f"{bench}.sp", cells, elements))
        values = dict(sparam.measure(work / "sparam.s2p")) | dict(noise.measure(work / "noise.dat"))
        if counts:
            print(f"{label}_moved_terminals = {sum(counts.values())}")
        for _, figure, _ in FIGURES:
            print(f"{label}_{figure} = {values[figure]:.6g}")


# ------------------------------------------------------------------
# Both corners and the table
# ------------------------------------------------------------------

def signoff_sim(benches, out):
    command = ["signoff", "sim", "-j", "3", "--out", str(out), CONFIG, *benches,
               "--corner", ",".join(CORNERS)]
    log = OUT / f"{out.name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    return status, log


def read_values(out):
    path = out / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"route_runs: {path.relative_to(ROOT)} is missing")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def printed(folder, names):
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text().splitlines():
                match = re.match(r"^(\w+) = (\S+)$", line)
                if match and match.group(1) in names:
                    values[match.group(1)] = float(match.group(2))
    return values


def table():
    OUT.mkdir(parents=True, exist_ok=True)
    status, log = signoff_sim(["sparam", "noise", "routes"], OUT / "runs")
    if status != 0:
        print(f"route_runs: signoff sim exited with {status}, see {log.relative_to(ROOT)}")
        for line in log.read_text().splitlines():
            if "exited with" in line or "failed" in line:
                print(line)

    labels = ([UNCHANGED] + [route[0] for route in ROUTES]
              + [f"no_{route[0]}" for route in LEVEL_ROUTES])
    faults = []
    rows = []
    moved = {}
    for corner in CORNERS:
        signed = {}
        for bench, figure, _ in FIGURES:
            signed.update(printed(OUT / "runs" / "spec" / bench / corner, {figure}))
        routes = printed(OUT / "runs" / "spec" / "routes" / corner,
                         {f"{label}_{figure}" for label in labels for _, figure, _ in FIGURES}
                         | {f"{label}_moved_terminals" for label in labels})
        moved.update({label: routes.get(f"{label}_moved_terminals") for label in labels})
        for label in labels:
            row = [corner, label]
            for bench, figure, _ in FIGURES:
                value = routes.get(f"{label}_{figure}")
                if value is None:
                    faults.append(f"{corner}: {label} gave no {figure}")
                row.append(value)
            rows.append(row)
        for bench, figure, _ in FIGURES:
            copy, own = routes.get(f"{UNCHANGED}_{figure}"), signed.get(figure)
            if own is None:
                faults.append(f"{corner}: bench {bench} printed no {figure}")
            elif copy != own:
                faults.append(f"{corner}: the unchanged copy gives {figure} {copy}, bench {bench} {own}")

    print()
    print("Routes typed into the extracted core (sparam and noise benches)")
    print(f"{'Corner':8s} {'Route':12s} {'R (ohm)':>8s} {'L (pH)':>7s} "
          + " ".join(f"{heading:>9s}" for _, _, heading in FIGURES))
    values = {route[0]: route[3:] for route in ROUTES}
    values |= {f"no_{route[0]}": (-route[2], -route[3]) for route in LEVEL_ROUTES}
    for corner, label, *figures in rows:
        r_ohm, l_ph = values.get(label, (0, 0))
        cells = [f"{value:9.3f}" if value is not None else f"{'none':>9s}" for value in figures]
        print(f"{corner:8s} {label:12s} {r_ohm:8.2f} {l_ph:7.1f} " + " ".join(cells))
    print()
    for label, net, selectors, r_ohm, l_ph in ROUTES:
        count = moved.get(label)
        count = "no" if count is None else f"{count:.0f}"
        print(f"{label}: {net} split, {count} terminals moved by {', '.join(selectors)}")
    for name, elements, r_ohm, l_ph in LEVEL_ROUTES:
        print(f"no_{name}: {', '.join(elements)} shorted in the analog level, "
              "which the other runs simulate")
    if faults:
        print()
        for fault in faults:
            print(f"route_runs: {fault}")
        sys.exit(1)
    print(f"The unchanged copy gives exactly the figures of the sparam and noise benches at "
          f"{' and '.join(CORNERS)}.")


def main():
    parser = argparse.ArgumentParser(description="Routes typed into the extracted core.")
    parser.add_argument("netlist", nargs="?", type=Path, default=EXTRACTED,
                        help="extracted core (default build/extracted/domira_core.spice)")
    arguments = parser.parse_args()
    try:
        if "SIGNOFF_DIR" in os.environ:
            run_corner(arguments.netlist)
        else:
            if not arguments.netlist.is_file():
                sys.exit(f"route_runs: {arguments.netlist} is missing (signoff extract)")
            table()
    except (RouteError, BenchError, MeasurementError) as error:
        sys.exit(f"route_runs: {error}")


if __name__ == "__main__":
    main()
