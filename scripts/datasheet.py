#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet.py : datasheet runs, tables and plots
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from domira_meas import MeasurementError, compression, noise_budget, stress
from domira_meas.noise import noise_factor
from domira_meas.readers import read_wrdata
from domira_meas.sparam import edwards_sinsky_mu

ROOT    = Path(__file__).resolve().parent.parent
OUT     = ROOT / "build" / "datasheet"
DECKS   = OUT / "decks"
RUNS    = OUT / "runs"
LOGS    = OUT / "logs"
CONFIG  = "build/datasheet/datasheet.toml"
SIGNOFF = "signoff/domira.toml"
TABLES  = ROOT / "doc" / "datasheet_tables.rst"
PLOTS   = ROOT / "doc" / "plots"

CORNERS      = ["tt", "ss_hot", "ss_cold", "ff_hot"]
NETLISTS     = ["schematic", "extracted"]
WORKERS      = 4
BUDGET_AT    = ["tt", "ss_hot"]
WAKEUP_PLOTS = ["tt", "ss_cold"]
VDS_RATING_V = 1.95
COIL_TC      = 3e-3
LIBERTY      = "sky130_fd_sc_hd__ff_100C_1v95"
LIBERTY_VDD  = 1.95

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:cyan", "ff_hot": "tab:orange"}
FIGURE  = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# bench, figure, parameter, unit, format, limit
ELECTRICAL = [
    ("sparam",      "s21_db",        "Forward gain S21 at 2.44 GHz",               "dB",  "{:.2f}", "at least 9"),
    ("sparam",      "s11_max_db",    "Input reflection S11, worst in band",         "dB",  "{:.1f}", "at most -7"),
    ("sparam",      "s22_max_db",    "Output reflection S22, worst in band",        "dB",  "{:.1f}", "at most -10 (goal)"),
    ("sparam",      "k_min",         "Stability factor K, least",                   "",    "{:.1f}", "above 1 (stretch)"),
    ("sparam",      "mu_min",        "Stability factor mu, least",                  "",    "{:.4f}", "above 1 (printed)"),
    ("noise",       "nf_db",         "Noise figure at 2.44 GHz",                    "dB",  "{:.2f}", "at most 5, 3.5 at tt (stretch)"),
    ("compression", "gain_small_db", "Transducer gain, small signal",               "dB",  "{:.2f}", "printed"),
    ("compression", "p1db_in_dbm",   "Input 1 dB compression point",                "dBm", "{:.1f}", "at least -22"),
    ("compression", "vds_m2_peak_v", "M2 peak drain-source voltage at P1dB",        "V",   "{:.2f}", "printed"),
    ("compression", "i_drain_mean",  "M1 mean drain current at P1dB",               "mA",  "{:.2f}", "printed"),
]

# figure, share of the supply current
POWERDOWN = [
    ("idd_ua",        "Whole macro"),
    ("analog_ua",     "Bias and core"),
    ("clock_pin_ua",  "CLK pin buffer"),
    ("clock_gate_ua", "Clock gate"),
    ("logic_ua",      "Registers, other logic and pin buffers"),
]

# figure, parameter, unit, format, limit
WAKEUP = [
    ("ready_ns",           "READY after EN, cold wake-up",             "ns", "{:.0f}", "printed"),
    ("settle_cold_us",     "Settling to 2 %, cold wake-up",            "us", "{:.2f}", "at most 1"),
    ("settle_reenable_us", "Settling to 2 %, re-enable",               "us", "{:.2f}", "at most 1"),
    ("vb_minus_x_mv",      "VB - X when READY rises",                  "mV", "{:.2f}", "printed"),
    ("final_ma",           "Supply current, settled",                  "mA", "{:.2f}", "printed"),
    ("supply_power_mw",    "Supply power, settled",                    "mW", "{:.2f}", "at most 15 at tt"),
    ("peak_edge1_ma",      "Peak supply current, cold wake-up",        "mA", "{:.1f}", "printed"),
    ("peak_edge5_ma",      "Peak supply current, re-enable",           "mA", "{:.1f}", "printed"),
]

