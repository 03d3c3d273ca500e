# ------------------------------------------------------------------
# startup.py : READY, BYPASS and POWER_GOOD over supply ramps
# ------------------------------------------------------------------

import numpy as np

from domira_meas import MeasurementError
from domira_meas.readers import read_config, read_wrdata, require

CONFIG_KEYS = ("vdd_v", "valid_supply_v", "low_share", "high_share")
SIGNALS     = ("vdd", "ready", "bypass", "power_good", "drain")


def read_setup(path):
    setup = read_config(path, CONFIG_KEYS)
    require(setup["vdd_v"] > 0, path, "vdd_v must be positive")
    require(0 <= setup["valid_supply_v"] < setup["vdd_v"], path,
            "valid_supply_v must lie between 0 and vdd_v")
    require(0 < setup["low_share"] < setup["high_share"] < 1, path,
            "low_share and high_share must lie between 0 and 1, low first")
    return setup


def group_ramps(names, path):
    """Column index of every signal, for each ramp label (vdd_fast, ready_fast, ...)."""
    ramps = {}
    for column, name in enumerate(names):
        signal, _, label = name.rpartition("_")
        if signal not in SIGNALS or not label:
            raise MeasurementError(f"{path} line 1: '{name}' is not SIGNAL_RAMP with SIGNAL one of "
                                   + ", ".join(SIGNALS))
        ramps.setdefault(label, {})[signal] = column
    if not ramps:
        raise MeasurementError(f"{path} line 1: no ramp")
    for label, columns in ramps.items():
        missing = [signal for signal in SIGNALS if signal not in columns]
        if missing:
            raise MeasurementError(f"{path} line 1: ramp '{label}' lacks {', '.join(missing)}")
    return ramps


def rises(time, level, supply, setup):
    """Times at which level passes high_share of the supply after lying under low_share.

    Only samples with the supply above valid_supply_v count, because no cell has an
    output level below it.
    """
    valid = supply >= setup["valid_supply_v"]
    low = valid & (level <= setup["low_share"] * supply)
    high = valid & (level >= setup["high_share"] * supply)
    times = []
    armed = False
    for index in np.nonzero(low | high)[0]:
        if low[index]:
            armed = True
        elif armed:
            times.append(time[index])
            armed = False
    return times


# ------------------------------------------------------------------
# one ramp
# ------------------------------------------------------------------

def ramp_figures(time, data, columns, setup, label, path):
    supply = data[:, columns["vdd"]]
    ready = data[:, columns["ready"]]
    bypass = data[:, columns["bypass"]]
    power_good = data[:, columns["power_good"]]
    drain = data[:, columns["drain"]]

    end_supply = supply[-1]
    if end_supply < 0.9 * setup["vdd_v"]:
        raise MeasurementError(f"{path}: ramp '{label}' ends at {end_supply:.4g} V, "
                               f"short of vdd_v = {setup['vdd_v']:.4g} V")

    ready_times = rises(time, ready, supply, setup)
    good_times = rises(time, power_good, supply, setup)
    if not good_times:
        raise MeasurementError(f"{path}: ramp '{label}': POWER_GOOD never rises")

    # The drain current is read where READY first rises, or at the end if it never does,
    # so that a missing READY still prints and fails its row.
    at = ready_times[0] if ready_times else time[-1]
    return {
        "ready_rises":      float(len(ready_times)),
        "bypass_end":       bypass[-1] / end_supply,
        "ready_end":        ready[-1] / end_supply,
        "ready_drain_ma":   float(np.interp(at, time, drain)) * 1e3,
        "good_rises":       float(len(good_times)),
        "good_supply_v":    float(np.interp(good_times[0], time, supply)),
        "good_ns":          (good_times[0] - time[0]) * 1e9,
        "ready_after_good_ns": ((ready_times[0] - good_times[-1]) * 1e9 if ready_times
                                else (time[-1] - good_times[-1]) * 1e9),
    }


def measure(config_path, data_path):
    setup = read_setup(config_path)
    names, data = read_wrdata(data_path, "time")
    time = data[:, 0]
    ramps = group_ramps(names, data_path)

    results = []
    figures = {}
    for label in sorted(ramps):
        columns = {signal: column + 1 for signal, column in ramps[label].items()}
        figures[label] = ramp_figures(time, data, columns, setup, label, data_path)
        results += [(f"{name}_{label}", value) for name, value in figures[label].items()]

    # worst over the ramps: READY rises furthest from once, the highest BYPASS and the
    # least drain current when READY rises
    every = figures.values()
    results += [
        ("ready_rises", max((item["ready_rises"] for item in every),
                            key=lambda count: (abs(count - 1), count))),
        ("bypass_end", max(item["bypass_end"] for item in every)),
        ("ready_drain_ma", min(item["ready_drain_ma"] for item in every)),
    ]
    return results
