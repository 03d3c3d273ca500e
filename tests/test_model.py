# ------------------------------------------------------------------
# test_model.py : model fitting, tones and the Icarus model
# ------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from domira_meas import MeasurementError
from domira_meas import model

from conftest import ROOT

FREQUENCY = 2.44e9
KIT       = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
PARAMETERS = {
    "GAIN_DB":       12.9,
    "NF_DB":         2.18,
    "P1DB_IN_DBM":   -8.2,
    "IDD_ON_A":      5.2e-3,
    "IDD_OFF_A":     2e-8,
    "BIAS_DELAY_NS": 100.0,
    "SETTLE_TAU_NS": 60.0,
    "RESONANCE_GHZ": 2.35,
    "RESONANCE_Q":   3.0,
    "SOFT_LIMIT":    1.7,
    "CLIP_LIMIT":    1.3,
}
U1DB_TANH  = 0.71270


def tone(amplitude, cycles=20, points=40, phase=0.0):
    time = np.arange(cycles * points + 1) / (points * FREQUENCY)
    return time, amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)


def write_tone_record(path, levels_and_gains):
    lines = []
    for level, gain_db in levels_and_gains:
        time, inputs = tone(math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)), cycles=16)
        outputs = inputs * 10 ** (gain_db / 20)
        lines += [f"{t * 1e9:.6f} {level} {x:.9g} {y:.9g}" for t, x, y in zip(time, inputs, outputs)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------
# printed figures and parameter files
# ------------------------------------------------------------------

def test_figures_take_the_last_value():
    text = "gain_db = 1.5\nnoise\n  gain_db =  12.25\nready_rise = 8.2e-07\n"
    assert model.read_figures(text, ("gain_db", "ready_rise"), "log") == {
        "gain_db": 12.25, "ready_rise": 8.2e-07}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="no figure ready_rise"):
        model.read_figures("gain_db = 1\n", ("gain_db", "ready_rise"), "log")
    with pytest.raises(MeasurementError, match="not a number"):
        model.read_figures("gain_db = failed\n", ("gain_db",), "log")


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, PARAMETERS, ["generated"])
    assert model.read_parameters(path) == pytest.approx(PARAMETERS, rel=1e-5)
    assert "-Ptop.GAIN_DB=12.9" in model.icarus_overrides(PARAMETERS, "top")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, PARAMETERS, ["generated"])
    text = path.read_text()
    for broken, message in [(text.replace("NF_DB", "NF"), "expected"),
                            (text.replace("= 2.18", "= two"), "not a number"),
                            ("\n".join(line for line in text.splitlines() if "GAIN_DB" not in line),
                             "missing GAIN_DB"),
                            (text + "NF_DB = 3\n", "given twice")]:
        path.write_text(broken)
        with pytest.raises(MeasurementError, match=message):
            model.read_parameters(path)
    with pytest.raises(MeasurementError, match="no such file"):
        model.read_parameters(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError, match="lack NF_DB"):
        model.write_parameters(path, {k: v for k, v in PARAMETERS.items() if k != "NF_DB"}, [])


# ------------------------------------------------------------------
# fitting
# ------------------------------------------------------------------

def test_limiter_sharpness_matches_the_model():
    source = (ROOT / "model/domira_model.sv").read_text()
    constant = float(re.search(r"CLIP_SHARPNESS\s*=\s*([0-9.]+)", source).group(1))
    assert constant == model.CLIP_SHARPNESS


def test_compression_of_a_tanh_and_a_clip():
    # A tanh alone compresses a sine 1 dB at a drive of 0.7127 times its limit.
    assert model.compression_db(1.0, 1.0 / U1DB_TANH, 1e6) == pytest.approx(1.0, abs=1e-3)
    assert model.compression_db(1e-3, 1.7, 1.3) == pytest.approx(0.0, abs=1e-5)

    # Far below a clip of x / (1 + x^4)^(1/4) the fundamental of a sine of
    # peak a loses (3/32) a^4, the mean of sin^6 against sin^2 over the period.
    drive = 0.1
    fundamental = drive * (1.0 - 0.25 * (5.0 / 8.0) * drive ** 4 / 0.5 * 0.5)
    assert model.compression_db(drive, 1e6, 1.0) == pytest.approx(
        -20 * math.log10(fundamental / drive), rel=2e-3)


def test_limits_recover_a_known_limiter():
    soft, clip = 1.9, 1.25
    scale = brentq(lambda drive: model.compression_db(drive, soft, clip) - 1.0, 0.1, 5.0, xtol=1e-13)
    top_db = 6.0
    top = model.compression_db(10 ** (top_db / 20) * scale, soft, clip)
    fitted = model.limits_from_compression(top_db, top)
    assert fitted == pytest.approx((soft / scale, clip / scale), rel=1e-5)
    assert model.compression_db(1.0, *fitted) == pytest.approx(1.0, abs=1e-9)


