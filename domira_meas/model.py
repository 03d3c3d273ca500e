# ------------------------------------------------------------------
# model.py : behavioural model fitting and comparison
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import Akima1DInterpolator
from scipy.optimize import brentq

from domira_meas import MeasurementError
from domira_meas.readers import parse_number, read_text

FIGURE           = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PARAMETER_NAMES  = ("GAIN_DB", "NF_DB", "P1DB_IN_DBM", "IDD_ON_A", "IDD_OFF_A",
                    "BIAS_DELAY_NS", "SETTLE_TAU_NS", "RESONANCE_GHZ", "RESONANCE_Q",
                    "SOFT_LIMIT", "CLIP_LIMIT")
SETTLE_TOLERANCE = 0.02
MIN_CYCLES       = 4
MIN_POINTS       = 20
CENTRE_HZ        = 2.44e9
SHAPE_HZ         = (2.42e9, 2.46e9)
CLIP_SHARPNESS   = 2.0
PHASE_POINTS     = 4096
POINTS_PER_CYCLE = 64
SOFT_FAR         = 1e6


# ------------------------------------------------------------------
# figures printed by ngspice and Icarus
# ------------------------------------------------------------------

def read_figures(text, names, where):
    """The last value printed as 'name = number' for each of names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = parse_number(match.group(2), f"{where}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{where}: no figure {', '.join(missing)}")
    return found


# ------------------------------------------------------------------
# parameter files
# ------------------------------------------------------------------

def write_parameters(path, parameters, heading):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise MeasurementError(f"parameters lack {', '.join(missing)}")
    for name in PARAMETER_NAMES:
        if not math.isfinite(parameters[name]):
            raise MeasurementError(f"parameter {name} is not finite")
    lines = [f"# {line}" for line in heading]
    lines += [f"{name:<14} = {parameters[name]:.6g}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    text = read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in PARAMETER_NAMES:
            raise MeasurementError(f"{path} line {number}: expected 'NAME = number' "
                                   f"with NAME one of {', '.join(PARAMETER_NAMES)}")
        if match.group(1) in values:
            raise MeasurementError(f"{path} line {number}: {match.group(1)} is given twice")
        values[match.group(1)] = parse_number(match.group(2), f"{path} line {number}")
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return values


def icarus_overrides(parameters, top):
    return [f"-P{top}.{name}={parameters[name]:.9g}" for name in PARAMETER_NAMES]


# ------------------------------------------------------------------
# fitting
# ------------------------------------------------------------------

def limited(drive, soft, clip):
    """The model's limiter on drives normalised to the linear output at the 1 dB point."""
    rounded = soft * np.tanh(drive / soft)
    return rounded / (1.0 + np.abs(rounded / clip) ** (2.0 * CLIP_SHARPNESS)) ** (1.0 / (2.0 * CLIP_SHARPNESS))


def compression_db(drive, soft, clip):
    """Fall of the fundamental below the linear gain for a sine of peak drive."""
    phase = np.sin(np.linspace(0.0, 2.0 * np.pi, PHASE_POINTS, endpoint=False))
    fundamental = 2.0 * np.mean(limited(drive * phase, soft, clip) * phase)
    return -20.0 * math.log10(fundamental / drive)


def soft_limit_for(clip):
    """Soft limit that puts the 1 dB point at drive 1 for a given clip limit."""
    if compression_db(1.0, SOFT_FAR, clip) >= 1.0:
        raise MeasurementError(f"clip limit {clip:.4g} alone compresses 1 dB or more at the 1 dB point")
    return brentq(lambda soft: compression_db(1.0, soft, clip) - 1.0, 1e-3, SOFT_FAR, xtol=1e-12, rtol=1e-12)


def limits_from_compression(top_db, top_compression_db):
    """(SOFT_LIMIT, CLIP_LIMIT) with 1 dB of compression at the 1 dB point and
    top_compression_db at top_db above it."""
    if not (math.isfinite(top_db) and math.isfinite(top_compression_db)):
        raise MeasurementError("the top level and its compression must be finite")
    if top_db <= 0 or top_compression_db <= 1.0:
        raise MeasurementError(f"the fit needs a level above the 1 dB point compressed more than 1 dB, "
                               f"got {top_compression_db:.4g} dB at {top_db:+.4g} dB")
    drive = 10.0 ** (top_db / 20.0)

    # The clip limit runs from where it alone gives the 1 dB point (a
    # sharp limiter) to far out (a tanh), and the top compression falls
    # between the two.
    sharp = brentq(lambda clip: compression_db(1.0, SOFT_FAR, clip) - 1.0, 1e-2, 1e2, xtol=1e-12)
    low, high = sharp * (1.0 + 1e-4), sharp * 1e3

    def excess(clip):
        return compression_db(drive, soft_limit_for(clip), clip) - top_compression_db

    at_low, at_high = excess(low), excess(high)
    if at_low * at_high > 0:
        raise MeasurementError(f"{top_compression_db:.4g} dB at {top_db:+.4g} dB above the 1 dB point "
                               f"lies outside the limiter's reach, {at_high + top_compression_db:.4g} "
                               f"to {at_low + top_compression_db:.4g} dB")
    clip = brentq(excess, low, high, xtol=1e-10, rtol=1e-10)
    return soft_limit_for(clip), clip


