# ------------------------------------------------------------------
# settle.py : settling after cold wake-up and re-enable
# ------------------------------------------------------------------

import numpy as np

from domira_meas import MeasurementError
from domira_meas.readers import read_config, read_wrdata, require

CONFIG_KEYS       = ("vdd_v", "clock_period_s", "tolerance", "final_window_s", "enable_edges")
OPTIONAL_KEYS     = ("held_s",)
POINTS_PER_PERIOD = 32


def read_setup(path):
    setup = read_config(path, CONFIG_KEYS, OPTIONAL_KEYS)
    require(setup["vdd_v"] > 0, path, "vdd_v must be positive")
    require(setup["clock_period_s"] > 0, path, "clock_period_s must be positive")
    require(0 < setup["tolerance"] < 1, path, "tolerance must lie between 0 and 1")
    require(setup["final_window_s"] >= setup["clock_period_s"], path,
            "final_window_s must be at least one clock_period_s")
    require(setup["enable_edges"] >= 2 and setup["enable_edges"] == int(setup["enable_edges"]),
            path, "enable_edges must be a whole number of at least 2")
    setup["enable_edges"] = int(setup["enable_edges"])
    setup.setdefault("held_s", np.inf)
    require(setup["held_s"] > setup["final_window_s"], path,
            "held_s must be longer than final_window_s")
    return setup


def crossings(time, voltage, threshold):
    """Interpolated times at which voltage rises and falls through threshold."""
    above = voltage >= threshold

    def at(edges):
        return time[edges] + ((threshold - voltage[edges]) * (time[edges + 1] - time[edges])
                              / (voltage[edges + 1] - voltage[edges]))

    rising = at(np.nonzero(~above[:-1] & above[1:])[0])
    falling = at(np.nonzero(above[:-1] & ~above[1:])[0])
    return rising, falling


def supply_charge(time, current):
    """Running integral of the supply current, trapezoidal, from the first sample."""
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))


def enabled_spans(time, enable, setup, path):
    """(rise, end) of every span with EN high, the last one running to the end of the run."""
    threshold = setup["vdd_v"] / 2
    if enable[0] >= threshold:
        raise MeasurementError(f"{path}: EN starts high, so the first edge is not a cold wake-up")
    rising, falling = crossings(time, enable, threshold)
    if rising.size != setup["enable_edges"]:
        raise MeasurementError(f"{path}: EN rises through vdd/2 = {threshold:.4g} V "
                               f"{rising.size} times, enable_edges is {setup['enable_edges']}")
    if falling.size != rising.size - 1:
        raise MeasurementError(f"{path}: EN falls {falling.size} times between "
                               f"{rising.size} rising edges, expected {rising.size - 1}")
    return list(zip(rising, np.append(falling, time[-1])))


# ------------------------------------------------------------------
# one enabled span
# ------------------------------------------------------------------

def settling(charge, time, rise, end, setup, label, path):
    """Settling time after rise and the settled current, both from the span up to end."""
    period = setup["clock_period_s"]
    window = setup["final_window_s"]
    if end - rise < window + period:
        raise MeasurementError(f"{path}: {label} span lasts {end - rise:.4g} s after EN, "
                               "too short for final_window_s and one clock period")

    # Average over one clock period as the difference of the running charge, which is exact
    # for the piecewise-linear transient and does not alias the narrow clock-edge spikes.
    # The grid stays inside the span, so a falling EN never enters an average.
    step = period / POINTS_PER_PERIOD
    grid = np.arange(rise, end - period / 2, step)
    grid = grid[grid - period / 2 >= time[0]]
    average = (np.interp(grid + period / 2, time, charge)
               - np.interp(grid - period / 2, time, charge)) / period

    # settled value
    final = (np.interp(end, time, charge) - np.interp(end - window, time, charge)) / window
    if final <= 0:
        raise MeasurementError(f"{path}: {label} settled supply current {final:.4g} A is not "
                               "positive (write it as a positive number)")

    # last excursion after EN
    error = np.abs(average - final) - setup["tolerance"] * final
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        raise MeasurementError(f"{path}: {label} supply current is never outside the band "
                               "after EN rises, but it must start from zero")
    last = outside[-1]
    if grid[last] > end - window or last + 1 >= grid.size:
        raise MeasurementError(f"{path}: {label} supply current is still outside the band "
                               "inside the final window, so the span is too short to settle")
    settled = grid[last] + step * error[last] / (error[last] - error[last + 1])
    return settled - rise, final


def measure(config_path, data_path):
    setup = read_setup(config_path)
    vectors, data = read_wrdata(data_path, "time")
    if len(vectors) != 2:
        raise MeasurementError(f"{data_path} line 1: expected time, EN and supply current, "
                               f"found {len(vectors) + 1} columns")
    time, enable, current = data.T
    spans = enabled_spans(time, enable, setup, data_path)
    charge = supply_charge(time, current)

    # The first edge is the cold wake-up and the last one the re-enable. An edge between
    # them is cut short on purpose (EN falls just after READY, or a short drop follows),
    # so it gives a peak only, unless its span lasts held_s, when it is settled as well.
    cold, cold_final = settling(charge, time, *spans[0], setup, "cold wake-up", data_path)
    again, again_final = settling(charge, time, *spans[-1], setup, "re-enable", data_path)
    if abs(again_final - cold_final) > setup["tolerance"] * cold_final:
        raise MeasurementError(f"{data_path}: the re-enable settles at {again_final * 1e3:.4g} mA "
                               f"and the cold wake-up at {cold_final * 1e3:.4g} mA, further apart "
                               "than the tolerance")
    middle = []
    for number, (rise, end) in enumerate(spans[1:-1], start=2):
        if end - rise >= setup["held_s"]:
            settled, final = settling(charge, time, rise, end, setup, f"edge {number}", data_path)
            middle.append((number, settled))

    peaks = [np.max(current[(time >= rise) & (time <= end)], initial=-np.inf)
             for rise, end in spans]

    worst = max([cold, again] + [settled for _, settled in middle])
    results = [("settle_us", worst * 1e6),
               ("settle_cold_us", cold * 1e6),
               ("settle_reenable_us", again * 1e6)]
    results += [(f"settle_edge{number}_us", settled * 1e6) for number, settled in middle]
    results += [("supply_power_mw", setup["vdd_v"] * cold_final * 1e3),
                ("final_ma", cold_final * 1e3)]
    results += [(f"peak_edge{number}_ma", peak * 1e3) for number, peak in enumerate(peaks, start=1)]
    results += [("peak_ratio", max(peaks) / cold_final)]
    return results