BENCHES = """\
# ------------------------------------------------------------------
# datasheet.toml : datasheet benches, written by scripts/datasheet.py
# ------------------------------------------------------------------

include = "signoff/domira.toml"

[[bench]]
name = "wakeup_trace"
deck = "build/datasheet/decks/wakeup_trace.sp"
post = ".venv/bin/python3 -m domira_meas settle"

[[bench]]
name = "noise_budget"
deck = "build/datasheet/decks/noise_budget.sp"
post = ".venv/bin/python3 -m domira_meas noise"

[[bench]]
name = "noise_r18"
deck = "build/datasheet/decks/noise_r18.sp"
post = ".venv/bin/python3 -m domira_meas noise"

[[bench]]
name       = "powerdown_still"
deck       = "build/datasheet/decks/powerdown_still.sp"
as_printed = ["idd_ua", "analog_ua", "clock_pin_ua", "clock_gate_ua", "logic_ua"]

# the conditions of the kit's Liberty file """ + LIBERTY + """
[[corner]]
name    = "ff_100c"
process = "ff"
vdd     = """ + f"{LIBERTY_VDD}" + """
temp    = 100
res     = "low"
cap     = "low"
"""


# ------------------------------------------------------------------
# Bench copies
# ------------------------------------------------------------------

def patched(text, old, new, where):
    if text.count(old) != 1:
        sys.exit(f"datasheet: '{old}' is not found exactly once in {where}")
    return text.replace(old, new)


def write_decks():
    """Copies of the sign-off benches with extra probes, so the benches themselves stay as signed off."""
    DECKS.mkdir(parents=True, exist_ok=True)

    # BYPASS is not among the sign-off bench's saved nodes, and settle.dat must keep
    # exactly two vectors for its post script, so the trace goes to a file of its own.
    wakeup = (ROOT / "benches" / "wakeup.sp").read_text()
    saved = "save v(en) v(ready) i(vsupply) v(xdut.xanalog.xcore.vb) v(xdut.xanalog.x)\n"
    wakeup = patched(wakeup, saved, saved[:-1] + " v(xdut.bypass)\n", "benches/wakeup.sp")
    wakeup = patched(wakeup, "wrdata settle.dat v(en) isupply\n",
                     "wrdata settle.dat v(en) isupply\n"
                     "wrdata wakeup_trace.dat v(en) v(xdut.bypass) v(ready) isupply\n",
                     "benches/wakeup.sp")
    (DECKS / "wakeup_trace.sp").write_text(wakeup)

    # per-device noise needs a summary point, and 2.44 GHz must be one of the points
    noise = (ROOT / "benches" / "noise.sp").read_text()
    budget = patched(noise, "noise v(rf_out) vsrc lin 21 2.34e9 2.54e9\n",
                     "noise v(rf_out) vsrc lin 3 2.43e9 2.45e9 1\n", "benches/noise.sp")
    budget = patched(budget, "wrdata noise.dat inoise_spectrum\n",
                     "wrdata noise.dat inoise_spectrum\nwrdata noise_budget.dat all\n",
                     "benches/noise.sp")
    (DECKS / "noise_budget.sp").write_text(budget)

    # Every lumped coil's loss gets a temperature coefficient referred to 27 C (ngspice's
    # default tnom), on a copy of the analog level, never on the product's own file.
    analog = (ROOT / "spice" / "domira_analog.spice").read_text()
    analog = patched(analog, "R1 M B {rloss}\n", f"R1 M B {{rloss}} tc1={COIL_TC:g}\n",
                     "spice/domira_analog.spice")
    (DECKS / "domira_analog_r18.spice").write_text(analog)
    r18 = patched(noise, ".include $ROOT/spice/domira_analog.spice\n",
                  ".include $ROOT/build/datasheet/decks/domira_analog_r18.spice\n",
                  "benches/noise.sp")
    (DECKS / "noise_r18.sp").write_text(r18)

    # CLK held low, so that every kit cell draws leakage alone
    powerdown = (ROOT / "benches" / "powerdown.sp").read_text()
    still = patched(powerdown, "vclock clock_source 0 pulse(0 {vdd} {clock_period/4} {edge} {edge} "
                    "{clock_period/2 - edge} {clock_period})\n", "vclock clock_source 0 0\n",
                    "benches/powerdown.sp")
    (DECKS / "powerdown_still.sp").write_text(still)

    (ROOT / CONFIG).write_text(BENCHES)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def jobs():
    """(name, config, benches, corner, options), longest first so that two workers finish together."""
    listed = [(f"wakeup_{corner}", CONFIG, ["wakeup_trace"], corner, []) for corner in CORNERS]
    listed += [(f"extracted_{corner}", SIGNOFF, ["sparam", "noise", "compression"], corner, [])
               for corner in CORNERS]
    listed += [(f"schematic_{corner}", SIGNOFF, ["sparam", "noise", "compression"], corner,
                ["--schematic"]) for corner in CORNERS]
    listed += [(f"budget_{corner}", CONFIG, ["noise_budget"], corner, []) for corner in BUDGET_AT]
    listed += [("r18_ss_hot", CONFIG, ["noise_r18"], "ss_hot", [])]
    listed += [(f"powerdown_{netlist}", SIGNOFF, ["powerdown"], "ff_hot",
                ["--schematic"] if netlist == "schematic" else []) for netlist in NETLISTS]
    listed += [("leakage_ff_100c", CONFIG, ["powerdown_still"], "ff_100c", [])]
    return listed


