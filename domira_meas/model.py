# ------------------------------------------------------------------
# model.py : behavioural model fitting and comparison
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from domira_meas import MeasurementError
from domira_meas.readers import parse_number, read_text

FIGURE           = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PARAMETER_NAMES  = ("GAIN_DB", "NF_DB", "P1DB_IN_DBM", "IDD_ON_A", "IDD_OFF_A",
                    "BIAS_DELAY_NS", "SETTLE_TAU_NS")
SETTLE_TOLERANCE = 0.02
MIN_CYCLES       = 4
MIN_POINTS       = 20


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

def tanh_drive_1db():
    """Drive u at which the fundamental of tanh(u sin) has fallen 1 dB from u."""
    phase = np.linspace(0.0, 2.0 * np.pi, 4096, endpoint=False)

    def compression(drive):
        fundamental = 2.0 * np.mean(np.tanh(drive * np.sin(phase)) * np.sin(phase))
        return fundamental / drive - 10.0 ** (-1.0 / 20.0)

    return brentq(compression, 0.1, 3.0, xtol=1e-12)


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
    phase = 2.0 * np.pi * frequency * time
    in_phase = np.trapezoid(values * np.cos(phase), time)
    quadrature = np.trapezoid(values * np.sin(phase), time)
    return 2.0 * math.hypot(in_phase, quadrature) / span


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
