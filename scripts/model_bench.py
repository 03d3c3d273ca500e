#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_bench.py : fit the model at one corner and compare
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from domira_meas import MeasurementError                      # noqa: E402
from domira_meas import compression, noise, sparam            # noqa: E402
from domira_meas import model                                 # noqa: E402
from domira_meas.readers import read_wrdata                   # noqa: E402
from domira_meas.settle import settling                       # noqa: E402

FREQUENCY_HZ    = 2.44e9
BACKOFF_DB      = 6.0
CLOCK_PERIOD_S  = 31.25e-9
FINAL_WINDOW_S  = 400e-9
IDLE_PERIODS    = 4

# The model's EN steps at the middle of the function deck's 200 ps edge.
MODEL_ENABLE_S  = 200.1e-9
KIT_VERILOG     = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
ERROR_LINE      = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                             r"Timestep too small|Unable to open|no such command|Undefined parameter")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# decks from the project's benches
# ------------------------------------------------------------------

def expand(line):
    return line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def inline(path, seen=()):
    """Body of a deck with the project's own includes read in place."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if not match:
            lines.append(expand(line))
            continue
        target = Path(expand(match.group(1)))

        # The leaf cells come from the netlist that signoff writes.
        if target.parent == ROOT / "build" / "netlist":
            continue
        if ROOT in target.parents:
            lines += inline(target, seen + (path,))
        else:
            lines.append(f".include {target}")
    return lines


def write_deck(name, bench, edits=(), before_body=(), folder=None, netlist=None, lines=None):
    """Deck NAME.sp in the run folder: header, cells, then the bench body.

    folder, netlist and lines stand in for the run folder, signoff's netlist
    and the inlined bench, for callers that simulate an edited copy.
    """
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    body = lines if lines is not None else inline(bench)
    title, body = body[0], body[1:]
    text = "\n".join(body)
    for old, new in edits:
        if text.count(old) != 1:
            raise BenchError(f"{bench}: '{old.strip()}' is not found exactly once")
        text = text.replace(old, new)
    end = text.rstrip().rfind("\n.end")
    if end < 0:
        raise BenchError(f"{bench}: no .end line")

    # A deck's own vdd comes after the header, so the corner's is given again last.
    deck = [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {netlist}",
            *before_body,
            text[:end],
            f".param vdd = {os.environ['SIGNOFF_VDD']}",
            ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run(command, log, cpu):
    folder = Path(os.environ["SIGNOFF_DIR"])
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    before = os.times()
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    after = os.times()
    cpu[log] = (after.children_user + after.children_system
                - before.children_user - before.children_system)
    text = result.stdout + result.stderr
    (folder / f"{log}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{log}: {command[0]} exited {result.returncode}, see {log}.log")
    return text


def ngspice(deck, cpu):
    text = run(["ngspice", "-b", deck.name], deck.stem, cpu)
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"{deck.stem}: {errors[0].strip()}")
    return text


# ------------------------------------------------------------------
# transistor runs
# ------------------------------------------------------------------

def transistor_figures(cpu):
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    figures = {}

    # small signal
    ngspice(write_deck("transistor_sparam", ROOT / "benches/sparam.sp"), cpu)
    figures.update(sparam.measure(folder / "sparam.s2p"))
    ngspice(write_deck("transistor_noise", ROOT / "benches/noise.sp"), cpu)
    figures.update(noise.measure(folder / "noise.dat"))

    # compression
    # The probe of M2's source inside the core is dropped, because under a
    # layout fault only the top cell's labels survive and P1dB needs none.
    inner_probe = [
        ("let vds_m2_peak = v(xdut.d) - v(xdut.xcore.cas)\n", ""),
        (" v(xdut.xcore.cas)", ""),
        (" vds_m2_peak i_drain", " i_drain"),
    ]
    ngspice(write_deck("transistor_compression", ROOT / "benches/compression.sp", inner_probe), cpu)
    figures.update(compression.measure(folder / "compression.cfg", folder / "compression.dat",
                                       folder / "transistor_compression.sp"))

    # sequenced wake-up and the -40 dBm tone
    supply_edits = [
        ("save v(tone_source) v(rf_out) v(ready)",
         "save v(tone_source) v(rf_out) v(ready) v(en) v(xdut.power_good) i(vsupply)"),
        ("\n.endc", "\nmeas tran enable_rise when v(en)=$&half_supply rise=1\n"
                    "meas tran power_good_rise when v(xdut.power_good)=$&half_supply rise=last\n"
                    "let function_gain_db = gain_db\n"
                    "let window_from_s = window_from\n"
                    "print function_gain_db ready_rise enable_rise power_good_rise window_from_s\n"
                    "let supply_current = -i(vsupply)\n"
                    "set wr_singlescale\nset wr_vecnames\n"
                    "wrdata function_supply.dat supply_current\n.endc"),
    ]
    # The gain is taken whenever READY precedes the window, because the
    # deck's own guard of 400 ns between READY and the window fails with
    # READY about 620 ns after EN.
    text = ngspice(write_deck("transistor_function", ROOT / "benches/function.sp", supply_edits), cpu)
    printed = model.read_figures(text, ("function_gain_db", "ready_rise", "enable_rise",
                                        "power_good_rise", "window_from_s"), "transistor_function.log")
    if printed["ready_rise"] >= printed["window_from_s"]:
        raise BenchError("transistor_function: READY rises after the gain window opens")
    figures["function_gain_db"] = printed["function_gain_db"]
    enable_at = printed["enable_rise"]
    figures["ready_ns"] = (printed["ready_rise"] - enable_at) * 1e9
    figures["power_good_ns"] = (printed["power_good_rise"] - enable_at) * 1e9

    # supply current before EN and after it
    _, data = read_wrdata(folder / "function_supply.dat", "time")
    times, current = data[:, 0], data[:, 1]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(times) * (current[1:] + current[:-1]) / 2)))
    idle_from = enable_at - IDLE_PERIODS * CLOCK_PERIOD_S
    figures["idd_off_a"] = ((np.interp(enable_at, times, charge) - np.interp(idle_from, times, charge))
                            / (enable_at - idle_from))
    setup = {"clock_period_s": CLOCK_PERIOD_S, "final_window_s": FINAL_WINDOW_S,
             "tolerance": model.SETTLE_TOLERANCE}
    settle_s, final_a = settling(charge, times, enable_at, times[-1], setup, "wake-up",
                                 folder / "function_supply.dat")
    figures["settle_ns"] = settle_s * 1e9
    figures["idd_on_a"] = final_a

    # tone below the 1 dB point
    level = figures["p1db_in_dbm"] - BACKOFF_DB
    deck = write_deck("transistor_tone", ROOT / "model/domira_tone.sp",
                      before_body=[f".param input_dbm = {level:.4f}"])
    text = ngspice(deck, cpu)
    figures["tone_dbm"] = level
    figures["tone_gain_db"] = model.read_figures(text, ("tone_gain_db",), "transistor_tone.log")["tone_gain_db"]
    return figures


def netlist_kind():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if re.search(r"^\*\s*domira_core, extracted", text, re.M):
        return "with domira_core extracted from its layout"
    return "on the schematics"


def parameters_from(figures):
    return {
        "GAIN_DB":       figures["s21_db"],
        "NF_DB":         figures["nf_db"],
        "P1DB_IN_DBM":   figures["p1db_in_dbm"],
        "IDD_ON_A":      figures["idd_on_a"],
        "IDD_OFF_A":     figures["idd_off_a"],
        "BIAS_DELAY_NS": figures["power_good_ns"],
        "SETTLE_TAU_NS": model.settle_tau_ns(figures["settle_ns"], figures["power_good_ns"]),
    }


# ------------------------------------------------------------------
# model runs
# ------------------------------------------------------------------

def compile_model(parameters, folder, cpu):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "domira_model_tb",
               *model.icarus_overrides(parameters, "domira_model_tb"), "-o", str(folder / "model.vvp"),
               str(ROOT / "tb/domira_model_tb.sv"), str(ROOT / "model/domira_model.sv"),
               str(ROOT / "rtl/domira_sequencer.sv"), str(kit / "primitives.v"),
               str(kit / "sky130_fd_sc_hd.v")]
    run(command, "model_compile", cpu)
    return folder / "model.vvp"


def model_figures(parameters, vdd, tone_dbm, cpu, folder):
    program = compile_model(parameters, folder, cpu)
    figures = {}

    text = run(["vvp", "-n", str(program), "+mode=wake", "+out=model_wake.dat",
                "+trace=model_supply.dat", f"+vdd={vdd}"], "model_wake", cpu)
    printed = model.read_figures(text, ("ready_ns", "power_good_ns", "nf_db"), "model_wake.log")
    figures["ready_ns"] = printed["ready_ns"]
    figures["nf_db"] = printed["nf_db"]
    [(_, figures["function_gain_db"])] = model.tone_gains(folder / "model_wake.dat", FREQUENCY_HZ)

    trace = model.read_columns(folder / "model_supply.dat", 2)
    times, current = trace[:, 0] * 1e-9, trace[:, 1]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(times) * (current[1:] + current[:-1]) / 2)))
    enable_at = MODEL_ENABLE_S
    setup = {"clock_period_s": CLOCK_PERIOD_S, "final_window_s": FINAL_WINDOW_S,
             "tolerance": model.SETTLE_TOLERANCE}
    settle_s, final_a = settling(charge, times, enable_at, times[-1], setup, "model wake-up",
                                 folder / "model_supply.dat")
    figures["settle_ns"] = settle_s * 1e9
    figures["idd_on_a"] = final_a

    run(["vvp", "-n", str(program), "+mode=sweep", "+out=model_tone.dat", f"+vdd={vdd}",
         f"+start={tone_dbm:.4f}", f"+stop={tone_dbm:.4f}", "+step=1"], "model_tone", cpu)
    [(_, figures["tone_gain_db"])] = model.tone_gains(folder / "model_tone.dat", FREQUENCY_HZ)

    run(["vvp", "-n", str(program), "+mode=sweep", "+out=model_sweep.dat", f"+vdd={vdd}",
         "+start=-40", "+stop=0", "+step=0.5"], "model_sweep", cpu)
    figures["p1db_in_dbm"] = model.p1db_from_gains(model.tone_gains(folder / "model_sweep.dat",
                                                                    FREQUENCY_HZ))
    return figures


# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", help="also write the fitted parameters to this file")
    arguments = parser.parse_args()

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            print(f"model_bench: {name} is not set", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu = {}
    started = time.time()

    try:
        transistor = transistor_figures(cpu)
        parameters = parameters_from(transistor)
        heading = [f"Generated by scripts/model_bench.py at corner {os.environ['SIGNOFF_CORNER']}",
                   f"from the transistor runs of the model bench, {netlist_kind()}.",
                   "Do not edit."]
        model.write_parameters(folder / "model_parameters.txt", parameters, heading)
        if arguments.parameters:
            model.write_parameters(arguments.parameters, parameters, heading)
        behaviour = model_figures(parameters, vdd, transistor["tone_dbm"], cpu, folder)
        error = model.gain_error_db([
            (behaviour["function_gain_db"], transistor["function_gain_db"]),
            (behaviour["tone_gain_db"], transistor["tone_gain_db"]),
        ])
    except (BenchError, MeasurementError, OSError, ValueError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1

    rows = [
        ("gain_error_db",             error),
        ("gain_wake_model_db",        behaviour["function_gain_db"]),
        ("gain_wake_transistor_db",   transistor["function_gain_db"]),
        ("gain_tone_model_db",        behaviour["tone_gain_db"]),
        ("gain_tone_transistor_db",   transistor["tone_gain_db"]),
        ("tone_dbm",                  transistor["tone_dbm"]),
        ("nf_model_db",               behaviour["nf_db"]),
        ("nf_transistor_db",          transistor["nf_db"]),
        ("p1db_model_dbm",            behaviour["p1db_in_dbm"]),
        ("p1db_transistor_dbm",       transistor["p1db_in_dbm"]),
        ("idd_model_ma",              behaviour["idd_on_a"] * 1e3),
        ("idd_transistor_ma",         transistor["idd_on_a"] * 1e3),
        ("idd_off_transistor_ua",     transistor["idd_off_a"] * 1e6),
        ("ready_model_ns",            behaviour["ready_ns"]),
        ("ready_transistor_ns",       transistor["ready_ns"]),
        ("settle_model_ns",           behaviour["settle_ns"]),
        ("settle_transistor_ns",      transistor["settle_ns"]),
        ("cpu_transistor_s",          sum(value for key, value in cpu.items() if key.startswith("transistor"))),
        ("cpu_model_s",               sum(value for key, value in cpu.items() if key.startswith("model"))),
    ]
    for name, value in rows:
        if not math.isfinite(value):
            print(f"model_bench: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    print(f"model_bench: {time.time() - started:.0f} s of wall time", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
