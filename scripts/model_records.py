#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_records.py : long records through the behavioural model
# ------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from domira_meas import MeasurementError      # noqa: E402
from domira_meas import model                 # noqa: E402

FREQUENCY_HZ   = 2.44e9
VDD            = 1.8
PERIOD_NS      = 10000.0
DUTY           = 0.2
SPAN_NS        = 100000.0
SAMPLE_NS      = 10.0
SWEEP          = (-40.0, 0.0, 0.5)
READY_LIMIT_NS = 1000.0
KIT_VERILOG    = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MAKE_PARAMETERS = "make model-parameters"


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited {result.returncode}: "
                               f"{(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def compile_model(parameters, folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    program = folder / "model.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "domira_model_tb",
         *model.icarus_overrides(parameters, "domira_model_tb"), "-o", str(program),
         str(ROOT / "tb/domira_model_tb.sv"), str(ROOT / "model/domira_model.sv"),
         str(ROOT / "rtl/domira_sequencer.sv"), str(kit / "primitives.v"),
         str(kit / "sky130_fd_sc_hd.v")], folder)
    return program


# ------------------------------------------------------------------
# duty-cycled enable
# ------------------------------------------------------------------

def duty_record(program, folder):
    run(["vvp", "-n", str(program), "+mode=duty", "+out=duty.dat", f"+vdd={VDD}",
         f"+period={PERIOD_NS}", f"+duty={DUTY}", f"+span={SPAN_NS}"], folder)
    data = model.read_columns(folder / "duty.dat", 6)
    time, enable, _, bypass, ready, current = data.T
    misses = []

    pulses = []
    rises = np.nonzero((enable[1:] == 1) & (enable[:-1] == 0))[0] + 1
    falls = np.nonzero((enable[1:] == 0) & (enable[:-1] == 1))[0] + 1
    for number, start in enumerate(rises, start=1):
        later = falls[falls > start]
        stop = later[0] if later.size else time.size
        span = slice(start, stop)
        raised = np.nonzero(ready[span] == 1)[0]
        if raised.size == 0:
            misses.append(f"pulse {number}: READY never rises")
            continue
        ready_ns = time[start + raised[0]] - time[start]
        if ready_ns > READY_LIMIT_NS:
            misses.append(f"pulse {number}: READY rises {ready_ns:.0f} ns after EN")
        if np.any(np.diff(ready[start + raised[0]:stop]) != 0):
            misses.append(f"pulse {number}: READY toggles while EN is high")
        pulses.append((number, time[start], ready_ns, float(np.mean(current[span]))))

    if np.any((bypass == 1) & (ready == 1)):
        misses.append("BYPASS and READY are both high in a sample")
    if np.any((enable == 0) & (ready == 1)):
        misses.append("READY is high in a sample with EN low")
    if rises.size != round(SPAN_NS / PERIOD_NS):
        misses.append(f"{rises.size} EN pulses found, {round(SPAN_NS / PERIOD_NS)} expected")

    summary = {
        "pulses":       len(rises),
        "mean_ma":      float(np.mean(current)) * 1e3,
        "power_mw":     float(np.mean(current)) * VDD * 1e3,
        "energy_nj":    float(np.mean(current)) * VDD * PERIOD_NS,
        "ready_min_ns": min(pulse[2] for pulse in pulses) if pulses else float("nan"),
        "ready_max_ns": max(pulse[2] for pulse in pulses) if pulses else float("nan"),
    }
    return time, current, ready, pulses, summary, misses


# ------------------------------------------------------------------
# gain and compression
# ------------------------------------------------------------------

def sweep_record(program, folder):
    start, stop, step = SWEEP
    run(["vvp", "-n", str(program), "+mode=sweep", "+out=sweep.dat", f"+vdd={VDD}",
         f"+start={start}", f"+stop={stop}", f"+step={step}"], folder)
    gains = model.tone_gains(folder / "sweep.dat", FREQUENCY_HZ)
    misses = []
    expected = round((stop - start) / step) + 1
    if len(gains) != expected:
        misses.append(f"{len(gains)} levels recorded, {expected} expected")
    try:
        p1db = model.p1db_from_gains(gains)
    except MeasurementError as error:
        misses.append(f"no 1 dB point: {error}")
        p1db = float("nan")
    return gains, p1db, misses


# ------------------------------------------------------------------
# plots and page
# ------------------------------------------------------------------

def plot(duty, gains, p1db, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, current, ready = duty[0], duty[1], duty[2]
    figure, axes = plt.subplots(2, 1, figsize=(6.0, 3.6), sharex=True)
    axes[0].plot(time * 1e-3, current * 1e3, linewidth=0.8)
    axes[0].set_ylabel("IDD (mA)")
    axes[1].plot(time * 1e-3, ready, linewidth=0.8, color="tab:green")
    axes[1].set_ylabel("READY")
    axes[1].set_xlabel("time (us)")
    figure.suptitle("Model, tt: EN at 10 us period and 20% duty", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "model_duty.png", dpi=90)
    plt.close(figure)

    levels = np.array([level for level, _ in gains])
    values = np.array([gain for _, gain in gains])
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    axis.plot(levels, values, marker=".", linewidth=0.8)
    axis.axvline(p1db, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"Model, tt: gain at 2.44 GHz, P1dB {p1db:.2f} dBm", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_compression.png", dpi=90)
    plt.close(figure)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), width=78) + [""]