def resonance_response_db(frequency, resonance, quality):
    detune = frequency / resonance - resonance / frequency
    return -10.0 * np.log10(1.0 + quality ** 2 * detune ** 2)


def resonance_from_s21(frequency, s21_db):
    """(resonance in Hz, Q) of the second-order band shape through |S21| at
    SHAPE_HZ, taken relative to CENTRE_HZ."""
    frequency = np.asarray(frequency, dtype=float)
    s21_db = np.asarray(s21_db, dtype=float)
    if frequency[0] > SHAPE_HZ[0] or frequency[-1] < SHAPE_HZ[1]:
        raise MeasurementError("the S21 sweep does not cover the shape frequencies")
    centre = np.interp(CENTRE_HZ, frequency, s21_db)
    ratios = [10.0 ** (-(np.interp(point, frequency, s21_db) - centre) / 10.0) for point in SHAPE_HZ]

    # For a trial resonance each shape point gives Q^2 by itself, and the
    # resonance is where the two agree.
    def quality_squared(resonance, point, ratio):
        detune = point / resonance - resonance / point
        detune_centre = CENTRE_HZ / resonance - resonance / CENTRE_HZ
        return (ratio - 1.0) / (detune ** 2 - ratio * detune_centre ** 2)

    def disagreement(resonance):
        return (quality_squared(resonance, SHAPE_HZ[0], ratios[0])
                - quality_squared(resonance, SHAPE_HZ[1], ratios[1]))

    grid = np.linspace(0.5 * CENTRE_HZ, 2.0 * CENTRE_HZ, 3001)
    with np.errstate(divide="ignore", invalid="ignore"):
        values = np.array([disagreement(point) for point in grid])
    found = []
    for k in np.nonzero(np.isfinite(values[:-1]) & np.isfinite(values[1:])
                        & (np.sign(values[:-1]) != np.sign(values[1:])))[0]:
        resonance = brentq(disagreement, grid[k], grid[k + 1], xtol=1e-3)
        quality = quality_squared(resonance, SHAPE_HZ[0], ratios[0])

        # A pole of the disagreement also changes sign and is no solution.
        scale = max(abs(quality_squared(resonance, point, ratio)) for point, ratio in zip(SHAPE_HZ, ratios))
        if quality > 0.25 and abs(disagreement(resonance)) <= 1e-6 * max(scale, 1.0):
            found.append((resonance, math.sqrt(quality)))
    if len(found) != 1:
        raise MeasurementError(f"S21 of {s21_db.min():.4g} to {s21_db.max():.4g} dB around the band gives "
                               f"{len(found)} second-order resonances with Q above 0.5, expected one")
    return found[0]


def settle_tau_ns(settle_ns, delay_ns, tolerance=SETTLE_TOLERANCE):
    """Time constant of a first-order rise that starts at delay_ns and is
    within tolerance of final at settle_ns."""
    if not (math.isfinite(settle_ns) and math.isfinite(delay_ns)):
        raise MeasurementError("settling time and bias delay must be finite")
    if delay_ns < 0 or settle_ns <= delay_ns:
        raise MeasurementError(f"settling at {settle_ns:.4g} ns does not follow the bias "
                               f"start at {delay_ns:.4g} ns")
    return (settle_ns - delay_ns) / math.log(1.0 / tolerance)


# ------------------------------------------------------------------
# tones
# ------------------------------------------------------------------

