# ------------------------------------------------------------------
# test_startup.py : READY counting over supply ramps
# ------------------------------------------------------------------

import numpy as np
import pytest

from domira_meas.startup import measure

SETUP = {
    "vdd_v":          1.8,
    "valid_supply_v": 0.4,
    "low_share":      0.3,
    "high_share":     0.7,
}
RAMP_S  = 10e-6
END_S   = 13e-6
GOOD_S  = 7e-6
READY_S = 7.6e-6
DRAIN_A = 4e-3


def signals(time, ready_edges=(READY_S,), good_edges=(GOOD_S,)):
    """Supply ramp with READY and POWER_GOOD high between alternate edges, BYPASS = not READY."""
    supply = np.clip(time / RAMP_S, 0, 1) * SETUP["vdd_v"]

    def level(edges):
        high = np.zeros_like(time, dtype=bool)
        for index, edge in enumerate(edges):
            high ^= time >= edge
        return np.where(high, supply, 0.0)

    ready = level(ready_edges)
    drain = DRAIN_A * np.clip((time - GOOD_S) / 1e-6, 0, 1)
    return supply, ready, supply - ready, level(good_edges), drain


def write_run(folder, writers, columns, label="mid"):
    time = np.linspace(0, END_S, 13001)
    names = ["time"] + [f"{signal}_{label}" for signal in
                        ("vdd", "ready", "bypass", "power_good", "drain")]
    writers.config(folder / "startup.cfg", SETUP)
    writers.wrdata(folder / "startup.dat", names, [time, *columns(time)])
    return folder / "startup.cfg", folder / "startup.dat"


# ------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------

def test_one_rise(tmp_path, writers):
    values = dict(measure(*write_run(tmp_path, writers, signals)))
    assert values["ready_rises"] == 1
    assert values["bypass_end"] == pytest.approx(0.0, abs=1e-9)
    assert values["ready_end_mid"] == pytest.approx(1.0)
    assert values["ready_drain_ma"] == pytest.approx(0.6 * DRAIN_A * 1e3, rel=1e-2)
    assert values["good_supply_v_mid"] == pytest.approx(0.7 * SETUP["vdd_v"], rel=1e-3)


def test_second_rise_is_counted(tmp_path, writers):
    def twice(time):
        return signals(time, ready_edges=(5e-6, 6e-6, READY_S))
    values = dict(measure(*write_run(tmp_path, writers, twice)))
    assert values["ready_rises"] == 2
    assert values["ready_drain_ma"] == pytest.approx(0.0, abs=1e-9)


def test_no_rise(tmp_path, writers):
    def never(time):
        return signals(time, ready_edges=())
    values = dict(measure(*write_run(tmp_path, writers, never)))
    assert values["ready_rises"] == 0
    assert values["bypass_end"] == pytest.approx(1.0)


def test_low_supply_is_ignored(tmp_path, writers):
    # READY following a supply under valid_supply_v is no rise
    def early(time):
        return signals(time, ready_edges=(1e-6, 2e-6, READY_S))
    values = dict(measure(*write_run(tmp_path, writers, early)))
    assert values["ready_rises"] == 1


def test_missing_signal(tmp_path, writers, run_meas, expect_failure):
    config, data = write_run(tmp_path, writers, signals)
    lines = data.read_text().splitlines()
    lines[0] = lines[0].replace("drain_mid", "other_mid")
    data.write_text("\n".join(lines) + "\n")
    expect_failure(run_meas("startup", folder=tmp_path), r"'other_mid' is not SIGNAL_RAMP")


def test_power_good_never_rises(tmp_path, writers, run_meas, expect_failure):
    def stuck(time):
        return signals(time, good_edges=())
    write_run(tmp_path, writers, stuck)
    expect_failure(run_meas("startup", folder=tmp_path), r"POWER_GOOD never rises")