def run_job(job):
    name, config, benches, corner, options = job
    command = ["signoff", "sim", "-j", "1", "--out", str(RUNS / name), config, *benches,
               "--corner", corner, *options]
    log = LOGS / f"{name}.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    print(f"datasheet: {name} ({' '.join(benches)} at {corner}) {wall:.0f} s wall, "
          f"{cpu:.0f} s CPU, exit {process.returncode}", flush=True)
    return name, wall, cpu, process.returncode


def run_all():
    RUNS.mkdir(parents=True, exist_ok=True)
    LOGS.mkdir(parents=True, exist_ok=True)
    (OUT / "revision.txt").write_text(commit() + "\n")
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        timings = list(pool.map(run_job, jobs()))
    total = time.monotonic() - start
    lines = [f"{name} {wall:.1f} {cpu:.1f} {status}" for name, wall, cpu, status in timings]
    (OUT / "timings.txt").write_text("\n".join(lines + [f"total {total:.1f}"]) + "\n")
    print(f"datasheet: {len(timings)} runs, {total:.0f} s wall, "
          f"{sum(cpu for _, _, cpu, _ in timings):.0f} s CPU", flush=True)


# ------------------------------------------------------------------
# Results of the runs
# ------------------------------------------------------------------

def run_folder(job, bench, corner):
    folder = RUNS / job / "spec" / bench / corner
    if not (folder / "run.log").is_file():
        return None
    return folder


def figures(folder):
    values = {}
    if folder is None:
        return values
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return values


def collect():
    results = {}
    for netlist in NETLISTS:
        for corner in CORNERS:
            for bench in ("sparam", "noise", "compression"):
                folder = run_folder(f"{netlist}_{corner}", bench, corner)
                results[netlist, bench, corner] = (folder, figures(folder))
    for corner in CORNERS:
        folder = run_folder(f"wakeup_{corner}", "wakeup_trace", corner)
        results["extracted", "wakeup", corner] = (folder, figures(folder))
    for corner in BUDGET_AT:
        folder = run_folder(f"budget_{corner}", "noise_budget", corner)
        results["extracted", "budget", corner] = (folder, figures(folder))
    folder = run_folder("r18_ss_hot", "noise_r18", "ss_hot")
    results["extracted", "r18", "ss_hot"] = (folder, figures(folder))
    for netlist in NETLISTS:
        folder = run_folder(f"powerdown_{netlist}", "powerdown", "ff_hot")
        results[netlist, "powerdown", "ff_hot"] = (folder, figures(folder))
    folder = run_folder("leakage_ff_100c", "powerdown_still", "ff_100c")
    results["extracted", "leakage", "ff_100c"] = (folder, figures(folder))
    return results


def value(results, misses, key, figure, form):
    folder, values = results[key]
    if figure not in values:
        netlist, bench, corner = key
        misses.append(f"{bench} at {corner} ({netlist}) gave no {figure}")
        return "failed"
    number = values[figure]

    # the compression post prints currents in amperes
    if figure == "i_drain_mean":
        number *= 1e3
    return form.format(number)


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

