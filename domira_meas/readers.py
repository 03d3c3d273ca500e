# ------------------------------------------------------------------
# readers.py : strict readers for configuration and wrdata files
# ------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from domira_meas import MeasurementError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})")
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    return text


def parse_number(field, where):
    if not NUMBER.fullmatch(field):
        raise MeasurementError(f"{where}: '{field}' is not a number")
    return float(field)


# ------------------------------------------------------------------
# key value configuration
# ------------------------------------------------------------------

def read_config(path, required, optional=()):
    text = read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path} line {number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{where}: expected 'key value', found '{line.strip()}'")
        key, field = fields
        if key not in required and key not in optional:
            raise MeasurementError(f"{where}: unknown key '{key}'")
        if key in values:
            raise MeasurementError(f"{where}: key '{key}' is given twice")
        values[key] = parse_number(field, where)

    missing = [key for key in required if key not in values]
    if missing:
        raise MeasurementError(f"{path}: missing key {', '.join(missing)}")
    return values


def require(condition, path, message):
    if not condition:
        raise MeasurementError(f"{path}: {message}")


# ------------------------------------------------------------------
# wrdata with wr_singlescale and wr_vecnames
# ------------------------------------------------------------------

def read_wrdata(path, scale):
    """Return the vector names after the scale and a (rows, columns) array."""
    text = read_text(path)
    lines = text.rstrip().splitlines()
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasurementError(
            f"{path} line 1: expected a header starting with '{scale}' "
            f"(set wr_singlescale and wr_vecnames before wrdata)")
    if len(names) < 2:
        raise MeasurementError(f"{path} line 1: header names no vector")
    if names.count(scale) > 1:
        raise MeasurementError(
            f"{path} line 1: '{scale}' is repeated, so wr_singlescale was not set")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path} line {number}: expected {len(names)} numbers as in the header, "
                f"found {len(fields)} (a vector name with a space, or a second sweep?)")
        rows.append([parse_number(field, f"{path} line {number}") for field in fields])

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 3
        raise MeasurementError(f"{path} line {row}: {scale} does not increase")

    # ngspice can end a run with a step far below the printed precision, which repeats the
    # last time. The earlier of two rows at one scale value is dropped.
    keep = np.append(steps > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"{path}: fewer than two distinct {scale} values")
    return names[1:], data[keep]