def test_limits_outside_the_reach_fail():
    with pytest.raises(MeasurementError, match="outside the limiter's reach"):
        model.limits_from_compression(6.0, 9.0)
    with pytest.raises(MeasurementError, match="outside the limiter's reach"):
        model.limits_from_compression(6.0, 2.0)
    with pytest.raises(MeasurementError, match="above the 1 dB point"):
        model.limits_from_compression(-2.0, 3.0)
    with pytest.raises(MeasurementError, match="finite"):
        model.limits_from_compression(float("nan"), 3.0)


def test_resonance_recovered_from_s21():
    frequency = np.linspace(0.1e9, 10e9, 991)
    for resonance, quality in [(2.35e9, 3.0), (2.41e9, 2.5), (2.52e9, 4.0)]:
        s21_db = 12.0 + model.resonance_response_db(frequency, resonance, quality)
        found = model.resonance_from_s21(frequency, s21_db)
        assert found == pytest.approx((resonance, quality), rel=1e-4)


def test_flat_or_hollow_s21_fails():
    frequency = np.linspace(0.1e9, 10e9, 991)
    with pytest.raises(MeasurementError, match="0 second-order resonances"):
        model.resonance_from_s21(frequency, np.full(frequency.size, 12.0))
    hollow = 12.0 + 1e-19 * (frequency - 2.44e9) ** 2
    with pytest.raises(MeasurementError, match="0 second-order resonances"):
        model.resonance_from_s21(frequency, hollow)
    with pytest.raises(MeasurementError, match="does not cover"):
        model.resonance_from_s21(frequency[:200], np.full(200, 12.0))


def test_settle_tau():
    assert model.settle_tau_ns(400.0, 100.0) == pytest.approx(300.0 / math.log(50.0))
    assert model.settle_tau_ns(400.0, 100.0, tolerance=0.1) == pytest.approx(300.0 / math.log(10.0))
    with pytest.raises(MeasurementError, match="does not follow"):
        model.settle_tau_ns(100.0, 400.0)
    with pytest.raises(MeasurementError, match="finite"):
        model.settle_tau_ns(float("nan"), 100.0)


# ------------------------------------------------------------------
# tones
# ------------------------------------------------------------------

def test_fundamental_amplitude_and_phase():
    for amplitude, phase in [(0.3, 0.0), (0.6, 1.1)]:
        time, values = tone(amplitude, phase=phase)
        assert model.fundamental(time, values, FREQUENCY) == pytest.approx(amplitude, rel=1e-3)


def test_fundamental_of_a_part_cycle_record():
    for cycles, phase in [(20.37, 0.0), (20.37, 1.3), (9.9, 2.2)]:
        time = np.arange(int(cycles * 40) + 1) / (40 * FREQUENCY)
        values = 0.25 * np.sin(2 * np.pi * FREQUENCY * time + phase) + 0.1
        assert model.fundamental(time, values, FREQUENCY) == pytest.approx(0.25, rel=1e-4)


def test_window_gain_of_an_open_circuit_source():
    # 0.25 V out of a 1 V open-circuit source is 0.5 of its available voltage.
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.5, 1.0, 4000)) / (40 * FREQUENCY)
    source = np.sin(2 * np.pi * FREQUENCY * time)
    output = 0.25 * np.sin(2 * np.pi * FREQUENCY * time - 0.7)
    start = 10 / FREQUENCY
    assert model.window_gain_db(time, source, output, FREQUENCY, start, start + 50 / FREQUENCY) == \
        pytest.approx(20 * math.log10(0.5), abs=1e-4)
    with pytest.raises(MeasurementError, match="whole number"):
        model.window_gain_db(time, source, output, FREQUENCY, start, start + 50.5 / FREQUENCY)
    with pytest.raises(MeasurementError, match="does not cover"):
        model.window_gain_db(time, source, output, FREQUENCY, start, start + 500 / FREQUENCY)
    coarse = time[::3]
    with pytest.raises(MeasurementError, match="coarsely"):
        model.window_gain_db(coarse, source[::3], output[::3], FREQUENCY, start, start + 50 / FREQUENCY)


def test_tone_plan(tmp_path):
    path = tmp_path / "tones.cfg"
    path.write_text("tone_1 2.4E+09 -30 1.5E-08 3.58333E-08\ntone_2 2.48E+09 -30 5.28333E-08 7.29946E-08\n")
    assert model.read_tone_plan(path) == [(2.4e9, -30.0, 1.5e-8, 3.58333e-8),
                                          (2.48e9, -30.0, 5.28333e-8, 7.29946e-8)]
    path.write_text("tone_2 2.4E+09 -30 1.5E-08 3.58333E-08\n")
    with pytest.raises(MeasurementError, match="line 1: expected .tone_1"):
        model.read_tone_plan(path)
    path.write_text("tone_1 2.4E+09 -30 4E-08 3E-08\n")
    with pytest.raises(MeasurementError, match="to after from"):
        model.read_tone_plan(path)
    path.write_text("\n")
    with pytest.raises(MeasurementError, match="empty"):
        model.read_tone_plan(path)


def test_voltage_gain_sign():
    time, inputs = tone(0.01)
    assert model.voltage_gain_db(time, inputs, 2 * inputs, FREQUENCY) == pytest.approx(6.0206, abs=1e-3)
    assert model.voltage_gain_db(time, 2 * inputs, inputs, FREQUENCY) == pytest.approx(-6.0206, abs=1e-3)


def test_short_or_broken_tone_fails():
    time, values = tone(0.1, cycles=2)
    with pytest.raises(MeasurementError, match="cycles"):
        model.fundamental(time, values, FREQUENCY)
    time, values = tone(0.1)
    with pytest.raises(MeasurementError, match="does not increase"):
        model.fundamental(time[::-1], values, FREQUENCY)
    with pytest.raises(MeasurementError, match="zero"):
        model.voltage_gain_db(time, values, 0 * values, FREQUENCY)


def test_tone_record(tmp_path):
    path = write_tone_record(tmp_path / "tones.dat", [(-30.0, 12.0), (-10.0, 11.0), (-5.0, 9.0)])
    gains = model.tone_gains(path, FREQUENCY)
    assert [level for level, _ in gains] == [-30.0, -10.0, -5.0]
    assert [gain for _, gain in gains] == pytest.approx([12.0, 11.0, 9.0], abs=0.01)


def test_garbled_tone_record_fails(tmp_path):
    path = write_tone_record(tmp_path / "tones.dat", [(-30.0, 12.0)])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [lines[5] + " 7"] + lines[6:]))
    with pytest.raises(MeasurementError, match="line 6: expected 4 columns"):
        model.tone_gains(path, FREQUENCY)
    path.write_text("\n".join(lines[:5] + ["0.1 -30 nan 1"] + lines[6:]))
    with pytest.raises(MeasurementError, match="not a number"):
        model.tone_gains(path, FREQUENCY)
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        model.tone_gains(path, FREQUENCY)


def test_p1db_interpolates():
    levels = np.arange(-20.0, 0.5, 1.0)
    gains = [(level, 12.0 - max(0.0, 0.5 * (level + 10.0))) for level in levels]
    assert model.p1db_from_gains(gains) == pytest.approx(-8.0)
    steeper = [(level, 12.0 - max(0.0, 1.0 * (level + 10.0))) for level in levels]
    assert model.p1db_from_gains(steeper) == pytest.approx(-9.0)


def test_p1db_fails_without_compression():
    with pytest.raises(MeasurementError, match="falls only"):
        model.p1db_from_gains([(-30.0, 12.0), (-20.0, 11.8), (-10.0, 11.5)])
    with pytest.raises(MeasurementError, match="too few"):
        model.p1db_from_gains([(-30.0, 12.0), (-20.0, 10.0)])
    with pytest.raises(MeasurementError, match="do not increase"):
        model.p1db_from_gains([(-20.0, 12.0), (-30.0, 12.0), (-10.0, 10.0)])


# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------

def test_gain_error_is_the_worst_in_either_order():
    pairs = [(12.9, 12.5), (10.0, 10.1)]
    assert model.gain_error_db(pairs) == pytest.approx(0.4)
    assert model.gain_error_db(pairs[::-1]) == pytest.approx(0.4)
    assert model.gain_error_db([(12.5, 12.9), (10.1, 10.0)]) == pytest.approx(0.4)
    assert model.gain_error_db([(10.0, 10.3), (12.0, 12.6)]) == pytest.approx(0.6)


def test_settle_error_is_a_share_of_the_transistors():
    assert model.settle_error_pct(330.0, 300.0) == pytest.approx(10.0)
    assert model.settle_error_pct(270.0, 300.0) == pytest.approx(10.0)
    assert model.settle_error_pct(300.0, 300.0) == 0.0
    with pytest.raises(MeasurementError, match="positive"):
        model.settle_error_pct(300.0, 0.0)
    with pytest.raises(MeasurementError, match="finite"):
        model.settle_error_pct(float("inf"), 300.0)


def test_gain_error_fails_on_bad_input():
    with pytest.raises(MeasurementError, match="no gain pair"):
        model.gain_error_db([])
    with pytest.raises(MeasurementError, match="not finite"):
        model.gain_error_db([(12.0, float("nan"))])