def rst_table(caption, headings, lines):
    """Grid table. A cell given as None continues the cell above it."""
    widths = [max(len(line[index] or "") for line in [headings] + lines)
              for index in range(len(headings))]

    def rule(below, mark):
        spans = [" " * (width + 2) if below is not None and below[index] is None
                 else mark * (width + 2) for index, width in enumerate(widths)]
        text = "+" if spans[0][0] != " " else "|"
        for index, span in enumerate(spans):
            after = spans[index + 1] if index + 1 < len(spans) else " "
            text += span + ("|" if span[0] == " " and after[0] == " " else "+")
        if spans[-1][0] == " ":
            text = text[:-1] + "|"
        return "   " + text

    def row(cells):
        return "   |" + "|".join(f" {(cell or '').ljust(width)} "
                                 for cell, width in zip(cells, widths)) + "|"

    text = [f".. table:: {caption}", "", rule(None, "-"), row(headings), rule(None, "=")]
    for index, line in enumerate(lines):
        text.append(row(line))
        below = lines[index + 1] if index + 1 < len(lines) else None
        text.append(rule(below, "-"))
    return text + [""]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    changed = [line for line in changed.splitlines() if not line.endswith("datasheet_tables.rst")]
    return head + (" with uncommitted changes" if changed else "")


def electrical_table(results, misses):
    lines = []
    for bench, figure, parameter, unit, form, limit in ELECTRICAL:
        for number, corner in enumerate(CORNERS):
            cells = [value(results, misses, (netlist, bench, corner), figure, form)
                     for netlist in NETLISTS]
            label = f"{parameter} ({unit})" if unit else parameter
            lines.append([label if number == 0 else None, corner, *cells,
                          limit if number == 0 else None])
    return rst_table("Electrical characteristics, schematic and extracted core and bias",
                     ["Parameter", "Corner", "Schematic", "Extracted", "Limit"], lines)


def wakeup_table(results, misses):
    lines = []
    for figure, parameter, unit, form, limit in WAKEUP:
        cells = [value(results, misses, ("extracted", "wakeup", corner), figure, form)
                 for corner in CORNERS]
        lines.append([f"{parameter} ({unit})", *cells, limit])
    return rst_table("Wake-up and re-enable, core and bias extracted",
                     ["Parameter", *CORNERS, "Limit"], lines)


def budget_table(results, misses):
    budgets = {}
    for corner in BUDGET_AT:
        folder, values = results["extracted", "budget", corner]
        try:
            if folder is None:
                raise MeasurementError(f"no run of noise_budget at {corner}")
            budgets[corner] = noise_budget.budget(folder / "noise_budget.dat",
                                                  folder / "cells.spice")
        except MeasurementError as error:
            misses.append(f"noise budget at {corner}: {error}")
    groups = []
    for _, shares in budgets.values():
        groups += [group for group in sorted(shares, key=lambda group: -shares[group])
                   if group not in groups]
    lines = []
    for group in groups:
        cells = []
        for corner in BUDGET_AT:
            if corner in budgets:
                factor, shares = budgets[corner]
                share = shares.get(group, 0.0)
                cells += [f"{share:.4f}", f"{100 * share / (factor - 1):.1f}"]
            else:
                cells += ["failed", "failed"]
        lines.append([group, *cells])
    total, figure = ["Noise factor F"], ["Noise figure (dB)"]
    for corner in BUDGET_AT:
        if corner in budgets:
            factor = budgets[corner][0]
            total += [f"{factor:.4f}", ""]
            figure += [f"{10 * math.log10(factor):.2f}", ""]
        else:
            total += ["failed", ""]
            figure += ["failed", ""]
    lines += [total, figure]
    headings = ["Contributor"]
    for corner in BUDGET_AT:
        headings += [f"Added to F, {corner}", f"Share, {corner} (%)"]
    return rst_table("Noise factor by contributor at 2.44 GHz, core and bias extracted", headings, lines)


def r18_table(results, misses):
    plain = value(results, misses, ("extracted", "noise", "ss_hot"), "nf_db", "{:.2f}")
    warm = value(results, misses, ("extracted", "r18", "ss_hot"), "nf_db", "{:.2f}")
    lines = [["Q = 10 at every temperature (noise bench)", plain],
             [f"Coil loss with {COIL_TC * 100:g} %/K from 27 C (R18 run)", warm]]
    return rst_table("Noise figure at 2.44 GHz, ss_hot, core and bias extracted",
                     ["Inductor model", "NF (dB)"], lines)


