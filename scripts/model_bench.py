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
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from domira_meas import MeasurementError                      # noqa: E402
from domira_meas import compression, noise, sparam            # noqa: E402
from domira_meas import model                                 # noqa: E402
from domira_meas.readers import read_wrdata                   # noqa: E402
from domira_meas.settle import crossings, enabled_spans, settling, supply_charge  # noqa: E402

FREQUENCY_HZ    = 2.44e9
BELOW_P1DB_DB   = -10.0
ABOVE_P1DB_DB   = 3.0
CLOCK_PERIOD_S  = 31.25e-9
FINAL_WINDOW_S  = 500e-9
IDLE_PERIODS    = 4
TONE_NAMES      = ("band_low", "band_high", "below_p1db", "above_p1db")
MODEL_SETTLE    = 32
MODEL_CYCLES    = 100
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

    # band shape and compression shape
    network = skrf.Network(str(folder / "sparam.s2p"))
    resonance, quality = model.resonance_from_s21(network.f, 20 * np.log10(np.abs(network.s[:, 1, 0])))
    figures["resonance_ghz"], figures["resonance_q"] = resonance / 1e9, quality
    top_db, top_compression_db = compression_top(folder, figures["p1db_in_dbm"])
    figures["soft_limit"], figures["clip_limit"] = model.limits_from_compression(top_db, top_compression_db)

    # cold wake-up and re-enable
    ngspice(write_deck("transistor_wake", ROOT / "model/domira_wake.sp"), cpu)
    figures.update(wake_figures(folder / "wake.dat"))

    # held-out tones
    low_dbm = figures["p1db_in_dbm"] + BELOW_P1DB_DB
    high_dbm = figures["p1db_in_dbm"] + ABOVE_P1DB_DB
    deck = write_deck("transistor_tone", ROOT / "model/domira_tone.sp",
                      before_body=[f".param low_dbm = {low_dbm:.4f}", f".param high_dbm = {high_dbm:.4f}"])
    ngspice(deck, cpu)
    plan = model.read_tone_plan(folder / "tones.cfg")
    if len(plan) != len(TONE_NAMES):
        raise BenchError(f"tones.cfg: {len(plan)} tones, expected {len(TONE_NAMES)}")
    _, data = read_wrdata(folder / "tones.dat", "time")
    figures["tones"] = {}
    for name, (frequency, level, start, stop) in zip(TONE_NAMES, plan):
        gain = model.window_gain_db(data[:, 0], data[:, 1], data[:, 2], frequency, start, stop)
        figures["tones"][name] = (frequency, level, gain)
    return figures


def compression_top(folder, p1db_dbm):
    """Top step of the compression bench above P1dB and its compression, both in dB."""
    setup = compression.read_setup(folder / "compression.cfg")
    _, data = read_wrdata(folder / "compression.dat", "time")
    amplitude, _, _ = compression.fundamentals(data[:, 0], data[:, 1:2], setup, folder / "compression.dat")
    levels, gains = compression.gain_curve(setup, amplitude[:, 0])
    return levels[-1] - p1db_dbm, np.mean(gains[:2]) - gains[-1]


def settle_setup():
    return {"clock_period_s": CLOCK_PERIOD_S, "final_window_s": FINAL_WINDOW_S,
            "tolerance": model.SETTLE_TOLERANCE}


def wake_figures(path):
    """Delays, settling and currents of the cold wake-up and the re-enable."""
    vectors, data = read_wrdata(path, "time")
    if len(vectors) != 4:
        raise BenchError(f"{path}: expected EN, POWER_GOOD, READY and the supply current")
    times, enable, power_good, ready, current = data.T
    vdd = float(os.environ["SIGNOFF_VDD"])
    spans = enabled_spans(times, enable, {"vdd_v": vdd, "enable_edges": 2}, path)
    charge = supply_charge(times, current)
    power_good_rises, _ = crossings(times, power_good, vdd / 2)
    ready_rises, _ = crossings(times, ready, vdd / 2)
    figures = {}
    for label, (rise, end) in zip(("cold", "again"), spans):
        settle_s, final_a = settling(charge, times, rise, end, settle_setup(), f"{label} wake-up", path)
        good = power_good_rises[(power_good_rises > rise) & (power_good_rises < end)]
        raised = ready_rises[(ready_rises > rise) & (ready_rises < end)]
        if good.size == 0 or raised.size != 1:
            raise BenchError(f"{path}: the {label} wake-up raises POWER_GOOD {good.size} and READY "
                             f"{raised.size} times, expected at least one and exactly one")
        figures[f"settle_{label}_ns"] = settle_s * 1e9
        figures[f"idd_{label}_a"] = final_a

        # The last rise counts, since POWER_GOOD may pulse as EN rises.
        figures[f"power_good_{label}_ns"] = (good[-1] - rise) * 1e9
        figures[f"ready_{label}_ns"] = (raised[0] - rise) * 1e9

    enable_at = spans[0][0]
    idle_from = enable_at - IDLE_PERIODS * CLOCK_PERIOD_S
    figures["idd_off_a"] = ((np.interp(enable_at, times, charge) - np.interp(idle_from, times, charge))
                            / (enable_at - idle_from))
    return figures


