# ------------------------------------------------------------------
# spur.py : clock spur power at RF_OUT from one DFT bin
# ------------------------------------------------------------------

import math

import numpy as np

from domira_meas import MeasurementError
from domira_meas.readers import read_config, read_wrdata, require

CONFIG_KEYS = ("vdd_v", "clock_period_s", "frequency_hz", "load_ohm",
               "bypass_start_s", "bypass_stop_s", "ready_start_s", "ready_stop_s")
VECTORS     = ["v(ready)", "v(rf_out)"]
WHOLE       = 1e-6
MIN_POINTS  = 20


def whole(value):
    return abs(value - round(value)) <= WHOLE * max(1.0, abs(value))


def read_setup(path):
    setup = read_config(path, CONFIG_KEYS)
    for key in ("vdd_v", "clock_period_s", "frequency_hz", "load_ohm"):
        require(setup[key] > 0, path, f"{key} must be positive")
    for window in ("bypass", "ready"):
        start, stop = setup[f"{window}_start_s"], setup[f"{window}_stop_s"]
        require(stop > start, path, f"{window} window ends before it starts")
        periods = (stop - start) / setup["clock_period_s"]
        require(whole(periods) and round(periods) >= 1, path,
                f"{window} window is {periods:.6g} clock periods, not a whole number")
        cycles = (stop - start) * setup["frequency_hz"]
        require(whole(cycles), path,
                f"{window} window holds {cycles:.6g} cycles of frequency_hz, not a whole number")
    require(setup["bypass_stop_s"] <= setup["ready_start_s"], path,
            "bypass window must end before the ready window starts")
    return setup


# ------------------------------------------------------------------
# One DFT bin
# ------------------------------------------------------------------

def clip(time, value, start, stop, path):
    """Samples inside [start, stop], with interpolated end points."""
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"{path}: data from {time[0]:.6g} to {time[-1]:.6g} s "
                               f"does not cover the window {start:.6g} to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_value = np.concatenate(([np.interp(start, time, value)], value[inside],
                                    [np.interp(stop, time, value)]))
    return clipped_time, clipped_value


def amplitude(time, value, frequency):
    """Peak amplitude of the component at frequency over the whole span of time.

    The samples are joined by straight lines and each piece is integrated
    exactly against the complex exponential, so uneven transient steps
    give no error of their own. The straight joins still read a tone low,
    by about 0.07 dB at 20 points a cycle.
    """
    omega = 2 * math.pi * frequency
    start, end = time[:-1], time[1:]
    width = end - start
    slope = np.diff(value) / width
    early = np.exp(-1j * omega * start)
    late = np.exp(-1j * omega * end)
    step = 1j * omega
    constant_part = (early - late) / step
    ramp_part = -width * late / step + (early - late) / step**2
    integral = np.sum(value[:-1] * constant_part + slope * ramp_part)
    return 2 * abs(integral) / (time[-1] - time[0])


def power_dbm(peak_volts, load_ohm):
    power = peak_volts**2 / (2 * load_ohm)
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / 1e-3)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def measure(config_path, data_path):
    setup = read_setup(config_path)
    names, data = read_wrdata(data_path, "time")
    if names != VECTORS:
        raise MeasurementError(f"{data_path}: vectors {names}, expected {VECTORS}")
    time, ready, output = data[:, 0], data[:, 1], data[:, 2]

    # READY must rise once, between the two windows
    high = ready >= setup["vdd_v"] / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if high[0] or rises.size != 1 or falls.size != 0:
        raise MeasurementError(f"{data_path}: READY must rise once and stay high, "
                               f"found {rises.size} rises and {falls.size} falls")
    ready_at = time[rises[0] + 1]
    if not setup["bypass_stop_s"] <= ready_at <= setup["ready_start_s"]:
        raise MeasurementError(f"{data_path}: READY rises at {ready_at:.6g} s, outside the gap "
                               f"between the windows ({setup['bypass_stop_s']:.6g} to "
                               f"{setup['ready_start_s']:.6g} s)")

    results = []
    for label, window in (("spur_2432_dbm", "ready"), ("spur_2432_bypass_dbm", "bypass")):
        span_time, span_value = clip(time, output, setup[f"{window}_start_s"],
                                     setup[f"{window}_stop_s"], data_path)
        widest = np.max(np.diff(span_time)) * setup["frequency_hz"]
        if widest > (1 + WHOLE) / MIN_POINTS:
            raise MeasurementError(f"{data_path}: a step of {widest:.3g} cycles in the {window} "
                                   f"window, fewer than {MIN_POINTS} points a cycle")
        peak = amplitude(span_time, span_value, setup["frequency_hz"])
        results.append((label, power_dbm(peak, setup["load_ohm"])))
    results.append(("ready_ns", ready_at * 1e9))
    return results

