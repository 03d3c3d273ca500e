# ------------------------------------------------------------------
# test_compression.py : input 1 dB point of a stepped tone
# ------------------------------------------------------------------

import numpy as np
import pytest

from domira_meas import MeasurementError
from domira_meas.compression import measure

SETUP = {
    "f0_hz":        2.44e9,
    "p_start_dbm":  -50.0,
    "p_step_db":    0.5,
    "steps":        66,
    "t_step_s":     5e-9,
    "t_skip_s":     1.5e-9,
    "r_source_ohm": 50.0,
    "r_load_ohm":   50.0,
}
NAMES = ["time", "v(out)", "v(xdut.g)", "v(xdut.d)", "i(vdd)"]

# cubic amplifier y = a1 x - a3 x^3, with its 1 dB point at -20 dBm
A1          = 4.0
A1DB_SQUARE = 2 * 50 * 1e-5
A3          = (1 - 10 ** (-1 / 20)) * 4 / 3 * A1 / A1DB_SQUARE


def time_axis(setup, points_per_cycle=30):
    """Uneven steps of 0.7 to 1.3 times the mean, like a transient's own time points."""
    rng = np.random.default_rng(7)
    mean = 1 / (setup["f0_hz"] * points_per_cycle)
    end = setup["steps"] * setup["t_step_s"]
    count = int(end / mean * 1.1) + 10
    time = np.concatenate(([0.0], np.cumsum(mean * (0.7 + 0.6 * rng.random(count)))))
    return np.append(time[time < end], end)