def netlist_kind():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    drawn = [cell for cell in ("domira_core", "domira_bias")
             if re.search(r"^\*\s*" + cell + r", extracted", text, re.M)]
    if not drawn:
        return "on the schematics"
    return f"with {' and '.join(drawn)} extracted from {'its layout' if len(drawn) == 1 else 'their layouts'}"


def parameters_from(figures):
    return {
        "GAIN_DB":       figures["s21_db"],
        "NF_DB":         figures["nf_db"],
        "P1DB_IN_DBM":   figures["p1db_in_dbm"],
        "IDD_ON_A":      figures["idd_cold_a"],
        "IDD_OFF_A":     figures["idd_off_a"],
        "BIAS_DELAY_NS": figures["power_good_cold_ns"],
        "SETTLE_TAU_NS": model.settle_tau_ns(figures["settle_cold_ns"], figures["power_good_cold_ns"]),
        "RESONANCE_GHZ": figures["resonance_ghz"],
        "RESONANCE_Q":   figures["resonance_q"],
        "SOFT_LIMIT":    figures["soft_limit"],
        "CLIP_LIMIT":    figures["clip_limit"],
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


def model_figures(parameters, vdd, tones, cpu, folder):
    program = compile_model(parameters, folder, cpu)
    figures = {}

    # cold wake-up and re-enable
    text = run(["vvp", "-n", str(program), "+mode=wake", "+out=model_wake.dat",
                "+trace=model_supply.dat", f"+vdd={vdd}"], "model_wake", cpu)
    printed = model.read_figures(text, ("ready_ns", "ready_again_ns", "nf_db", "enable_ns",
                                        "disable_ns", "again_ns"), "model_wake.log")
    figures["ready_cold_ns"] = printed["ready_ns"]
    figures["ready_again_ns"] = printed["ready_again_ns"]
    figures["nf_db"] = printed["nf_db"]
    trace = model.read_columns(folder / "model_supply.dat", 2)
    times, current = trace[:, 0] * 1e-9, trace[:, 1]
    charge = supply_charge(times, current)
    spans = [("cold", printed["enable_ns"] * 1e-9, printed["disable_ns"] * 1e-9),
             ("again", printed["again_ns"] * 1e-9, times[-1])]
    for label, rise, end in spans:
        settle_s, final_a = settling(charge, times, rise, end, settle_setup(), f"model {label} wake-up",
                                     folder / "model_supply.dat")
        figures[f"settle_{label}_ns"] = settle_s * 1e9
        figures[f"idd_{label}_a"] = final_a

    # the transistors' tones, each alone on the settled model
    figures["tones"] = {}
    for name, (frequency, level, _) in tones.items():
        record = f"model_{name}.dat"
        run(["vvp", "-n", str(program), "+mode=sweep", f"+out={record}", f"+vdd={vdd}",
             f"+frequency={frequency / 1e9:.9g}", f"+start={level:.6f}", f"+stop={level:.6f}", "+step=1",
             f"+settle={MODEL_SETTLE}", f"+cycles={MODEL_CYCLES}"], f"model_{name}", cpu)
        [(_, gain)] = model.tone_gains(folder / record, frequency)
        figures["tones"][name] = gain

    # 1 dB point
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
        behaviour = model_figures(parameters, vdd, transistor["tones"], cpu, folder)
        errors = {name: behaviour["tones"][name] - transistor["tones"][name][2] for name in TONE_NAMES}
        error = model.gain_error_db([(behaviour["tones"][name], transistor["tones"][name][2])
                                     for name in TONE_NAMES])
        settle_error = max(model.settle_error_pct(behaviour[f"settle_{label}_ns"],
                                                  transistor[f"settle_{label}_ns"])
                           for label in ("cold", "again"))
    except (BenchError, MeasurementError, OSError, ValueError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1

    rows = [("gain_error_db", error)]
    for name in TONE_NAMES:
        rows += [(f"error_{name}_db",            errors[name]),
                 (f"gain_{name}_model_db",       behaviour["tones"][name]),
                 (f"gain_{name}_transistor_db",  transistor["tones"][name][2])]
    rows += [
        ("tone_below_p1db_dbm",       transistor["tones"]["below_p1db"][1]),
        ("tone_above_p1db_dbm",       transistor["tones"]["above_p1db"][1]),
        ("model_settle_error_pct",    settle_error),
        ("settle_cold_model_ns",      behaviour["settle_cold_ns"]),
        ("settle_cold_transistor_ns", transistor["settle_cold_ns"]),
        ("settle_again_model_ns",     behaviour["settle_again_ns"]),
        ("settle_again_transistor_ns", transistor["settle_again_ns"]),
        ("ready_model_ns",            behaviour["ready_cold_ns"]),
        ("ready_transistor_ns",       transistor["ready_cold_ns"]),
        ("idd_model_ma",              behaviour["idd_cold_a"] * 1e3),
        ("idd_transistor_ma",         transistor["idd_cold_a"] * 1e3),
        ("idd_again_transistor_ma",   transistor["idd_again_a"] * 1e3),
        ("idd_off_transistor_ua",     transistor["idd_off_a"] * 1e6),
        ("nf_model_db",               behaviour["nf_db"]),
        ("nf_transistor_db",          transistor["nf_db"]),
        ("p1db_model_dbm",            behaviour["p1db_in_dbm"]),
        ("p1db_transistor_dbm",       transistor["p1db_in_dbm"]),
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