def rating_table(results, misses):
    lines, ratings = [], []
    for netlist in NETLISTS:
        folder, values = results[netlist, "compression", "ff_hot"]
        try:
            if folder is None:
                raise MeasurementError("no compression run at ff_hot")
            power = stress.measure(folder / "compression.cfg", folder / "compression.dat",
                                   VDS_RATING_V)
            ratings.append(power)
            cell = f"{power:.1f}"
        except MeasurementError as error:
            misses.append(f"RF input rating ({netlist}): {error}")
            cell = "failed"
        p1db = value(results, misses, (netlist, "compression", "ff_hot"), "p1db_in_dbm", "{:.1f}")
        lines.append([netlist, cell, p1db])
    rated = f"{math.floor(min(ratings)):.0f}" if len(ratings) == len(NETLISTS) else "failed"
    lines.append(["rated (lower, rounded down)", rated, ""])
    return rst_table(f"Input power for {VDS_RATING_V} V peak on M2, ff_hot",
                     ["Netlist", "Input power (dBm)", "Input P1dB (dBm)"], lines)


def powerdown_table(results, misses):
    lines = []
    for figure, share in POWERDOWN:
        lines.append([share, *(value(results, misses, (netlist, "powerdown", "ff_hot"), figure,
                                     "{:.3f}") for netlist in NETLISTS)])
    # The logic's kit cells come from the kit's schematic cell netlists in both
    # columns, without layout or wiring capacitance, so the caption says so.
    return rst_table("Supply current with EN low and CLK at 32 MHz, ff_hot, logic from the "
                     "kit's schematic cell netlists (uA)",
                     ["Share", "Schematic", "Core and bias extracted"], lines)


def liberty_leakage(path, counts):
    """Sum of cell_leakage_power over the instances, in nW."""
    text = path.read_text()
    starts = [(match.group(1), match.start())
              for match in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.M)]
    blocks = {name: text[start:(starts[index + 1][1] if index + 1 < len(starts) else len(text))]
              for index, (name, start) in enumerate(starts)}
    total = 0.0
    for cell, count in counts.items():
        match = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", blocks.get(cell, ""))
        if match is None:
            raise MeasurementError(f"{path.name} gives no cell_leakage_power for {cell}")
        total += count * float(match.group(1))
    return total


def kit_cells():
    """Kit cells of the whole macro: the pin buffers and the flow's netlist."""
    counts = {}
    for path in (ROOT / "spice" / "domira.spice",
                 ROOT / "build" / "netlist" / "domira_sequencer_gates.spice"):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX" and words[-1].startswith("sky130_fd_sc_hd__"):
                counts[words[-1]] = counts.get(words[-1], 0) + 1
    if not counts:
        raise MeasurementError("no kit cell found in the macro's netlists")
    return counts


def leakage_table(results, misses):
    """The logic's leakage from SPICE with CLK held low, against the kit's Liberty."""
    names = ("clock_pin_ua", "clock_gate_ua", "logic_ua")
    _, values = results["extracted", "leakage", "ff_100c"]
    lost = [name for name in names if name not in values]
    try:
        path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
            "sky130_fd_sc_hd" / "lib" / f"{LIBERTY}.lib"
        counts = kit_cells()
        liberty_ua = liberty_leakage(path, counts) / LIBERTY_VDD / 1e3
    except (MeasurementError, OSError) as error:
        misses.append(f"Liberty leakage: {error}")
        return ["The Liberty leakage could not be summed.", ""]
    if lost:
        misses.append(f"powerdown_still at ff_100c gave no {', '.join(lost)}")
        return ["The SPICE leakage run gave no figure.", ""]
    spice_ua = sum(values[name] for name in names)
    lines = [[f"SPICE, kit cells with CLK held low (powerdown_still run)", f"{spice_ua:.3f}"],
             [f"Liberty {LIBERTY}, cell_leakage_power of {sum(counts.values())} cells "
              f"over {LIBERTY_VDD} V", f"{liberty_ua:.3f}"],
             ["Liberty over SPICE", f"{liberty_ua / spice_ua:.1f}"]]
    return rst_table(f"Leakage of the macro's kit cells at ff, 100 C, {LIBERTY_VDD} V (uA)",
                     ["Source", "Current"], lines)


