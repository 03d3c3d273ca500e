# ------------------------------------------------------------------
# test_settle.py : wake-up settling time and supply power
# ------------------------------------------------------------------

import numpy as np
import pytest

from domira_meas import MeasurementError
from domira_meas.settle import measure

SETUP = {
    "vdd_v":          1.8,
    "clock_period_s": 31.25e-9,
    "tolerance":      0.02,
    "final_window_s": 0.5e-6,
}
NAMES   = ["time", "v(en)", "isupply"]
LEVEL   = 4.3e-3
TAU     = 150e-9
T_EN    = 0.2e-6
END     = 2.5e-6
PERIOD  = SETUP["clock_period_s"]
SPIKE   = 40e-3
SPIKE_S = 0.4e-9


def time_axis(end=END):
    rng = np.random.default_rng(11)
    mean = 0.05e-9
    time = np.concatenate(([0.0], np.cumsum(mean * (0.6 + 0.8 * rng.random(int(end / mean * 1.2))))))
    return np.append(time[time < end], end)


def ramp(time, edges, levels):
    """EN through the given levels, each change taking 1 ns centred on its edge."""
    points, values = [0.0], [levels[0]]
    for edge, before, after in zip(edges, levels, levels[1:]):
        points += [edge - 0.5e-9, edge + 0.5e-9]
        values += [before, after]
    return np.interp(time, points + [END], values + [levels[-1]])


def wake_up(time, t_en=T_EN, tau=TAU, level=LEVEL):
    since = np.clip(time - t_en, 0, None)
    return level * (1 - np.exp(-since / tau))


def spikes(time, t_en=T_EN):
    """One triangular spike on every clock edge after EN, as the logic buffers draw."""
    phase = np.where(time >= t_en, (time - t_en) % PERIOD, PERIOD)
    return SPIKE * np.clip(1 - np.abs(phase - SPIKE_S / 2) / (SPIKE_S / 2), 0, None)


def write_run(folder, writers, time, enable, current, setup=SETUP):
    writers.config(folder / "settle.cfg", setup)
    writers.wrdata(folder / "settle.dat", NAMES, [time, enable, current])
    return folder / "settle.cfg", folder / "settle.dat"


# ------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------

