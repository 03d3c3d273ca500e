# ------------------------------------------------------------------
# settle.py : wake-up settling time and settled supply power
# ------------------------------------------------------------------

import numpy as np

from domira_meas import MeasurementError
from domira_meas.readers import read_config, read_wrdata, require

CONFIG_KEYS       = ("vdd_v", "clock_period_s", "tolerance", "final_window_s")
POINTS_PER_PERIOD = 32


def read_setup(path):
    setup = read_config(path, CONFIG_KEYS)
    require(setup["vdd_v"] > 0, path, "vdd_v must be positive")
    require(setup["clock_period_s"] > 0, path, "clock_period_s must be positive")
    require(0 < setup["tolerance"] < 1, path, "tolerance must lie between 0 and 1")
    require(setup["final_window_s"] >= setup["clock_period_s"], path,
            "final_window_s must be at least one clock_period_s")
    return setup


def rising_crossing(time, voltage, threshold, path):
    above = voltage >= threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if edges.size == 0:
        raise MeasurementError(f"{path}: EN never rises through vdd/2 = {threshold:.4g} V")
    i = edges[0]
    return time[i] + (threshold - voltage[i]) * (time[i + 1] - time[i]) / (voltage[i + 1] - voltage[i])


def measure(config_path, data_path):
    setup = read_setup(config_path)
    vectors, data = read_wrdata(data_path, "time")
    if len(vectors) != 2:
        raise MeasurementError(f"{data_path} line 1: expected time, EN and supply current, "
                               f"found {len(vectors) + 1} columns")
    time, enable, current = data.T
    period = setup["clock_period_s"]
    window = setup["final_window_s"]
    t_en = rising_crossing(time, enable, setup["vdd_v"] / 2, data_path)
    if time[-1] - t_en < window + period:
        raise MeasurementError(f"{data_path}: run ends {time[-1] - t_en:.4g} s after EN, "
                               "too short for final_window_s and one clock period")

    # Average over one clock period as the difference of the running charge, which is exact
    # for the piecewise-linear transient and does not alias the narrow clock-edge spikes.
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    step = period / POINTS_PER_PERIOD
    grid = np.arange(time[0] + period / 2, time[-1] - period / 2, step)
    average = (np.interp(grid + period / 2, time, charge)
               - np.interp(grid - period / 2, time, charge)) / period

    # settled value
    final = (charge[-1] - np.interp(time[-1] - window, time, charge)) / window
    if final <= 0:
        raise MeasurementError(f"{data_path}: settled supply current {final:.4g} A is not "
                               "positive (write it as a positive number)")

    # last excursion after EN
    band = setup["tolerance"] * final
    error = np.abs(average - final) - band
    after = grid >= t_en
    outside = np.nonzero(after & (error > 0))[0]
    if outside.size == 0:
        raise MeasurementError(f"{data_path}: supply current is never outside the band after "
                               "EN rises, but it must start from zero")
    last = outside[-1]
    if grid[last] > time[-1] - window:
        raise MeasurementError(f"{data_path}: supply current is still outside the band inside "
                               "the final window, so the run is too short to settle")
    settled = grid[last] + step * error[last] / (error[last] - error[last + 1])

    return [("settle_us", (settled - t_en) * 1e6),
            ("supply_power_mw", setup["vdd_v"] * final * 1e3),
            ("final_ma", final * 1e3)]