def page(parameters_path, parameters, pulses, summary, gains, p1db, misses):
    source = Path(parameters_path).read_text().splitlines()
    origin = " ".join(line.lstrip("# ").strip() for line in source
                      if line.startswith("#") and "Do not edit" not in line)
    lines = [
        ".. ------------------------------------------------------------------",
        ".. model_records.rst : long records through the model, generated",
        ".. ------------------------------------------------------------------",
        "",
        ".. Generated by scripts/model_records.py (make model-records). Do not edit.",
        "",
        "=====================",
        "Domira model records",
        "=====================",
        "",
        *paragraph("These records come from the behavioural model alone, run in Icarus with",
                   f"the parameters in ``{parameters_path}``, which was written by",
                   f"``{MAKE_PARAMETERS}``. Its heading reads: \"{origin}\"",
                   "Every figure on this page is a model figure, not a transistor figure."),
        "1. Parameters",
        "=============",
        "",
        "The model ran with the parameters below.",
        "",
        *table(["Parameter", "Value"], [[name, f"{parameters[name]:.6g}"] for name in model.PARAMETER_NAMES]),
        "",
        "2. Duty-cycled enable",
        "=====================",
        "",
        *paragraph(f"EN was pulsed for {SPAN_NS / 1000:.0f} us at a period of {PERIOD_NS / 1000:.0f} us and",
                   f"{DUTY * 100:.0f}% duty, with CLK at 32 MHz and the supply at {VDD} V. Samples were",
                   f"taken every {SAMPLE_NS:.0f} ns, so each READY delay is known to {SAMPLE_NS:.0f} ns.",
                   "The figures of the whole record are given below."),
        *table(["Figure", "Value"], [
            ["EN pulses", str(summary["pulses"])],
            ["Mean supply current (mA)", f"{summary['mean_ma']:.4g}"],
            ["Mean supply power (mW)", f"{summary['power_mw']:.4g}"],
            ["Energy per period (nJ)", f"{summary['energy_nj']:.4g}"],
            ["READY after EN, least (ns)", f"{summary['ready_min_ns']:.0f}"],
            ["READY after EN, most (ns)", f"{summary['ready_max_ns']:.0f}"],
        ]),
        "",
        "Each pulse is listed below with its mean supply current while EN is high.",
        "",
        *table(["Pulse", "EN rises (us)", "READY after EN (ns)", "Mean current (mA)"],
               [[str(number), f"{start / 1000:.3f}", f"{ready_ns:.0f}", f"{mean * 1e3:.4g}"]
                for number, start, ready_ns, mean in pulses]),
        "",
        ".. image:: plots/model_duty.png",
        "",
        "3. Gain and compression",
        "=======================",
        "",
        *paragraph(f"A 2.44 GHz tone was stepped from {SWEEP[0]:.0f} to {SWEEP[1]:.0f} dBm of available power",
                   f"in {SWEEP[2]} dB steps on the settled amplifier, 24 cycles a level with the last 16",
                   f"measured. The model's input 1 dB point is {p1db:.2f} dBm. Every 2 dB is listed below."),
        *table(["Input (dBm)", "Gain (dB)", "Output (dBm)"],
               [[f"{level:.1f}", f"{gain:.3f}", f"{level + gain:.2f}"]
                for level, gain in gains if abs(level / 2.0 - round(level / 2.0)) < 1e-6]),
        "",
        ".. image:: plots/model_compression.png",
        "",
        "4. Misses",
        "=========",
        "",
    ]
    if misses:
        lines += ["The records missed the checks below.", ""]
        lines += [f"- {miss}" for miss in misses]
    else:
        lines += ["Every pulse raised READY within 1 us of EN and held it until EN fell,",
                  "BYPASS and READY were never high together, and the sweep found its",
                  "1 dB point. No check was missed."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--work", default="build/model_records")
    parser.add_argument("--doc", default="doc/model_records.rst")
    parser.add_argument("--plots", default="doc/plots")
    arguments = parser.parse_args()

    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        parameters = model.read_parameters(arguments.parameters)
        program = compile_model(parameters, work.resolve())
        duty = duty_record(program, work)
        gains, p1db, sweep_misses = sweep_record(program, work)
    except MeasurementError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    misses = duty[5] + sweep_misses
    plot(duty, gains, p1db, Path(arguments.plots))
    Path(arguments.doc).write_text(page(arguments.parameters, parameters, duty[3], duty[4],
                                        gains, p1db, misses))
    for miss in misses:
        print(f"model_records: miss: {miss}", file=sys.stderr)
    print(f"pulses = {duty[4]['pulses']}")
    print(f"mean_supply_ma = {duty[4]['mean_ma']:.4g}")
    print(f"p1db_model_dbm = {p1db:.4g}")
    print(f"misses = {len(misses)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