def test_exponential(tmp_path, writers, run_meas):
    time = time_axis()
    write_run(tmp_path, writers, time, ramp(time, [T_EN], [0, 1.8]), wake_up(time))
    result = run_meas("settle", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = result.figures
    assert list(values) == ["settle_us", "supply_power_mw", "final_ma"]
    assert values["settle_us"] == pytest.approx(TAU * np.log(1 / 0.02) * 1e6, abs=0.002)
    assert values["supply_power_mw"] == pytest.approx(1.8 * LEVEL * 1e3, rel=1e-4)
    assert values["final_ma"] == pytest.approx(LEVEL * 1e3, rel=1e-4)


def test_wake_up_in_ngspice(run_ngspice, run_meas):
    folder = run_ngspice("wakeup_settle_tran.sp")
    result = run_meas("settle", folder=folder)
    assert result.returncode == 0, result.stderr
    final = LEVEL + SPIKE * SPIKE_S / 2 / PERIOD
    assert result.figures["final_ma"] == pytest.approx(final * 1e3, rel=1e-3)
    assert result.figures["supply_power_mw"] == pytest.approx(1.8 * final * 1e3, rel=1e-3)
    assert result.figures["settle_us"] == pytest.approx(TAU * np.log(LEVEL / (0.02 * final)) * 1e6,
                                                        abs=0.002)


def test_clock_spikes_are_averaged(tmp_path, writers):
    # the spikes raise the settled current by their mean, which narrows the band's distance
    time = time_axis()
    current = wake_up(time) + spikes(time)
    values = dict(measure(*write_run(tmp_path, writers, time, ramp(time, [T_EN], [0, 1.8]), current)))
    final = LEVEL + SPIKE * SPIKE_S / 2 / PERIOD
    assert values["final_ma"] == pytest.approx(final * 1e3, rel=1e-3)
    assert values["settle_us"] == pytest.approx(TAU * np.log(LEVEL / (0.02 * final)) * 1e6, abs=0.002)
    assert np.max(current[time > END - 0.5e-6]) > 2 * final


def test_rising_edge_after_falling_edge(tmp_path, writers):
    # EN starts high and falls before the rising edge that wakes the circuit
    t_en = 0.4e-6
    time = time_axis()
    enable = ramp(time, [0.1e-6, t_en], [1.8, 0, 1.8])
    values = dict(measure(*write_run(tmp_path, writers, time, enable, wake_up(time, t_en=t_en))))
    assert values["settle_us"] == pytest.approx(TAU * np.log(1 / 0.02) * 1e6, abs=0.002)


def test_scaled_current(tmp_path, writers):
    time = time_axis()
    enable = ramp(time, [T_EN], [0, 1.8])
    values = dict(measure(*write_run(tmp_path, writers, time, enable, 2 * wake_up(time))))
    assert values["final_ma"] == pytest.approx(2 * LEVEL * 1e3, rel=1e-4)
    assert values["settle_us"] == pytest.approx(TAU * np.log(1 / 0.02) * 1e6, abs=0.002)


# ------------------------------------------------------------------
# last excursion, before or after a dip
# ------------------------------------------------------------------

@pytest.mark.parametrize("dip_start, dip_end, expected", [
    (0.1e-6, 0.15e-6, TAU * np.log(1 / 0.02)),
    (1.2e-6, 1.3e-6, 1.3e-6 + 0.3 * PERIOD),
], ids=["dip_before_settling", "dip_after_settling"])
def test_last_excursion(tmp_path, writers, dip_start, dip_end, expected):
    # a 10% dip leaves the 2% band for as long as the one-period average overlaps it by 20%
    time = time_axis()
    since = time - T_EN
    current = wake_up(time) - 0.1 * LEVEL * ((since >= dip_start) & (since < dip_end))
    values = dict(measure(*write_run(tmp_path, writers, time, ramp(time, [T_EN], [0, 1.8]), current)))
    assert values["settle_us"] == pytest.approx(expected * 1e6, abs=0.002)


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

def good_run(folder, writers, **change):
    time = time_axis()
    return write_run(folder, writers, time, ramp(time, [T_EN], [0, 1.8]), wake_up(time),
                     dict(SETUP, **change))


@pytest.mark.parametrize("name", ["settle.cfg", "settle.dat"])
def test_missing_file(tmp_path, writers, run_meas, expect_failure, name):
    good_run(tmp_path, writers)
    (tmp_path / name).unlink()
    expect_failure(run_meas("settle", folder=tmp_path), rf"{name}: no such file")


@pytest.mark.parametrize("name", ["settle.cfg", "settle.dat"])
def test_empty_file(tmp_path, writers, run_meas, expect_failure, name):
    good_run(tmp_path, writers)
    (tmp_path / name).write_text(" \n")
    expect_failure(run_meas("settle", folder=tmp_path), rf"{name}: file is empty")


@pytest.mark.parametrize("name, line, text, pattern", [
    ("settle.cfg", 2, "clock_period_s", r"line 2: expected 'key value'"),
    ("settle.cfg", 3, "tolerance 2%", r"line 3: '2%' is not a number"),
    ("settle.dat", 500, " 1.0e-7 0.0 1.0e-3 0.0", r"line 500: expected 3 numbers"),
    ("settle.dat", 700, " 1.0e-7 0.0 -", r"line 700: '-' is not a number"),
], ids=["cfg_no_value", "cfg_percent", "dat_long_row", "dat_dash"])
def test_garbled_line(tmp_path, writers, run_meas, expect_failure, name, line, text, pattern):
    good_run(tmp_path, writers)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[line - 1] = text
    path.write_text("\n".join(lines) + "\n")
    expect_failure(run_meas("settle", folder=tmp_path), pattern)


def test_falling_enable(tmp_path, writers):
    time = time_axis()
    files = write_run(tmp_path, writers, time, ramp(time, [T_EN], [1.8, 0]), wake_up(time))
    with pytest.raises(MeasurementError, match=r"EN never rises through vdd/2"):
        measure(*files)


def test_negative_current(tmp_path, writers):
    time = time_axis()
    files = write_run(tmp_path, writers, time, ramp(time, [T_EN], [0, 1.8]), -wake_up(time))
    with pytest.raises(MeasurementError, match=r"is not positive"):
        measure(*files)


def test_never_outside_band(tmp_path, writers):
    time = time_axis()
    files = write_run(tmp_path, writers, time, ramp(time, [T_EN], [0, 1.8]),
                      np.full(time.shape, LEVEL))
    with pytest.raises(MeasurementError, match=r"never outside the band after EN"):
        measure(*files)


def test_still_settling(tmp_path, writers):
    time = time_axis()
    files = write_run(tmp_path, writers, time, ramp(time, [T_EN], [0, 1.8]),
                      wake_up(time, tau=1e-6))
    with pytest.raises(MeasurementError, match=r"run is too short to settle"):
        measure(*files)


@pytest.mark.parametrize("change, pattern", [
    ({"tolerance": 0.0}, r"tolerance must lie between 0 and 1"),
    ({"final_window_s": 10e-9}, r"final_window_s must be at least one clock_period_s"),
    ({"final_window_s": 2.4e-6}, r"too short for final_window_s"),
    ({"vdd_v": -1.8}, r"vdd_v must be positive"),
], ids=["zero_tolerance", "short_window", "long_window", "negative_vdd"])
def test_bad_setup(tmp_path, writers, change, pattern):
    with pytest.raises(MeasurementError, match=pattern):
        measure(*good_run(tmp_path, writers, **change))


def test_extra_column(tmp_path, writers):
    time = time_axis()
    writers.config(tmp_path / "settle.cfg", SETUP)
    writers.wrdata(tmp_path / "settle.dat", NAMES + ["v(ready)"],
                   [time, ramp(time, [T_EN], [0, 1.8]), wake_up(time), time * 0])
    with pytest.raises(MeasurementError, match=r"expected time, EN and supply current"):
        measure(tmp_path / "settle.cfg", tmp_path / "settle.dat")