def read_columns(path, columns):
    """Whitespace columns of numbers, every line complete."""
    text = read_text(path)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(f"{path} line {number}: expected {columns} columns, "
                                   f"found {len(fields)}")
        rows.append([parse_number(field, f"{path} line {number}") for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return data


def fundamental(time, values, frequency):
    """Peak amplitude of the tone at frequency, by quadrature over the record."""
    if time.size < MIN_POINTS:
        raise MeasurementError(f"{time.size} points are too few for a tone")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    span = time[-1] - time[0]
    if span * frequency < MIN_CYCLES:
        raise MeasurementError(f"the record holds {span * frequency:.3g} cycles, "
                               f"at least {MIN_CYCLES} are needed")

    # The record is cut to whole cycles, because a part cycle leaks a share
    # of the tone that depends on its phase at the start.
    cycles = math.floor(span * frequency * (1.0 + 1e-9))
    return whole_cycle_amplitude(time, values, frequency, time[0], cycles)


def whole_cycle_amplitude(time, values, frequency, start, cycles):
    """Peak amplitude at frequency over cycles whole cycles from start.

    Akima resampling keeps the fundamental within 0.001 dB at 20 points a cycle.
    """
    count = cycles * POINTS_PER_CYCLE
    grid = start + np.arange(count) / (POINTS_PER_CYCLE * frequency)
    phase = np.exp(-2j * np.pi * np.arange(count) / POINTS_PER_CYCLE)
    return 2.0 * abs(np.dot(Akima1DInterpolator(time, values)(grid), phase)) / count


def voltage_gain_db(time, inputs, outputs, frequency):
    amplitude_in = fundamental(time, inputs, frequency)
    amplitude_out = fundamental(time, outputs, frequency)
    if amplitude_in <= 0 or amplitude_out <= 0:
        raise MeasurementError("a tone amplitude is zero")
    return 20.0 * math.log10(amplitude_out / amplitude_in)


def tone_gains(path, frequency_hz):
    """(level in dBm, gain in dB) for each level of a model record in ns."""
    data = read_columns(path, 4)
    gains = []
    for level in np.unique(data[:, 1]):
        rows = data[data[:, 1] == level]
        gains.append((float(level), voltage_gain_db(rows[:, 0] * 1e-9, rows[:, 2], rows[:, 3],
                                                    frequency_hz)))
    return gains


def p1db_from_gains(gains):
    """Input level at which the gain has fallen 1 dB below that of the lowest level."""
    if len(gains) < 3:
        raise MeasurementError(f"{len(gains)} levels are too few for a 1 dB point")
    levels = np.array([level for level, _ in gains])
    values = np.array([gain for _, gain in gains])
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels do not increase")
    drop = values[0] - values
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise MeasurementError(f"the gain falls only {drop.max():.3g} dB up to "
                               f"{levels[-1]:.4g} dBm")
    k = beyond[0]
    if k == 0:
        raise MeasurementError("the lowest level is already compressed")
    return levels[k - 1] + (1.0 - drop[k - 1]) * (levels[k] - levels[k - 1]) / (drop[k] - drop[k - 1])


def read_tone_plan(path):
    """(frequency, level, window start, window end) of each tone of a tones.cfg."""
    text = read_text(path)
    plan = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5 or fields[0] != f"tone_{len(plan) + 1}":
            raise MeasurementError(f"{path} line {number}: expected 'tone_{len(plan) + 1} frequency "
                                   "level from to'")
        values = [parse_number(field, f"{path} line {number}") for field in fields[1:]]
        if values[0] <= 0 or values[3] <= values[2]:
            raise MeasurementError(f"{path} line {number}: needs a positive frequency and to after from")
        plan.append(tuple(values))
    if not plan:
        raise MeasurementError(f"{path}: no tone")
    return plan


def window_gain_db(time, source, output, frequency, start, stop):
    """Gain of output over the available voltage of an open-circuit source
    (half its amplitude) between start and stop, a whole number of cycles."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < MIN_CYCLES:
        raise MeasurementError(f"the window holds {cycles:.6g} cycles, a whole number of at least "
                               f"{MIN_CYCLES} is needed")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the record from {time[0]:.4g} to {time[-1]:.4g} s does not cover "
                               f"the window {start:.4g} to {stop:.4g} s")
    inside = time[(time >= start) & (time <= stop)]
    steps = np.diff(np.concatenate(([start], inside, [stop])))
    if np.max(steps) > 1.0 / (MIN_POINTS * frequency):
        raise MeasurementError(f"the window is sampled more coarsely than {MIN_POINTS} points a cycle")

    amplitudes = [whole_cycle_amplitude(time, values, frequency, start, int(round(cycles)))
                  for values in (source, output)]
    if min(amplitudes) <= 0:
        raise MeasurementError("a tone amplitude is zero")
    return 20.0 * math.log10(2.0 * amplitudes[1] / amplitudes[0])


# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------

def gain_error_db(pairs):
    """Worst absolute difference of (model, transistor) gain pairs."""
    if not pairs:
        raise MeasurementError("no gain pair to compare")
    worst = 0.0
    for model_db, transistor_db in pairs:
        if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
            raise MeasurementError("a gain is not finite")
        worst = max(worst, abs(model_db - transistor_db))
    return worst


def settle_error_pct(model_ns, transistor_ns):
    """Model's settling time off the transistors', as a share of theirs."""
    if not (math.isfinite(model_ns) and math.isfinite(transistor_ns)) or transistor_ns <= 0:
        raise MeasurementError("settling times must be finite and the transistors' positive")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns
