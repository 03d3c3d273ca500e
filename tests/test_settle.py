# ------------------------------------------------------------------
# test_settle.py : settling after cold wake-up and re-enable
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
    "enable_edges":   2,
}
NAMES     = ["time", "v(en)", "isupply"]
LEVEL     = 4.3e-3
TAU       = 150e-9
OVERSHOOT = 1.5
T_EN      = 0.2e-6
T_OFF     = 2.2e-6
T_AGAIN   = 2.3e-6
END       = 4.3e-6
PERIOD    = SETUP["clock_period_s"]
SPIKE     = 40e-3
SPIKE_S   = 0.4e-9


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


def enable(time, edges=(T_EN, T_OFF, T_AGAIN)):
    levels = [0.0 if number % 2 == 0 else 1.8 for number in range(len(edges) + 1)]
    return ramp(time, list(edges), levels)


def rise(time, start, stop, tau=TAU, level=LEVEL):
    """Exponential rise to level after start, zero outside [start, stop)."""
    inside = (time >= start) & (time < stop)
    return np.where(inside, level * (1 - np.exp(-np.clip(time - start, 0, None) / tau)), 0.0)


def overshoot(time, start, stop, tau=TAU, level=LEVEL, height=OVERSHOOT):
    """Step to level (1 + height) at start, decaying to level."""
    inside = (time >= start) & (time < stop)
    return np.where(inside, level * (1 + height * np.exp(-np.clip(time - start, 0, None) / tau)), 0.0)


def two_edges(time, cold_tau=TAU, again_tau=TAU):
    return rise(time, T_EN, T_OFF, cold_tau) + overshoot(time, T_AGAIN, np.inf, again_tau)


def spikes(time):
    """One triangular spike on every clock edge from the first EN edge, as the buffers draw."""
    phase = np.where(time >= T_EN, (time - T_EN) % PERIOD, PERIOD)
    return SPIKE * np.clip(1 - np.abs(phase - SPIKE_S / 2) / (SPIKE_S / 2), 0, None)


def rise_time(tau, level, final, tolerance=0.02):
    return tau * np.log(level / (tolerance * final))


def write_run(folder, writers, time, enable_voltage, current, setup=SETUP):
    writers.config(folder / "settle.cfg", setup)
    writers.wrdata(folder / "settle.dat", NAMES, [time, enable_voltage, current])
    return folder / "settle.cfg", folder / "settle.dat"


# ------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------

