# ------------------------------------------------------------------
# compression.py : input 1 dB point from a stepped-tone transient
# ------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import Akima1DInterpolator

from domira_meas import MeasurementError
from domira_meas.readers import read_config, read_text, read_wrdata, require

CONFIG_KEYS            = ("f0_hz", "p_start_dbm", "p_step_db", "steps", "t_step_s", "t_skip_s",
                          "r_source_ohm", "r_load_ohm")
MIM_KEYS               = ("mim_ca_f_per_um2", "mim_dw_um")
MIM_MODELS             = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
CORE_CELL              = "domira_core"
DRAIN_NET              = "d"
SUPPLY_NETS            = ("vdd", "vss")
DRAIN_VECTOR           = "v(xdut.d)"
POINTS_PER_CYCLE       = 64
MIN_CYCLES             = 4
MIN_RAW_POINTS         = 20
PEAK_FACTOR            = 4
SMALL_SIGNAL_SPREAD_DB = 0.5


def read_setup(path):
    setup = read_config(path, CONFIG_KEYS, optional=MIM_KEYS)
    given = [key for key in MIM_KEYS if key in setup]
    require(len(given) in (0, len(MIM_KEYS)), path,
            f"{' and '.join(MIM_KEYS)} must be given together")
    if given:
        require(setup["mim_ca_f_per_um2"] > 0, path, "mim_ca_f_per_um2 must be positive")
    require(setup["f0_hz"] > 0, path, "f0_hz must be positive")
    require(setup["p_step_db"] > 0, path, "p_step_db must be positive")
    require(setup["steps"] >= 3 and setup["steps"] == int(setup["steps"]), path,
            "steps must be a whole number of at least 3")
    require(setup["t_step_s"] > 0, path, "t_step_s must be positive")
    require(0 <= setup["t_skip_s"] < setup["t_step_s"], path,
            "t_skip_s must lie in [0, t_step_s)")
    # The drive is given as available power, so r_source_ohm is only checked.
    require(setup["r_source_ohm"] > 0 and setup["r_load_ohm"] > 0, path,
            "r_source_ohm and r_load_ohm must be positive")
    setup["steps"] = int(setup["steps"])
    return setup


def figure_name(vector):
    return re.sub(r"[^A-Za-z0-9]+", "_", vector).strip("_")


def is_current(vector):
    return vector.lower().startswith(("i(", "i_"))


def is_peak(vector):
    return vector.lower().endswith("_peak")


def is_rms(vector):
    return vector.lower().endswith("_rms")


def figure_for(vector, name):
    if is_rms(vector):
        return f"{name}_ma"
    if is_peak(vector):
        return f"{name}_v"
    if is_current(vector):
        return f"{name}_mean"
    return f"{name}_swing_v"


# ------------------------------------------------------------------
# fundamental of each step
# ------------------------------------------------------------------

def step_windows(setup, path):
    """Start times of the analysed windows and the whole number of cycles in each."""
    f0 = setup["f0_hz"]
    cycles = math.floor((setup["t_step_s"] - setup["t_skip_s"]) * f0 * (1 + 1e-9))
    require(cycles >= MIN_CYCLES, path,
            f"t_step_s - t_skip_s holds {cycles} cycles of f0_hz, at least {MIN_CYCLES} are needed")
    starts = np.arange(setup["steps"]) * setup["t_step_s"] + setup["t_skip_s"]
    return starts, cycles