# ------------------------------------------------------------------
# the model in Icarus
# ------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_meets_its_own_parameters(tmp_path):
    program = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "domira_model_tb",
                    *model.icarus_overrides(PARAMETERS, "domira_model_tb"), "-o", str(program),
                    str(ROOT / "tb/domira_model_tb.sv"), str(ROOT / "model/domira_model.sv"),
                    str(ROOT / "rtl/domira_sequencer.sv"), f"{KIT}/primitives.v",
                    f"{KIT}/sky130_fd_sc_hd.v"], check=True, capture_output=True)
    sweep = subprocess.run(["vvp", "-n", str(program), "+mode=sweep", "+out=sweep.dat",
                            "+start=-30", "+stop=0", "+step=1"], cwd=tmp_path, check=True,
                           capture_output=True, text=True)
    gains = model.tone_gains(tmp_path / "sweep.dat", FREQUENCY)

    # The tone is held for 10 ps steps, which costs sinc(pi f T), and the
    # tanh has begun to compress at -30 dBm.
    held = math.pi * FREQUENCY * 10e-12
    expected = (PARAMETERS["GAIN_DB"] + 20 * math.log10(math.sin(held) / held)
                - model.compression_db(10 ** ((-30 - PARAMETERS["P1DB_IN_DBM"]) / 20),
                                       PARAMETERS["SOFT_LIMIT"], PARAMETERS["CLIP_LIMIT"]))
    assert gains[0][1] == pytest.approx(expected, abs=0.002)
    assert model.p1db_from_gains(gains) == pytest.approx(PARAMETERS["P1DB_IN_DBM"], abs=0.05)
    assert model.read_figures(sweep.stdout, ("nf_db",), "sweep")["nf_db"] == pytest.approx(2.18)

    # band shape and compression against the Python forms
    def gain_at(frequency_ghz, level_dbm):
        subprocess.run(["vvp", "-n", str(program), "+mode=sweep", "+out=tone.dat",
                        f"+frequency={frequency_ghz}", f"+start={level_dbm}", f"+stop={level_dbm}",
                        "+step=1", "+settle=32", "+cycles=100"], cwd=tmp_path, check=True, capture_output=True)
        [(_, gain)] = model.tone_gains(tmp_path / "tone.dat", frequency_ghz * 1e9)
        return gain

    centre = gain_at(2.44, -40.0)
    for frequency_ghz in (2.40, 2.48):
        expected = (model.resonance_response_db(frequency_ghz, PARAMETERS["RESONANCE_GHZ"], PARAMETERS["RESONANCE_Q"])
                    - model.resonance_response_db(2.44, PARAMETERS["RESONANCE_GHZ"], PARAMETERS["RESONANCE_Q"]))
        assert gain_at(frequency_ghz, -40.0) - centre == pytest.approx(expected, abs=0.003)
    for above_db in (-10.0, 3.0):
        expected = model.compression_db(10 ** (above_db / 20), PARAMETERS["SOFT_LIMIT"], PARAMETERS["CLIP_LIMIT"])
        level = PARAMETERS["P1DB_IN_DBM"] + above_db
        assert centre - gain_at(2.44, level) == pytest.approx(expected, abs=0.005)

    # wake-up timing
    wake = subprocess.run(["vvp", "-n", str(program), "+mode=wake", "+out=wake.dat", "+trace=supply.dat"],
                          cwd=tmp_path, check=True, capture_output=True, text=True)
    printed = model.read_figures(wake.stdout, ("ready_ns", "power_good_ns", "power_good_again_ns",
                                               "enable_ns", "disable_ns"), "wake")
    assert printed["power_good_ns"] == pytest.approx(100.0, abs=0.01)
    assert printed["power_good_again_ns"] == pytest.approx(100.0, abs=0.01)
    assert 18 * 31.25 < printed["ready_ns"] < 20 * 31.25 + 100.0
    # The bias is updated every nanosecond, so the edges of the band are kept 2 ns clear.
    trace = model.read_columns(tmp_path / "supply.dat", 2)
    settled = trace[(trace[:, 0] > printed["enable_ns"] + 102.0 + 60.0 * math.log(50.0))
                    & (trace[:, 0] < printed["disable_ns"])]
    early = trace[(trace[:, 0] > printed["enable_ns"] + 101.0)
                  & (trace[:, 0] < printed["enable_ns"] + 98.0 + 60.0 * math.log(50.0))]
    assert np.all(settled[:, 1] >= 0.98 * PARAMETERS["IDD_ON_A"])
    assert np.all(early[:, 1] < 0.98 * PARAMETERS["IDD_ON_A"])


# ------------------------------------------------------------------
# the bench command
# ------------------------------------------------------------------

def run_bench(environment):
    return subprocess.run([sys.executable, str(ROOT / "scripts/model_bench.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_bench_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_bench(environment)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bench_with_a_broken_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    result = run_bench(environment)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("model_bench: transistor_sparam")