def test_two_edges(tmp_path, writers, run_meas):
    time = time_axis()
    write_run(tmp_path, writers, time, enable(time), two_edges(time, again_tau=100e-9))
    result = run_meas("settle", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = result.figures
    assert list(values) == ["settle_us", "settle_cold_us", "settle_reenable_us", "supply_power_mw",
                            "final_ma", "peak_edge1_ma", "peak_edge2_ma", "peak_ratio"]
    cold = rise_time(TAU, LEVEL, LEVEL) * 1e6
    again = rise_time(100e-9, OVERSHOOT * LEVEL, LEVEL) * 1e6
    assert values["settle_cold_us"] == pytest.approx(cold, abs=0.002)
    assert values["settle_reenable_us"] == pytest.approx(again, abs=0.002)
    assert values["settle_us"] == pytest.approx(cold, abs=0.002)
    assert values["supply_power_mw"] == pytest.approx(1.8 * LEVEL * 1e3, rel=1e-4)
    assert values["final_ma"] == pytest.approx(LEVEL * 1e3, rel=1e-4)
    assert values["peak_edge1_ma"] == pytest.approx(LEVEL * 1e3, rel=1e-3)
    assert values["peak_edge2_ma"] == pytest.approx((1 + OVERSHOOT) * LEVEL * 1e3, rel=1e-3)
    assert values["peak_ratio"] == pytest.approx(1 + OVERSHOOT, rel=1e-3)


@pytest.mark.parametrize("cold_tau, again_tau, worst", [
    (150e-9, 60e-9, "cold"),
    (60e-9, 150e-9, "reenable"),
], ids=["cold_worst", "reenable_worst"])
def test_worst_edge(tmp_path, writers, cold_tau, again_tau, worst):
    time = time_axis()
    values = dict(measure(*write_run(tmp_path, writers, time, enable(time),
                                     two_edges(time, cold_tau, again_tau))))
    expected = {"cold": rise_time(cold_tau, LEVEL, LEVEL),
                "reenable": rise_time(again_tau, OVERSHOOT * LEVEL, LEVEL)}
    assert values["settle_cold_us"] == pytest.approx(expected["cold"] * 1e6, abs=0.002)
    assert values["settle_reenable_us"] == pytest.approx(expected["reenable"] * 1e6, abs=0.002)
    assert values["settle_us"] == pytest.approx(expected[worst] * 1e6, abs=0.002)


def test_in_ngspice(run_ngspice, run_meas):
    folder = run_ngspice("wakeup_reenable_tran.sp")
    result = run_meas("settle", folder=folder)
    assert result.returncode == 0, result.stderr
    values = result.figures
    final = LEVEL + SPIKE * SPIKE_S / 2 / PERIOD
    assert values["final_ma"] == pytest.approx(final * 1e3, rel=1e-3)
    assert values["supply_power_mw"] == pytest.approx(1.8 * final * 1e3, rel=1e-3)
    assert values["settle_cold_us"] == pytest.approx(rise_time(150e-9, LEVEL, final) * 1e6, abs=0.002)
    assert values["settle_reenable_us"] == pytest.approx(rise_time(100e-9, 1.5 * LEVEL, final) * 1e6,
                                                         abs=0.002)
    assert values["settle_us"] == pytest.approx(values["settle_cold_us"], abs=1e-9)
    # samples 0.2 ns apart can miss a triangle's tip by up to 0.2 mA
    assert values["peak_edge1_ma"] == pytest.approx(8.30 - 0.1, abs=0.1)
    assert values["peak_edge2_ma"] == pytest.approx(13.81 - 0.1, abs=0.1)


def test_clock_spikes_are_averaged(tmp_path, writers):
    # the spikes raise the settled current by their mean, which narrows the band's distance
    time = time_axis()
    current = two_edges(time) + spikes(time)
    values = dict(measure(*write_run(tmp_path, writers, time, enable(time), current)))
    final = LEVEL + SPIKE * SPIKE_S / 2 / PERIOD
    assert values["final_ma"] == pytest.approx(final * 1e3, rel=1e-3)
    assert values["settle_cold_us"] == pytest.approx(rise_time(TAU, LEVEL, final) * 1e6, abs=0.002)
    assert values["settle_reenable_us"] == pytest.approx(
        rise_time(TAU, OVERSHOOT * LEVEL, final) * 1e6, abs=0.002)
    assert np.max(current[time > END - 0.5e-6]) > 2 * final


def test_scaled_current(tmp_path, writers):
    time = time_axis()
    values = dict(measure(*write_run(tmp_path, writers, time, enable(time), 2 * two_edges(time))))
    assert values["final_ma"] == pytest.approx(2 * LEVEL * 1e3, rel=1e-4)
    assert values["peak_edge2_ma"] == pytest.approx(2 * (1 + OVERSHOOT) * LEVEL * 1e3, rel=1e-3)
    assert values["settle_cold_us"] == pytest.approx(rise_time(TAU, LEVEL, LEVEL) * 1e6, abs=0.002)


def test_middle_edge_gives_peak_only(tmp_path, writers):
    # the second edge is cut short 0.4 us after it rises, long before it settles
    edges = (T_EN, T_OFF, T_AGAIN, T_AGAIN + 0.4e-6, T_AGAIN + 0.5e-6)
    end = T_AGAIN + 0.5e-6 + 2.0e-6
    time = time_axis(end)
    current = (rise(time, T_EN, T_OFF) + overshoot(time, T_AGAIN, T_AGAIN + 0.4e-6, height=3.0, tau=1e-6)
               + overshoot(time, T_AGAIN + 0.5e-6, np.inf, tau=100e-9))
    values = dict(measure(*write_run(tmp_path, writers, time, enable(time, edges), current,
                                     dict(SETUP, enable_edges=3))))
    assert values["peak_edge1_ma"] == pytest.approx(LEVEL * 1e3, rel=1e-3)
    assert values["peak_edge2_ma"] == pytest.approx(4 * LEVEL * 1e3, rel=1e-3)
    assert values["peak_edge3_ma"] == pytest.approx((1 + OVERSHOOT) * LEVEL * 1e3, rel=1e-3)
    assert values["settle_reenable_us"] == pytest.approx(
        rise_time(100e-9, OVERSHOOT * LEVEL, LEVEL) * 1e6, abs=0.002)
    assert values["settle_us"] == pytest.approx(rise_time(TAU, LEVEL, LEVEL) * 1e6, abs=0.002)


def test_held_middle_edge_is_settled(tmp_path, writers):
    # a span that lasts held_s is settled too, and its slow rise sets settle_us
    edges = (T_EN, T_OFF, T_AGAIN, T_AGAIN + 1.6e-6, T_AGAIN + 1.7e-6)
    end = T_AGAIN + 1.7e-6 + 2.0e-6
    time = time_axis(end)
    current = (rise(time, T_EN, T_OFF) + rise(time, T_AGAIN, T_AGAIN + 1.6e-6, tau=180e-9)
               + rise(time, T_AGAIN + 1.7e-6, np.inf))
    values = dict(measure(*write_run(tmp_path, writers, time, enable(time, edges), current,
                                     dict(SETUP, enable_edges=3, held_s=1.5e-6))))
    assert values["settle_edge2_us"] == pytest.approx(rise_time(180e-9, LEVEL, LEVEL) * 1e6, abs=0.01)
    assert values["settle_us"] == pytest.approx(values["settle_edge2_us"], abs=1e-9)
    assert values["settle_cold_us"] == pytest.approx(rise_time(TAU, LEVEL, LEVEL) * 1e6, abs=0.002)


def test_repeated_last_time(tmp_path, writers):
    # ngspice can end a run with a step below the printed precision
    time = time_axis()
    current = two_edges(time)
    reference = dict(measure(*write_run(tmp_path, writers, time, enable(time), current)))
    repeated = np.append(time, time[-1])
    values = dict(measure(*write_run(tmp_path, writers, repeated, enable(repeated),
                                     np.append(current, current[-1]))))
    assert values == pytest.approx(reference, rel=1e-9)


# ------------------------------------------------------------------
# last excursion, before or after a dip
# ------------------------------------------------------------------

@pytest.mark.parametrize("dip_start, dip_end, expected", [
    (0.1e-6, 0.15e-6, TAU * np.log(1 / 0.02)),
    (0.8e-6, 0.9e-6, 0.9e-6 + 0.3 * PERIOD),
], ids=["dip_before_settling", "dip_after_settling"])
@pytest.mark.parametrize("span", ["cold", "reenable"])
def test_last_excursion(tmp_path, writers, dip_start, dip_end, expected, span):
    # a 10% dip leaves the 2% band for as long as the one-period average overlaps it by 20%
    time = time_axis()
    start = T_EN if span == "cold" else T_AGAIN
    since = time - start
    current = (rise(time, T_EN, T_OFF) + rise(time, T_AGAIN, np.inf)
               - 0.1 * LEVEL * ((since >= dip_start) & (since < dip_end)))
    values = dict(measure(*write_run(tmp_path, writers, time, enable(time), current)))
    assert values[f"settle_{span}_us"] == pytest.approx(expected * 1e6, abs=0.002)


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

def good_run(folder, writers, **change):
    time = time_axis()
    return write_run(folder, writers, time, enable(time), two_edges(time), dict(SETUP, **change))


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
    ("settle.cfg", 5, "enable_edges two", r"line 5: 'two' is not a number"),
    ("settle.dat", 500, " 1.0e-7 0.0 1.0e-3 0.0", r"line 500: expected 3 numbers"),
    ("settle.dat", 700, " 1.0e-7 0.0 -", r"line 700: '-' is not a number"),
], ids=["cfg_no_value", "cfg_percent", "cfg_edges_word", "dat_long_row", "dat_dash"])
def test_garbled_line(tmp_path, writers, run_meas, expect_failure, name, line, text, pattern):
    good_run(tmp_path, writers)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[line - 1] = text
    path.write_text("\n".join(lines) + "\n")
    expect_failure(run_meas("settle", folder=tmp_path), pattern)