def fundamentals(time, columns, setup, path):
    """Amplitude, mean and peak of every column in every step, as (steps, columns) arrays."""
    f0 = setup["f0_hz"]
    starts, cycles = step_windows(setup, path)
    length = cycles / f0
    slack = 1e-6 / f0
    if time[0] > starts[0] + slack or time[-1] < starts[-1] + length - slack:
        raise MeasurementError(f"{path}: time {time[0]:.4g} to {time[-1]:.4g} s does not cover "
                               f"the {setup['steps']} steps of the configuration")

    # Akima keeps the resampled fundamental within 0.001 dB at 20 points per cycle, where
    # linear interpolation would lose 0.08 dB, and it overshoots less than a spline on spikes.
    curves = [Akima1DInterpolator(time, columns[:, column]) for column in range(columns.shape[1])]
    count = cycles * POINTS_PER_CYCLE
    phase = np.exp(-2j * np.pi * np.arange(count) / POINTS_PER_CYCLE)
    amplitude = np.empty((len(starts), columns.shape[1]))
    mean = np.empty_like(amplitude)
    peak = np.empty_like(amplitude)
    for step, start in enumerate(starts):
        # raw sampling of the transient
        inside = (time >= start) & (time <= start + length)
        raw = np.concatenate(([start], time[inside], [start + length]))
        if np.max(np.diff(raw)) > 1 / (MIN_RAW_POINTS * f0):
            raise MeasurementError(f"{path}: step {step} is sampled more coarsely than "
                                   f"{MIN_RAW_POINTS} points per cycle of f0_hz "
                                   "(set the transient's maximum step)")

        grid = start + np.arange(count) / (POINTS_PER_CYCLE * f0)
        fine = start + np.arange(PEAK_FACTOR * count + 1) / (PEAK_FACTOR * POINTS_PER_CYCLE * f0)
        for column, curve in enumerate(curves):
            samples = curve(grid)
            amplitude[step, column] = 2 * abs(np.dot(samples, phase)) / count
            mean[step, column] = np.mean(samples)
            peak[step, column] = np.max(curve(fine))
    return amplitude, mean, peak


def step_rms(time, values, setup, path, slope=False):
    """RMS over the whole cycles of every step, of the column or of its time derivative."""
    f0 = setup["f0_hz"]
    starts, cycles = step_windows(setup, path)
    curve = Akima1DInterpolator(time, values)
    if slope:
        curve = curve.derivative()
    count = cycles * POINTS_PER_CYCLE
    return np.array([np.sqrt(np.mean(curve(start + np.arange(count) / (POINTS_PER_CYCLE * f0))**2))
                     for start in starts])


# ------------------------------------------------------------------
# CD from the simulated netlist
# ------------------------------------------------------------------

def deck_cards(path, seen=()):
    """Cards of a deck with its includes read in place; the kit's own files are left out."""
    path = Path(path)
    if path in seen:
        raise MeasurementError(f"{path}: includes itself")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cards = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
            continue
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) > 1:
            target = Path(words[1].strip("\"'"))
            target = target if target.is_absolute() else path.parent / target
            if kit not in target.parents:
                cards += deck_cards(target, seen + (path,))
            continue
        cards.append(line)
    return cards


def tank_capacitance(deck, setup):
    """CD: every MIM in the core between its drain net and a supply, sized by the kit's formula."""
    cards = deck_cards(deck)
    heads = [number for number, card in enumerate(cards)
             if card.split()[:2] and card.split()[0].lower() == ".subckt"
             and card.split()[1].lower() == CORE_CELL]
    if len(heads) != 1:
        raise MeasurementError(f"{deck}: {len(heads)} definitions of subcircuit {CORE_CELL}, expected one")
    capacitance = 0.0
    found = 0
    for card in cards[heads[0] + 1:]:
        words = card.split()
        if words and words[0].lower() == ".ends":
            break
        models = [index for index, word in enumerate(words) if word.lower() in MIM_MODELS]
        if not words or not words[0].lower().startswith("x") or not models:
            continue
        nodes = [word.lower() for word in words[1:models[0]]]
        if len(nodes) != 2:
            raise MeasurementError(f"{deck}: MIM {words[0]} has {len(nodes)} terminals, expected 2")
        if DRAIN_NET not in nodes or not set(nodes) - {DRAIN_NET} <= set(SUPPLY_NETS):
            continue
        values = {}
        for word in words[models[0] + 1:]:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        try:
            width, length = float(values["w"]), float(values["l"])
            copies = float(values.get("m", "1"))
        except (KeyError, ValueError):
            raise MeasurementError(f"{deck}: MIM {words[0]} has no numeric w, l and m ('{card.strip()}')")
        dw = setup["mim_dw_um"]
        capacitance += copies * setup["mim_ca_f_per_um2"] * (width + dw) * (length + dw)
        found += 1
    if not found:
        raise MeasurementError(f"{deck}: no MIM between {DRAIN_NET.upper()} and "
                               f"{' or '.join(net.upper() for net in SUPPLY_NETS)} in {CORE_CELL}")
    return capacitance


