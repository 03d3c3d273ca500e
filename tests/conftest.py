# ------------------------------------------------------------------
# conftest.py : shared fixtures for the measurement tests
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
FIGURE = re.compile(r"([A-Za-z0-9_]+) = ([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)")


# ------------------------------------------------------------------
# ngspice and the command line
# ------------------------------------------------------------------

@pytest.fixture
def run_ngspice(tmp_path):
    """Run a committed deck in batch mode inside tmp_path, which receives its outputs."""
    def run(deck):
        result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
        # ngspice exits 0 after an error in .control, so its output is read as well
        log = result.stdout + result.stderr
        assert result.returncode == 0, log
        assert "error" not in log.lower(), log
        return tmp_path
    return run


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def run_meas():
    """Run python3 -m domira_meas from the project root, as the post scripts do."""
    def run(kind, *files, folder=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        result = subprocess.run([sys.executable, "-m", "domira_meas", kind, *map(str, files)],
                                cwd=ROOT, env=environment, capture_output=True, text=True,
                                timeout=60)
        result.figures = parse_figures(result.stdout) if result.returncode == 0 else None
        return result
    return run


def assert_fails(result, pattern):
    """A failure is one line on stderr, nothing on stdout and a non-zero exit."""
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert re.search(pattern, lines[0]), lines[0]


@pytest.fixture
def expect_failure():
    return assert_fails


# ------------------------------------------------------------------
# synthetic inputs in the layouts that ngspice writes
# ------------------------------------------------------------------

def write_wrdata(path, names, columns):
    """wrdata with wr_singlescale and wr_vecnames: a name row, then one row per point."""
    columns = np.column_stack(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in columns]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_config(path, values):
    Path(path).write_text("".join(f"{key} {value!r}\n" for key, value in values.items()))
    return Path(path)


def write_touchstone(path, frequency, s, unit="Hz", form="RI"):
    """2-port Touchstone as wrs2p writes it, with the unit and format chosen."""
    scale = {"Hz": 1, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9}[unit]
    lines = ["!2-port S-parameter file", f"# {unit} S {form} R 50"]
    for f, matrix in zip(frequency, s):
        fields = [f"{f / scale:.9e}"]
        for value in (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]):
            if form == "RI":
                pair = (value.real, value.imag)
            elif form == "MA":
                pair = (abs(value), np.degrees(np.angle(value)))
            else:
                pair = (20 * np.log10(abs(value)), np.degrees(np.angle(value)))
            fields += [f"{part:.9e}" for part in pair]
        lines.append(" " + "  ".join(fields))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture
def writers():
    class Writers:
        wrdata = staticmethod(write_wrdata)
        config = staticmethod(write_config)
        touchstone = staticmethod(write_touchstone)
    return Writers
