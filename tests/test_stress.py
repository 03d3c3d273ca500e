# ------------------------------------------------------------------
# test_stress.py : input power at M2's peak-voltage rating
# ------------------------------------------------------------------

import numpy as np
import pytest

from domira_meas import MeasurementError
from domira_meas.stress import measure, power_at_limit

SETUP = {
    "f0_hz":        1e9,
    "p_start_dbm":  -10.0,
    "p_step_db":    2.0,
    "steps":        4,
    "t_step_s":     10e-9,
    "t_skip_s":     2e-9,
    "r_source_ohm": 50.0,
    "r_load_ohm":   50.0,
}
POWER = [-10.0, -8.0, -6.0, -4.0]


# ------------------------------------------------------------------
# crossing of the limit
# ------------------------------------------------------------------

def test_known_answer():
    assert power_at_limit(POWER, [1.5, 1.7, 1.9, 2.1], 1.95) == pytest.approx(-5.5)


@pytest.mark.parametrize("peak, expected", [
    ([1.5, 2.0, 1.8, 2.2], -8.2),
    ([1.5, 1.8, 2.0, 2.2], -6.5),
])
def test_first_crossing(peak, expected):
    assert power_at_limit(POWER, peak, 1.95) == pytest.approx(expected)


@pytest.mark.parametrize("peak, pattern", [
    ([1.5, 1.6, 1.7, 1.8], "stays under"),
    ([2.0, 2.1, 2.2, 2.3], "first step"),
    ([1.5, np.nan, 1.7, 2.3], "not finite"),
])
def test_no_crossing(peak, pattern):
    with pytest.raises(MeasurementError, match=pattern):
        power_at_limit(POWER, peak, 1.95)


def test_power_must_rise():
    with pytest.raises(MeasurementError, match="does not increase"):
        power_at_limit([-10, -6, -8, -4], [1.5, 1.7, 1.9, 2.1], 1.95)


# ------------------------------------------------------------------
# from a compression run's files
# ------------------------------------------------------------------

def write_run(folder, writers, vector="vds_m2_peak"):
    """Peak of step k is 1.2 + 0.2 k volts around a 1 V mean."""
    end = SETUP["steps"] * SETUP["t_step_s"]
    time = np.linspace(0, end, round(end * 40 * SETUP["f0_hz"]) + 1)
    step = np.minimum((time // SETUP["t_step_s"]).astype(int), SETUP["steps"] - 1)
    wave = np.sin(2 * np.pi * SETUP["f0_hz"] * time + 0.4)
    columns = [time, 0.1 * wave, 1.0 + (0.2 + 0.2 * step) * wave]
    config = writers.config(folder / "compression.cfg", SETUP)
    data = writers.wrdata(folder / "compression.dat", ["time", "v(rf_out)", vector], columns)
    return config, data


def test_files_known_answer(tmp_path, writers):
    config, data = write_run(tmp_path, writers)
    assert measure(config, data, 1.5) == pytest.approx(-7.0, abs=0.05)
    assert measure(config, data, 1.7) == pytest.approx(-5.0, abs=0.05)


def test_files_without_peak(tmp_path, writers):
    config, data = write_run(tmp_path, writers, vector="v(xdut.d)")
    with pytest.raises(MeasurementError, match="no vector 'vds_m2_peak'"):
        measure(config, data, 1.5)


def test_missing_file(tmp_path, writers):
    config, data = write_run(tmp_path, writers)
    data.unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        measure(config, data, 1.5)


def test_garbled_line(tmp_path, writers):
    config, data = write_run(tmp_path, writers)
    lines = data.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 51"):
        measure(config, data, 1.5)
