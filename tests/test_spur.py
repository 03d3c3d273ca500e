# ------------------------------------------------------------------
# test_spur.py : clock spur power from one DFT bin
# ------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, assert_fails, parse_figures, write_config, write_wrdata
from domira_meas import MeasurementError
from domira_meas.spur import measure

PERIOD    = 31.25e-9
FREQUENCY = 76 / PERIOD
SETUP = {
    "vdd_v":          1.8,
    "clock_period_s": PERIOD,
    "frequency_hz":   FREQUENCY,
    "load_ohm":       50,
    "bypass_start_s": 400e-9,
    "bypass_stop_s":  400e-9 + 8 * PERIOD,
    "ready_start_s":  1000e-9,
    "ready_stop_s":   1000e-9 + 8 * PERIOD,
}
NAMES    = ["time", "v(ready)", "v(rf_out)"]
READY_AT = 750e-9


def dbm(peak):
    return 10 * math.log10(peak**2 / 2 / 50 / 1e-3)


def uneven_time(end):
    """Transient steps between 5 and 20 ps, as ngspice takes them."""
    rng = np.random.default_rng(5)
    steps = 5e-12 + 15e-12 * rng.random(int(end / 5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


def waveform(bypass_peak, ready_peak, ready_at=READY_AT, end=None):
    """A spur of one amplitude before READY and another after, with an
    offset and the next clock harmonic on top, neither of which may count."""
    end = SETUP["ready_stop_s"] + 2e-9 if end is None else end
    time = uneven_time(end)
    peak = np.where(time < ready_at, bypass_peak, ready_peak)
    output = (peak * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
              + 3e-3 * np.cos(2 * np.pi * 77 / PERIOD * time)
              + 2e-3)
    ready = np.clip((time - ready_at) / 100e-12, 0, 1) * SETUP["vdd_v"]
    return time, ready, output


def write_case(folder, bypass_peak=1e-3, ready_peak=1e-5, setup=None, **options):
    config = write_config(folder / "spur.cfg", SETUP if setup is None else setup)
    data = write_wrdata(folder / "spur.dat", NAMES, waveform(bypass_peak, ready_peak, **options))
    return config, data


def figures(results):
    return dict(results)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_known_spur_in_each_window(tmp_path):
    result = figures(measure(*write_case(tmp_path, bypass_peak=1e-3, ready_peak=1e-5)))
    assert result["spur_2432_bypass_dbm"] == pytest.approx(dbm(1e-3), abs=0.1)
    assert result["spur_2432_dbm"] == pytest.approx(dbm(1e-5), abs=0.1)
    assert result["ready_ns"] == pytest.approx(READY_AT * 1e9, abs=0.1)


def test_windows_in_both_orders(tmp_path):
    result = figures(measure(*write_case(tmp_path, bypass_peak=1e-5, ready_peak=1e-3)))
    assert result["spur_2432_bypass_dbm"] == pytest.approx(dbm(1e-5), abs=0.1)
    assert result["spur_2432_dbm"] == pytest.approx(dbm(1e-3), abs=0.1)


def test_double_amplitude_gives_six_db(tmp_path):
    one = figures(measure(*write_case(tmp_path, ready_peak=1e-4)))
    two = figures(measure(*write_case(tmp_path, ready_peak=2e-4)))
    assert two["spur_2432_dbm"] - one["spur_2432_dbm"] == pytest.approx(6.02, abs=0.02)


def test_neighbour_harmonic_alone_reads_far_below(tmp_path):
    result = figures(measure(*write_case(tmp_path, bypass_peak=0, ready_peak=0)))
    assert result["spur_2432_dbm"] < dbm(3e-3) - 60


# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

@pytest.mark.parametrize("key, value, message", [
    ("ready_stop_s", 1000e-9 + 7.5 * PERIOD, "not a whole number"),
    ("bypass_stop_s", 400e-9 + 8 * PERIOD + 0.1e-9, "not a whole number"),
    ("frequency_hz", 2.45e9, "cycles of frequency_hz"),
    ("load_ohm", 0, "must be positive"),
    ("ready_start_s", 500e-9, "must end before"),
])
def test_bad_setup_fails(tmp_path, key, value, message):
    setup = dict(SETUP)
    setup[key] = value
    if key == "ready_start_s":
        setup["ready_stop_s"] = value + 8 * PERIOD
    with pytest.raises(MeasurementError, match=message):
        measure(*write_case(tmp_path, setup=setup))


def test_ready_inside_window_fails(tmp_path):
    with pytest.raises(MeasurementError, match="outside the gap"):
        measure(*write_case(tmp_path, ready_at=1100e-9))


def test_ready_never_rises_fails(tmp_path):
    with pytest.raises(MeasurementError, match="rise once"):
        measure(*write_case(tmp_path, ready_at=2e-6))


def test_short_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not cover"):
        measure(*write_case(tmp_path, end=SETUP["ready_stop_s"] - 1e-9))


def test_coarse_steps_fail(tmp_path):
    config = write_config(tmp_path / "spur.cfg", SETUP)
    time, ready, output = waveform(1e-3, 1e-5)
    coarse = np.arange(time.size) % 5 == 0
    coarse[-1] = True
    data = write_wrdata(tmp_path / "spur.dat", NAMES,
                        (time[coarse], ready[coarse], output[coarse]))
    with pytest.raises(MeasurementError, match="points a cycle"):
        measure(config, data)


def test_garbled_data_fails(tmp_path):
    config, data = write_case(tmp_path)
    lines = data.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        measure(config, data)


def test_wrong_vectors_fail(tmp_path):
    config = write_config(tmp_path / "spur.cfg", SETUP)
    data = write_wrdata(tmp_path / "spur.dat", ["time", "v(rf_out)", "v(ready)"],
                        waveform(1e-3, 1e-5))
    with pytest.raises(MeasurementError, match="expected"):
        measure(config, data)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def run_spur(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "domira_meas", "spur", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_command_line_reads_signoff_folder(tmp_path):
    write_case(tmp_path)
    result = run_spur(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["spur_2432_dbm"] == pytest.approx(dbm(1e-5), abs=0.1)


def test_command_line_missing_file_fails(tmp_path):
    result = run_spur(tmp_path / "spur.cfg", tmp_path / "spur.dat")
    assert_fails(result, "no such file")