@pytest.mark.parametrize("edges, pattern", [
    ((T_EN,), r"EN rises through vdd/2 = 0\.9 V 1 times, enable_edges is 2"),
    ((T_EN, T_OFF, T_AGAIN, 3.0e-6, 3.1e-6), r"rises through vdd/2 = 0\.9 V 3 times"),
], ids=["one_edge", "three_edges"])
def test_edge_count(tmp_path, writers, edges, pattern):
    time = time_axis()
    files = write_run(tmp_path, writers, time, enable(time, edges), two_edges(time))
    with pytest.raises(MeasurementError, match=pattern):
        measure(*files)


def test_enable_starts_high(tmp_path, writers):
    # high, low, high, low, high: two rising edges, but the first span is not a cold start
    time = time_axis()
    voltage = ramp(time, [0.1e-6, T_EN, T_OFF, T_AGAIN], [1.8, 0, 1.8, 0, 1.8])
    with pytest.raises(MeasurementError, match=r"EN starts high"):
        measure(*write_run(tmp_path, writers, time, voltage, two_edges(time)))


def test_ends_low(tmp_path, writers):
    time = time_axis()
    voltage = enable(time, (T_EN, T_OFF, T_AGAIN, 4.0e-6))
    with pytest.raises(MeasurementError, match=r"EN falls 2 times between 2 rising edges"):
        measure(*write_run(tmp_path, writers, time, voltage, two_edges(time)))