# ------------------------------------------------------------------
# 1 dB point
# ------------------------------------------------------------------

def gain_curve(setup, output):
    """Available input power and transducer gain of each step, in dBm and dB."""
    p_in = setup["p_start_dbm"] + setup["p_step_db"] * np.arange(setup["steps"])
    p_out = 10 * np.log10(output**2 / (2 * setup["r_load_ohm"]) / 1e-3)
    return p_in, p_out - p_in


def measure(config_path, data_path, deck_path=None):
    setup = read_setup(config_path)
    vectors, data = read_wrdata(data_path, "time")
    extra = vectors[1:]
    names = [figure_name(vector) for vector in extra]
    figures = [figure_for(vector, name) for vector, name in zip(extra, names)]
    tank = MIM_KEYS[0] in setup
    if tank:
        figures.append("cd_rms_ma")
        if DRAIN_VECTOR not in vectors:
            raise MeasurementError(f"{data_path} line 1: no vector {DRAIN_VECTOR}, "
                                   "which CD's current needs")
        if deck_path is None:
            raise MeasurementError(f"{config_path}: gives the MIM parameters but no deck was given")
    for vector, name in zip(extra, names):
        if not name:
            raise MeasurementError(f"{data_path} line 1: vector '{vector}' gives no figure name")
    if len(set(figures)) != len(figures):
        raise MeasurementError(f"{data_path} line 1: vector names {' '.join(extra)} "
                               "give the same figure name twice")

    amplitude, mean, peak = fundamentals(data[:, 0], data[:, 1:], setup, data_path)
    output = amplitude[:, 0]
    if np.any(output <= 0):
        raise MeasurementError(f"{data_path}: no output at f0_hz in step {int(np.argmin(output))}")

    p_in, gain = gain_curve(setup, output)
    gain_small = np.mean(gain[:2])
    loss = gain_small - gain

    if abs(gain[1] - gain[0]) > SMALL_SIGNAL_SPREAD_DB:
        raise MeasurementError(f"{data_path}: gain changes {gain[1] - gain[0]:+.3g} dB between "
                               "the first two steps, so the sweep does not start at small signal")
    falling = np.nonzero(loss >= 1)[0]
    if falling.size == 0:
        raise MeasurementError(f"{data_path}: gain never falls 1 dB below its small-signal "
                               f"{gain_small:.3f} dB (least {gain.min():.3f} dB at "
                               f"{p_in[np.argmin(gain)]:.3g} dBm), so no 1 dB point")
    step = falling[0]
    fraction = (1 - loss[step - 1]) / (loss[step] - loss[step - 1])

    def at_point(values):
        return values[step - 1] + fraction * (values[step] - values[step - 1])

    results = [("p1db_in_dbm", at_point(p_in)), ("gain_small_db", gain_small)]
    for column, (vector, figure) in enumerate(zip(extra, figures), start=1):
        if is_rms(vector):
            results.append((figure, 1e3 * at_point(step_rms(data[:, 0], data[:, column + 1], setup,
                                                             data_path))))
            continue
        source = peak if is_peak(vector) else mean if is_current(vector) else amplitude
        results.append((figure, at_point(source[:, column])))

    # ngspice reaches the MIM's own current only under its extracted name, which
    # changes with every drawing, so CD's current is C dV/dt of the drain node,
    # with C found by connection in the simulated netlist.
    if tank:
        capacitance = tank_capacitance(deck_path, setup)
        slope = step_rms(data[:, 0], data[:, vectors.index(DRAIN_VECTOR) + 1], setup, data_path,
                         slope=True)
        results.append(("cd_rms_ma", 1e3 * capacitance * at_point(slope)))
    return results