def stepped_tone(setup, response, drive=1.0, time=None):
    """Columns of a stepped-tone run: response maps the step and input wave to the output."""
    time = time_axis(setup) if time is None else time
    step = np.minimum((time // setup["t_step_s"]).astype(int), setup["steps"] - 1)
    p_dbm = setup["p_start_dbm"] + setup["p_step_db"] * step
    amplitude = drive * np.sqrt(2 * setup["r_source_ohm"] * 1e-3 * 10 ** (p_dbm / 10))
    omega = 2 * np.pi * setup["f0_hz"]
    wave = amplitude * np.sin(omega * time + 0.3)
    output = response(step, wave)

    # a burst in each settling time, which must be skipped; it fades smoothly to zero
    # because a simulated node cannot jump
    remaining = np.clip(1 - (time - step * setup["t_step_s"]) / setup["t_skip_s"], 0, 1)
    output = output + 0.5 * remaining**3 * np.sin(0.37 * omega * time)

    gate = 0.7 + wave
    drain = 1.2 - 0.5 * output
    current = -(4e-3 + 1e-4 * (p_dbm - setup["p_start_dbm"])) + 2e-3 * np.sin(2 * omega * time)
    return [time, output, gate, drain, current]


def cubic(scale=1.0, a3=A3):
    return lambda step, wave: scale * (A1 * wave - a3 * wave**3)


def write_run(folder, writers, columns, setup=SETUP, names=NAMES):
    writers.config(folder / "compression.cfg", setup)
    writers.wrdata(folder / "compression.dat", names, columns)
    return folder / "compression.cfg", folder / "compression.dat"


def p1db_dbm():
    return 10 * np.log10(A1DB_SQUARE / (2 * 50) / 1e-3)


# ------------------------------------------------------------------
# known answer: cubic amplifier
# ------------------------------------------------------------------

def test_cubic_known_answer(tmp_path, writers, run_meas):
    write_run(tmp_path, writers, stepped_tone(SETUP, cubic()))
    result = run_meas("compression", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = result.figures
    assert list(values) == ["p1db_in_dbm", "gain_small_db", "v_xdut_g_swing_v",
                            "v_xdut_d_swing_v", "i_vdd_mean"]
    assert values["p1db_in_dbm"] == pytest.approx(-20.0, abs=0.03)
    assert values["gain_small_db"] == pytest.approx(20 * np.log10(A1), abs=0.01)

    swing = np.sqrt(A1DB_SQUARE)
    assert values["v_xdut_g_swing_v"] == pytest.approx(swing, rel=0.005)
    assert values["v_xdut_d_swing_v"] == pytest.approx(0.5 * A1 * swing * 10 ** (-1 / 20), rel=0.005)
    assert values["i_vdd_mean"] == pytest.approx(-(4e-3 + 1e-4 * 30), rel=0.005)


def test_let_vector_current(tmp_path, writers):
    # a current made with let (i_drain) is averaged like i(vdd), not taken as a swing
    names = ["time", "v(out)", "v(xdut.g)", "v(xdut.d)", "i_drain"]
    values = dict(measure(*write_run(tmp_path, writers, stepped_tone(SETUP, cubic()),
                                     names=names)))
    assert "i_drain_mean" in values and "i_drain_swing_v" not in values
    assert values["i_drain_mean"] == pytest.approx(-(4e-3 + 1e-4 * 30), rel=0.005)


def lopsided(setup, columns, scale=0.01):
    """A column that rises A = scale * step above 1 V and falls 3 A below it in every cycle,
    with a 5 V burst in each settling time that must be skipped."""
    time = columns[0]
    step = np.minimum((time // setup["t_step_s"]).astype(int), setup["steps"] - 1)
    height = scale * step
    wave = np.sin(2 * np.pi * setup["f0_hz"] * time + 1.1)
    value = 1.0 + np.where(wave > 0, height * wave, 3 * height * wave)
    remaining = np.clip(1 - (time - step * setup["t_step_s"]) / setup["t_skip_s"], 0, 1)
    return value + 5.0 * remaining**3 * (time >= setup["t_step_s"])


def test_peak_known_answer(tmp_path, writers, run_meas):
    # the 1 dB point falls on step 60, where the column peaks at 1.6 V and dips to 0.2 V
    columns = stepped_tone(SETUP, cubic())
    columns.insert(4, lopsided(SETUP, columns))
    names = ["time", "v(out)", "v(xdut.g)", "v(xdut.d)", "vds_m2_peak", "i(vdd)"]
    write_run(tmp_path, writers, columns, names=names)
    result = run_meas("compression", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = result.figures
    assert list(values) == ["p1db_in_dbm", "gain_small_db", "v_xdut_g_swing_v",
                            "v_xdut_d_swing_v", "vds_m2_peak_v", "i_vdd_mean"]
    step = (values["p1db_in_dbm"] - SETUP["p_start_dbm"]) / SETUP["p_step_db"]
    assert step == pytest.approx(60.0, abs=0.1)
    assert values["vds_m2_peak_v"] == pytest.approx(1.0 + 0.01 * step, abs=0.002)


def test_peak_follows_the_point(tmp_path, writers):
    # doubling the drive moves the 1 dB point 12 steps down and the peak with it
    columns = stepped_tone(SETUP, cubic(), drive=2.0)
    columns.insert(4, lopsided(SETUP, columns))
    names = ["time", "v(out)", "v(xdut.g)", "v(xdut.d)", "vds_m2_peak", "i(vdd)"]
    values = dict(measure(*write_run(tmp_path, writers, columns, names=names)))
    step = (values["p1db_in_dbm"] - SETUP["p_start_dbm"]) / SETUP["p_step_db"]
    assert step == pytest.approx(60.0 - 12.04, abs=0.1)
    assert values["vds_m2_peak_v"] == pytest.approx(1.0 + 0.01 * step, abs=0.002)


def test_cubic_in_ngspice(run_ngspice, run_meas):
    # 1 dB steps from -40 dBm, so the interpolated point and the first two steps'
    # own 0.01 dB of compression sit within these bounds
    folder = run_ngspice("cubic_compression_tran.sp")
    result = run_meas("compression", folder=folder)
    assert result.returncode == 0, result.stderr
    values = result.figures
    assert list(values) == ["p1db_in_dbm", "gain_small_db", "v_in_swing_v", "i_vdd_mean"]
    assert values["p1db_in_dbm"] == pytest.approx(-20.0, abs=0.06)
    assert values["gain_small_db"] == pytest.approx(20 * np.log10(A1), abs=0.02)
    assert values["v_in_swing_v"] == pytest.approx(np.sqrt(A1DB_SQUARE), rel=0.01)
    assert values["i_vdd_mean"] == pytest.approx(-4e-3, rel=1e-4)


def test_doubled_output_moves_gain_only(tmp_path, writers):
    reference = dict(measure(*write_run(tmp_path, writers, stepped_tone(SETUP, cubic()))))
    doubled = dict(measure(*write_run(tmp_path, writers, stepped_tone(SETUP, cubic(2.0)))))
    assert doubled["gain_small_db"] - reference["gain_small_db"] == pytest.approx(6.02, abs=0.01)
    assert doubled["p1db_in_dbm"] == pytest.approx(reference["p1db_in_dbm"], abs=0.01)


def test_doubled_drive_moves_p1db(tmp_path, writers):
    reference = dict(measure(*write_run(tmp_path, writers, stepped_tone(SETUP, cubic()))))
    doubled = dict(measure(*write_run(tmp_path, writers, stepped_tone(SETUP, cubic(), drive=2.0))))
    assert reference["p1db_in_dbm"] - doubled["p1db_in_dbm"] == pytest.approx(6.02, abs=0.03)
    assert doubled["gain_small_db"] - reference["gain_small_db"] == pytest.approx(6.02, abs=0.01)


def test_swapped_sign_never_compresses(tmp_path, writers):
    files = write_run(tmp_path, writers, stepped_tone(SETUP, cubic(a3=-A3)))
    with pytest.raises(MeasurementError, match=r"gain never falls 1 dB"):
        measure(*files)


# ------------------------------------------------------------------
# first 1 dB fall, early or late
# ------------------------------------------------------------------

@pytest.mark.parametrize("loss_db, expected_step", [
    ([0, 0, 0.3, 1.4, 0.2, 0.1, 2.0, 3.0], 2 + 0.7 / 1.1),
    ([0, 0, 0.3, 0.8, 0.5, 1.5, 2.0, 0.4], 4.5),
], ids=["early_fall_then_recovery", "shallow_dip_then_fall"])
def test_first_fall(tmp_path, writers, loss_db, expected_step):
    setup = dict(SETUP, steps=len(loss_db), p_start_dbm=-30.0, p_step_db=2.0)
    gain = 10 ** (-np.array(loss_db) / 20)
    columns = stepped_tone(setup, lambda step, wave: 3.0 * gain[step] * wave)
    values = dict(measure(*write_run(tmp_path, writers, columns, setup)))
    assert values["p1db_in_dbm"] == pytest.approx(-30.0 + 2.0 * expected_step, abs=0.01)
    assert values["gain_small_db"] == pytest.approx(20 * np.log10(3.0), abs=0.01)


@pytest.mark.parametrize("loss_db", [[0, 0.6, 3, 4], [0.6, 0, 3, 4], [0, 2.5, 3, 4], [2.5, 0, 3, 4]],
                         ids=["falling_0.6", "rising_0.6", "falling_2.5", "rising_2.5"])
def test_sweep_not_starting_at_small_signal(tmp_path, writers, loss_db):
    setup = dict(SETUP, steps=4)
    gain = 10 ** (-np.array(loss_db) / 20)
    columns = stepped_tone(setup, lambda step, wave: gain[step] * wave)
    with pytest.raises(MeasurementError, match=r"does not start at small signal"):
        measure(*write_run(tmp_path, writers, columns, setup))


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["compression.cfg", "compression.dat"])
def test_missing_file(tmp_path, writers, run_meas, expect_failure, name):
    write_run(tmp_path, writers, stepped_tone(SETUP, cubic()))
    (tmp_path / name).unlink()
    expect_failure(run_meas("compression", folder=tmp_path), rf"{name}: no such file")


@pytest.mark.parametrize("name", ["compression.cfg", "compression.dat"])
def test_empty_file(tmp_path, writers, run_meas, expect_failure, name):
    write_run(tmp_path, writers, stepped_tone(SETUP, cubic()))
    (tmp_path / name).write_text("")
    expect_failure(run_meas("compression", folder=tmp_path), rf"{name}: file is empty")


@pytest.mark.parametrize("name, line, text, pattern", [
    ("compression.cfg", 3, "p_step_db 0.5 dB", r"line 3: expected 'key value'"),
    ("compression.cfg", 1, "f0_hz 2.44G", r"line 1: '2\.44G' is not a number"),
    ("compression.dat", 100, " 1.0e-9 2.0e-1", r"line 100: expected 5 numbers"),
    ("compression.dat", 1, " time v(out) i(vdd) -i(vdd)", r"line 2: expected 4 numbers as in the header, found 5"),
], ids=["cfg_extra_field", "cfg_suffix", "dat_short_row", "dat_spaced_name"])
def test_garbled_line(tmp_path, writers, run_meas, expect_failure, name, line, text, pattern):
    write_run(tmp_path, writers, stepped_tone(SETUP, cubic()))
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[line - 1] = text
    path.write_text("\n".join(lines) + "\n")
    expect_failure(run_meas("compression", folder=tmp_path), pattern)


@pytest.mark.parametrize("change, pattern", [
    ({"extra_key": 1.0}, r"unknown key 'extra_key'"),
    ({"steps": 10.5}, r"steps must be a whole number"),
    ({"t_skip_s": 5e-9}, r"t_skip_s must lie in"),
    ({"r_load_ohm": 0.0}, r"must be positive"),
    ({"t_skip_s": 4e-9}, r"holds 2 cycles of f0_hz"),
    ({"steps": 70}, r"does not cover the 70 steps"),
], ids=["unknown_key", "fraction_steps", "skip_whole_step", "zero_load", "few_cycles", "short_run"])
def test_bad_setup(tmp_path, writers, change, pattern):
    columns = stepped_tone(SETUP, cubic())
    with pytest.raises(MeasurementError, match=pattern):
        measure(*write_run(tmp_path, writers, columns, dict(SETUP, **change)))


def test_missing_key(tmp_path, writers):
    setup = dict(SETUP)
    del setup["r_load_ohm"]
    with pytest.raises(MeasurementError, match=r"missing key r_load_ohm"):
        measure(*write_run(tmp_path, writers, stepped_tone(SETUP, cubic()), setup))


def test_coarse_sampling(tmp_path, writers):
    columns = stepped_tone(SETUP, cubic(), time=time_axis(SETUP, points_per_cycle=12))
    with pytest.raises(MeasurementError, match=r"sampled more coarsely than 20 points per cycle"):
        measure(*write_run(tmp_path, writers, columns))


def test_clashing_figure_names(tmp_path, writers):
    columns = stepped_tone(SETUP, cubic())
    names = ["time", "v(out)", "v(xdut.g)", "v(xdut_g)", "i(vdd)"]
    with pytest.raises(MeasurementError, match=r"same figure name twice"):
        measure(*write_run(tmp_path, writers, columns, names=names))


# ------------------------------------------------------------------
# tank currents at the 1 dB point
# ------------------------------------------------------------------

MIM_SETUP = dict(SETUP, mim_ca_f_per_um2=2e-15, mim_dw_um=0.15)
TANK_NAMES = ["time", "v(out)", "v(xdut.g)", "v(xdut.d)", "ld_rms"]

# CD as two MIMs on D, one to each supply, beside C1, CB and a decoupling MIM
# that must not count: 2e-15 (20.15^2 + 10.15 * 30.15) F = 1.4241 pF
CORE = """* core with its tank MIMs
.subckt domira_core VDD VSS RF_IN RF_OUT X D
X1 D VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 VDD D sky130_fd_pr__cap_mim_m3_1 l=10
+ w=30
X3 D RF_OUT sky130_fd_pr__cap_mim_m3_1 l=17.5 w=17.5
X4 RF_IN X sky130_fd_pr__cap_mim_m3_1 l=23.4 w=23.4
X5 vcas VSS sky130_fd_pr__cap_mim_m3_1 l=24.86 w=24.86
R1 D VDD 250
.ends domira_core
"""
CD_FARAD = 2e-15 * (20.15**2 + 10.15 * 30.15)
LD_DC    = 4e-3
LD_SHARE = 0.01


def write_deck(folder, core=CORE):
    (folder / "cells.spice").write_text(core)
    (folder / "run.sp").write_text("* compression at tt\n.include /opt/pdk/sky130A/libs.tech/"
                                   "combined/sky130.lib.spice\n.include cells.spice\n.end\n")
    return folder / "run.sp"


def tank_columns(setup=MIM_SETUP):
    columns = stepped_tone(setup, cubic())
    time, output = columns[0], columns[1]
    coil = LD_DC + LD_SHARE * output
    return [time, output, columns[2], columns[3], coil]


def tank_answer():
    """RMS of C dV/dt on D and of the coil current at the 1 dB point of the cubic amplifier."""
    amplitude = np.sqrt(A1DB_SQUARE)
    first = A1 * amplitude - 3 / 4 * A3 * amplitude**3
    third = A3 * amplitude**3 / 4
    omega = 2 * np.pi * SETUP["f0_hz"]
    cd = CD_FARAD * 0.5 * omega * np.sqrt((first**2 + (3 * third)**2) / 2)
    ld = np.sqrt(LD_DC**2 + LD_SHARE**2 * (first**2 + third**2) / 2)
    return cd * 1e3, ld * 1e3


def test_tank_known_answer(tmp_path, writers, run_meas):
    write_run(tmp_path, writers, tank_columns(), MIM_SETUP, TANK_NAMES)
    write_deck(tmp_path)
    result = run_meas("compression", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = result.figures
    assert list(values) == ["p1db_in_dbm", "gain_small_db", "v_xdut_g_swing_v",
                            "v_xdut_d_swing_v", "ld_rms_ma", "cd_rms_ma"]
    cd_ma, ld_ma = tank_answer()
    assert values["cd_rms_ma"] == pytest.approx(cd_ma, rel=0.01)
    assert values["ld_rms_ma"] == pytest.approx(ld_ma, rel=0.01)


def test_tank_follows_the_capacitance(tmp_path, writers):
    files = write_run(tmp_path, writers, tank_columns(), MIM_SETUP, TANK_NAMES)
    single = CORE.replace("X2 VDD D", "X2 VDD vcas")
    reference = dict(measure(*files, write_deck(tmp_path)))
    halved = dict(measure(*files, write_deck(tmp_path, single)))
    ratio = 20.15**2 / (20.15**2 + 10.15 * 30.15)
    assert halved["cd_rms_ma"] / reference["cd_rms_ma"] == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("change, pattern", [
    ({"mim_dw_um": None}, r"must be given together"),
    ({"mim_ca_f_per_um2": 0.0}, r"mim_ca_f_per_um2 must be positive"),
], ids=["one_key", "zero_capacitance"])
def test_tank_bad_setup(tmp_path, writers, change, pattern):
    setup = {key: value for key, value in dict(MIM_SETUP, **change).items() if value is not None}
    files = write_run(tmp_path, writers, tank_columns(), setup, TANK_NAMES)
    with pytest.raises(MeasurementError, match=pattern):
        measure(*files, write_deck(tmp_path))


def test_tank_missing_deck(tmp_path, writers, run_meas, expect_failure):
    write_run(tmp_path, writers, tank_columns(), MIM_SETUP, TANK_NAMES)
    expect_failure(run_meas("compression", folder=tmp_path), r"run\.sp: no such file")


def test_tank_missing_include(tmp_path, writers, run_meas, expect_failure):
    write_run(tmp_path, writers, tank_columns(), MIM_SETUP, TANK_NAMES)
    write_deck(tmp_path)
    (tmp_path / "cells.spice").unlink()
    expect_failure(run_meas("compression", folder=tmp_path), r"cells\.spice: no such file")


def test_tank_without_drain_vector(tmp_path, writers):
    names = ["time", "v(out)", "v(xdut.g)", "v(xdut.dd)", "ld_rms"]
    files = write_run(tmp_path, writers, tank_columns(), MIM_SETUP, names)
    with pytest.raises(MeasurementError, match=r"no vector v\(xdut\.d\)"):
        measure(*files, write_deck(tmp_path))


@pytest.mark.parametrize("core, pattern", [
    (CORE.replace("domira_core", "domira_other"), r"0 definitions of subcircuit domira_core"),
    (CORE + CORE, r"2 definitions of subcircuit domira_core"),
    (CORE.replace("X1 D VSS", "X1 D vx").replace("X2 VDD D", "X2 VDD vx"),
     r"no MIM between D and VDD or VSS"),
    (CORE.replace("l=20 w=20", "l=20"), r"MIM X1 has no numeric w, l and m"),
    (CORE.replace("l=20 w=20", "l=20 w={cd_width}"), r"MIM X1 has no numeric w, l and m"),
    (CORE.replace("X1 D VSS", "X1 D VSS VDD"), r"MIM X1 has 3 terminals"),
], ids=["no_core", "two_cores", "no_tank_mim", "no_width", "expression", "three_terminals"])
def test_tank_garbled_netlist(tmp_path, writers, core, pattern):
    files = write_run(tmp_path, writers, tank_columns(), MIM_SETUP, TANK_NAMES)
    with pytest.raises(MeasurementError, match=pattern):
        measure(*files, write_deck(tmp_path, core))