def test_different_final(tmp_path, writers):
    time = time_axis()
    current = rise(time, T_EN, T_OFF) + 1.05 * rise(time, T_AGAIN, np.inf)
    with pytest.raises(MeasurementError, match=r"re-enable settles at 4\.515 mA and the cold"):
        measure(*write_run(tmp_path, writers, time, enable(time), current))


def test_negative_current(tmp_path, writers):
    time = time_axis()
    files = write_run(tmp_path, writers, time, enable(time), -two_edges(time))
    with pytest.raises(MeasurementError, match=r"cold wake-up settled supply current .* is not positive"):
        measure(*files)


def test_never_outside_band(tmp_path, writers):
    time = time_axis()
    current = np.where((time > T_OFF) & (time < T_AGAIN), 0.0, LEVEL)
    with pytest.raises(MeasurementError, match=r"cold wake-up supply current is never outside"):
        measure(*write_run(tmp_path, writers, time, enable(time), current))


@pytest.mark.parametrize("span, pattern", [
    ("cold", r"cold wake-up supply current is still outside the band"),
    ("reenable", r"re-enable supply current is still outside the band"),
])
def test_still_settling(tmp_path, writers, span, pattern):
    time = time_axis()
    cold_tau, again_tau = (1e-6, TAU) if span == "cold" else (TAU, 1e-6)
    current = rise(time, T_EN, T_OFF, cold_tau) + rise(time, T_AGAIN, np.inf, again_tau)
    with pytest.raises(MeasurementError, match=pattern):
        measure(*write_run(tmp_path, writers, time, enable(time), current))


def test_short_cold_span(tmp_path, writers):
    time = time_axis()
    voltage = enable(time, (T_EN, T_EN + 0.4e-6, T_AGAIN))
    current = rise(time, T_EN, T_EN + 0.4e-6) + rise(time, T_AGAIN, np.inf)
    with pytest.raises(MeasurementError, match=r"cold wake-up span lasts 4e-07 s after EN"):
        measure(*write_run(tmp_path, writers, time, voltage, current))


@pytest.mark.parametrize("change, pattern", [
    ({"tolerance": 0.0}, r"tolerance must lie between 0 and 1"),
    ({"final_window_s": 10e-9}, r"final_window_s must be at least one clock_period_s"),
    ({"final_window_s": 2.0e-6}, r"cold wake-up span lasts .* too short for final_window_s"),
    ({"vdd_v": -1.8}, r"vdd_v must be positive"),
    ({"enable_edges": 1}, r"enable_edges must be a whole number of at least 2"),
    ({"enable_edges": 2.5}, r"enable_edges must be a whole number of at least 2"),
], ids=["zero_tolerance", "short_window", "long_window", "negative_vdd", "one_edge", "fraction"])
def test_bad_setup(tmp_path, writers, change, pattern):
    with pytest.raises(MeasurementError, match=pattern):
        measure(*good_run(tmp_path, writers, **change))


def test_cold_wake_up_alone(run_ngspice, run_meas, expect_failure):
    # a run with one EN edge and no enable_edges, as the bench was before the re-enable
    folder = run_ngspice("wakeup_settle_tran.sp")
    expect_failure(run_meas("settle", folder=folder), r"settle\.cfg: missing key enable_edges")


def test_missing_key(tmp_path, writers):
    setup = dict(SETUP)
    del setup["enable_edges"]
    time = time_axis()
    with pytest.raises(MeasurementError, match=r"missing key enable_edges"):
        measure(*write_run(tmp_path, writers, time, enable(time), two_edges(time), setup))


def test_time_going_back(tmp_path, writers, run_meas, expect_failure):
    time = time_axis()
    time[1000], time[1001] = time[1001], time[1000]
    write_run(tmp_path, writers, time, enable(time), two_edges(time))
    expect_failure(run_meas("settle", folder=tmp_path), r"line 1003: time does not increase")


def test_extra_column(tmp_path, writers):
    time = time_axis()
    writers.config(tmp_path / "settle.cfg", SETUP)
    writers.wrdata(tmp_path / "settle.dat", NAMES + ["v(ready)"],
                   [time, enable(time), two_edges(time), time * 0])
    with pytest.raises(MeasurementError, match=r"expected time, EN and supply current"):
        measure(tmp_path / "settle.cfg", tmp_path / "settle.dat")