def stability_table(results, misses):
    lines = []
    for corner in CORNERS:
        folder, _ = results["extracted", "sparam", corner]
        if folder is None or not (folder / "sparam.s2p").is_file():
            misses.append(f"sparam at {corner} (extracted) left no Touchstone file")
            lines.append([corner, "failed", "", "failed", ""])
            continue
        network = read_network(folder / "sparam.s2p")
        k = network.stability
        mu = edwards_sinsky_mu(network.s)
        lines.append([corner, f"{k.min():.1f}", f"{network.f[np.argmin(k)] / 1e9:.2f}",
                      f"{mu.min():.4f}", f"{network.f[np.argmin(mu)] / 1e9:.2f}"])
    return rst_table("Least stability factors over 0.1 to 10 GHz, core and bias extracted",
                     ["Corner", "K", "at (GHz)", "mu", "at (GHz)"], lines)


def timing_table():
    path = OUT / "timings.txt"
    lines = []
    if path.is_file():
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields[0] == "total":
                lines.append([f"all runs, {WORKERS} at a time", f"{float(fields[1]):.0f}", "", ""])
            else:
                lines.append([fields[0], f"{float(fields[1]):.0f}", f"{float(fields[2]):.0f}",
                              fields[3]])
    if not lines:
        return ["No run times were recorded.", ""]
    return rst_table("Run times of make datasheet", ["Run", "Wall (s)", "CPU (s)", "Exit"], lines)


def section(name, lines):
    return [f".. begin {name}", "", *lines, f".. end {name}", ""]


def write_tables(results):
    misses = []
    revision = (OUT / "revision.txt").read_text().strip()
    text = [
        "..",
        "   Generated by scripts/datasheet.py (make datasheet). Do not edit.",
        "",
        "Datasheet tables",
        "================",
        "",
        f"These tables are written by scripts/datasheet.py from its signoff sim runs at commit "
        f"{revision}, one bench and corner to a run, under build/datasheet/runs. Schematic "
        "figures come from runs with --schematic, and extracted figures from runs with "
        "domira_core and domira_bias extracted from their layouts by Magic (capacitance only).",
        "",
    ]
    text += section("electrical", electrical_table(results, misses))
    text += section("wakeup", wakeup_table(results, misses))
    text += section("budget", budget_table(results, misses))
    text += section("r18", r18_table(results, misses))
    text += section("rating", rating_table(results, misses))
    text += section("stability", stability_table(results, misses))
    text += section("powerdown", powerdown_table(results, misses))
    text += section("leakage", leakage_table(results, misses))
    text += section("timing", timing_table())
    if misses:
        text += ["Runs that gave no figure:", ""] + [f"- {miss}" for miss in misses] + [""]
    TABLES.write_text("\n".join(text))
    return misses


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def read_network(path):
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        return skrf.Network(str(path))


def netlist_words(netlist):
    return "core and bias extracted" if netlist == "extracted" else "schematic"


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=80)
    plt.close(figure)


def plot_sparam(results, netlist, misses):
    figure, axes = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    for corner in CORNERS:
        folder, _ = results[netlist, "sparam", corner]
        if folder is None or not (folder / "sparam.s2p").is_file():
            misses.append(f"no S-parameter plot line at {corner} ({netlist})")
            continue
        network = read_network(folder / "sparam.s2p")
        frequency = network.f / 1e9
        for axis, (i, j) in zip(axes, ((1, 0), (0, 0), (1, 1))):
            magnitude = 20 * np.log10(np.maximum(abs(network.s[:, i, j]), 1e-15))
            axis.plot(frequency, magnitude, color=COLOURS[corner], label=corner)
    for axis, label, limits in zip(axes, ("S21 (dB)", "S11 (dB)", "S22 (dB)"),
                                   ((-10, 20), (-40, 0), (-30, 0))):
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.set_ylabel(label)
        axis.set_ylim(*limits)
        axis.grid(True)
    axes[0].set_xlim(1, 4)
    axes[0].legend(fontsize=8, ncol=4)
    axes[-1].set_xlabel("Frequency (GHz)")
    axes[0].set_title(f"S-parameters, make datasheet sparam runs, {netlist_words(netlist)}")
    save(figure, f"datasheet_sparam_{netlist}.png")


