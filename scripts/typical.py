#!/usr/bin/env python3
# ------------------------------------------------------------------
# typical.py : typical-corner benches, results table and plots
# ------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from domira_meas import compression
from domira_meas.noise import noise_factor
from domira_meas.readers import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "typical"
PLOTS = ROOT / "build" / "plots"
BENCHES = ["sparam", "noise", "compression", "wakeup", "powerdown", "startup", "function"]

# row, bench figure, unit, limit text
TABLE = [
    ("Forward gain S21 at 2.44 GHz",               "sparam.s21_db",           "dB",  "at least 9"),
    ("Input reflection S11, 2.40 to 2.48 GHz",     "sparam.s11_max_db",       "dB",  "at most -7"),
    ("Output reflection S22, 2.40 to 2.48 GHz",    "sparam.s22_max_db",       "dB",  "at most -10 (goal)"),
    ("Stability factor K, least, 0.1 to 10 GHz",   "sparam.k_min",            "",    "above 1 (stretch)"),
    ("Stability factor mu, least, 0.1 to 10 GHz",  "sparam.mu_min",           "",    "above 1 (printed)"),
    ("Noise figure at 2.44 GHz",                   "noise.nf_db",             "dB",  "at most 5, 3.5 stretch"),
    ("Input 1 dB compression point",               "compression.p1db_in_dbm", "dBm", "at least -22"),
    ("Supply power, enabled and settled",          "wakeup.supply_power_mw",  "mW",  "at most 15"),
    ("Settling to 2% of supply current after EN",  "wakeup.settle_us",        "us",  "at most 1"),
    ("Power-down supply current",                  "powerdown.idd_ua",        "uA",  "at most 5 (ff_hot)"),
    ("Drain current after a slow supply ramp",     "startup.drain_ma",        "mA",  "at least 2"),
    ("Transducer gain after sequenced wake-up",    "function.gain_db",        "dB",  "at least 9"),
]


def figures(bench):
    logs = sorted((OUT / "spec" / bench).glob("tt*/run.log"))
    if not logs:
        sys.exit(f"typical: no run of bench {bench} in {OUT}")
    values = {}
    post = logs[0].parent / "post.log"
    text = logs[0].read_text() + (post.read_text() if post.exists() else "")
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values, logs[0].parent


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def plot_sparam(folder):
    network = skrf.Network(str(folder / "sparam.s2p"))
    frequency = network.f / 1e9
    figure, axis = plt.subplots(figsize=(6, 4))
    for (i, j), label in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22")):
        axis.plot(frequency, 20 * np.log10(abs(network.s[:, i, j])), label=label)
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.set_xlim(1, 4)
    axis.set_ylim(-35, 20)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(True)
    axis.legend()
    axis.set_title("S-parameters, tt, 1.8 V, 27 C, core extracted")
    figure.tight_layout()
    figure.savefig(PLOTS / "sparam_tt.png", dpi=90)


def plot_noise(folder):
    names, data = read_wrdata(folder / "noise.dat", "frequency")
    factor = noise_factor(data[:, 1])
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(data[:, 0] / 1e9, 10 * np.log10(factor))
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.grid(True)
    axis.set_title("Noise figure, tt, 1.8 V, 27 C, core extracted")
    figure.tight_layout()
    figure.savefig(PLOTS / "noise_tt.png", dpi=90)


def plot_compression(folder):
    setup = compression.read_setup(folder / "compression.cfg")
    names, data = read_wrdata(folder / "compression.dat", "time")
    amplitude, _, _ = compression.fundamentals(data[:, 0], data[:, 1:], setup, folder)
    p_in = setup["p_start_dbm"] + setup["p_step_db"] * np.arange(setup["steps"])
    p_out = 10 * np.log10(amplitude[:, 0] ** 2 / (2 * setup["r_load_ohm"]) / 1e-3)
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(p_in, p_out - p_in, marker="o")
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("Transducer gain (dB)")
    axis.grid(True)
    axis.set_title("Gain compression at 2.44 GHz, tt, core extracted")
    figure.tight_layout()
    figure.savefig(PLOTS / "compression_tt.png", dpi=90)


def plot_wakeup(folder):
    names, data = read_wrdata(folder / "settle.dat", "time")
    figure, axis = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    axis[0].plot(data[:, 0] * 1e6, data[:, 1])
    axis[0].set_ylabel("EN (V)")
    axis[1].plot(data[:, 0] * 1e6, data[:, 2] * 1e3)
    axis[1].set_ylabel("Supply current (mA)")
    axis[1].set_xlabel("Time (us)")
    for each in axis:
        each.grid(True)
    axis[0].set_title("Wake-up and re-enable with the sequencer, tt, core extracted")
    figure.tight_layout()
    figure.savefig(PLOTS / "wakeup_tt.png", dpi=90)


# ------------------------------------------------------------------
# Run, table and plots
# ------------------------------------------------------------------

def main():
    if "--no-run" not in sys.argv:
        # a missed row still leaves its runs, so the exit status only adds a note
        run = subprocess.run(["signoff", "sim", "-j", "4", "--out", str(OUT),
                              "signoff/domira.toml", *BENCHES, "--corner", "tt"], cwd=ROOT)
        if run.returncode != 0:
            print(f"typical: signoff sim exited with {run.returncode}, see its rows above")
    PLOTS.mkdir(parents=True, exist_ok=True)

    results = {bench: figures(bench) for bench in BENCHES}
    print()
    print(f"{'Parameter':46s} {'Value':>9s} {'Unit':5s} Limit")
    for label, key, unit, limit in TABLE:
        bench, name = key.split(".")
        value = results[bench][0].get(name)
        if value is None:
            sys.exit(f"typical: bench {bench} printed no {name}")
        print(f"{label:46s} {value:9.3f} {unit:5s} {limit}")

    plot_sparam(results["sparam"][1])
    plot_noise(results["noise"][1])
    plot_compression(results["compression"][1])
    plot_wakeup(results["wakeup"][1])
    print(f"\nRuns in {OUT.relative_to(ROOT)}, Touchstone in "
          f"{(results['sparam'][1] / 'sparam.s2p').relative_to(ROOT)}, plots in "
          f"{PLOTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