def plot_noise(results, netlist, misses):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        folder, _ = results[netlist, "noise", corner]
        if folder is None or not (folder / "noise.dat").is_file():
            misses.append(f"no noise plot line at {corner} ({netlist})")
            continue
        _, data = read_wrdata(folder / "noise.dat", "frequency")
        axis.plot(data[:, 0] / 1e9, 10 * np.log10(noise_factor(data[:, 1])),
                  color=COLOURS[corner], label=corner)
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.grid(True)
    axis.legend(fontsize=8, ncol=4)
    axis.set_title(f"Noise figure, make datasheet noise runs, {netlist_words(netlist)}",
                   fontsize=10)
    save(figure, f"datasheet_noise_{netlist}.png")


def plot_compression(results, netlist, misses):
    figure, axes = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in CORNERS:
        folder, _ = results[netlist, "compression", corner]
        if folder is None or not (folder / "compression.dat").is_file():
            misses.append(f"no compression plot line at {corner} ({netlist})")
            continue
        setup = compression.read_setup(folder / "compression.cfg")
        _, data = read_wrdata(folder / "compression.dat", "time")
        amplitude, _, _ = compression.fundamentals(data[:, 0], data[:, 1:], setup,
                                                   folder / "compression.dat")
        p_in = setup["p_start_dbm"] + setup["p_step_db"] * np.arange(setup["steps"])
        p_out = 10 * np.log10(amplitude[:, 0] ** 2 / (2 * setup["r_load_ohm"]) / 1e-3)
        axes[0].plot(p_in, p_out, marker=".", color=COLOURS[corner], label=corner)
        axes[1].plot(p_in, p_out - p_in, marker=".", color=COLOURS[corner], label=corner)
    axes[0].set_ylabel("Output power (dBm)")
    axes[1].set_ylabel("Transducer gain (dB)")
    axes[1].set_xlabel("Available input power (dBm)")
    for axis in axes:
        axis.grid(True)
    axes[0].legend(fontsize=8, ncol=4)
    axes[0].set_title(f"Compression at 2.44 GHz, make datasheet compression runs,\n"
                      f"{netlist_words(netlist)}", fontsize=10)
    save(figure, f"datasheet_compression_{netlist}.png")


def plot_wakeup(results, corner, misses):
    folder, _ = results["extracted", "wakeup", corner]
    if folder is None or not (folder / "wakeup_trace.dat").is_file():
        misses.append(f"no wake-up plot at {corner}")
        return
    names, data = read_wrdata(folder / "wakeup_trace.dat", "time")
    if len(names) != 4:
        misses.append(f"wakeup_trace.dat at {corner} holds {len(names)} vectors, expected 4")
        return
    microseconds = data[:, 0] * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(6, 6), sharex=True,
                                gridspec_kw={"height_ratios": [1, 1, 1, 2]})
    for axis, column, label in zip(axes, (1, 2, 3), ("EN (V)", "BYPASS (V)", "READY (V)")):
        axis.plot(microseconds, data[:, column], color="tab:blue")
        axis.set_ylabel(label, fontsize=8)
        axis.set_ylim(-0.2, 2.1)
    axes[3].plot(microseconds, data[:, 4] * 1e3, color="tab:red", linewidth=0.6)
    axes[3].set_ylabel("Supply current (mA)", fontsize=8)
    axes[3].set_xlabel("Time (us)")
    for axis in axes:
        axis.grid(True)
    axes[0].set_title(f"Wake-up and re-enable, make datasheet wakeup run, {corner},\n"
                      "core and bias extracted", fontsize=10)
    save(figure, f"datasheet_wakeup_{corner}.png")


def draw_plots(results):
    misses = []
    PLOTS.mkdir(parents=True, exist_ok=True)
    for netlist in NETLISTS:
        plot_sparam(results, netlist, misses)
        plot_noise(results, netlist, misses)
        plot_compression(results, netlist, misses)
    for corner in WAKEUP_PLOTS:
        plot_wakeup(results, corner, misses)
    return misses


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    rerun = "--no-run" not in sys.argv
    if rerun:
        write_decks()
        run_all()
    results = collect()
    misses = write_tables(results) if rerun or "--tables" in sys.argv else []
    try:
        misses += draw_plots(results)
    except MeasurementError as error:
        misses.append(f"plots: {error}")
    for miss in misses:
        print(f"datasheet: {miss}")
    if misses:
        sys.exit(f"datasheet: {len(misses)} figures or plots are missing")
    print(f"datasheet: tables in {TABLES.relative_to(ROOT)}, plots in {PLOTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
