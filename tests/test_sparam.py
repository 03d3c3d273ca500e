# ------------------------------------------------------------------
# test_sparam.py : gain, match and stability from Touchstone
# ------------------------------------------------------------------

import numpy as np
import pytest

from domira_meas import MeasurementError
from domira_meas.sparam import measure


def sweep():
    """0.1 to 10 GHz with 10 MHz steps about the band, whose edges fall between points."""
    frequency = np.concatenate((np.geomspace(0.1e9, 10e9, 201), np.arange(10) * 10e6 + 2.395e9))
    return np.unique(np.round(frequency))


def network(frequency, s11_db=-20.0, s21_db=10.0, s12=0.01, s22_db=-26.0):
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0] = 10 ** (np.broadcast_to(s11_db, frequency.shape) / 20) * np.exp(0.4j)
    s[:, 1, 1] = 10 ** (np.broadcast_to(s22_db, frequency.shape) / 20) * np.exp(-1.1j)
    s[:, 1, 0] = 10 ** (np.broadcast_to(s21_db, frequency.shape) / 20) * np.exp(-2.0j)
    s[:, 0, 1] = s12
    return s


def figures(results):
    return dict(results)


# ------------------------------------------------------------------
# known answer: matched 6 dB pad in ngspice
# ------------------------------------------------------------------

def test_pad_6db(run_ngspice, run_meas):
    folder = run_ngspice("pad_6db_sp.sp")
    result = run_meas("sparam", folder=folder)
    assert result.returncode == 0, result.stderr
    values = result.figures
    assert list(values) == ["s21_db", "s11_max_db", "s22_max_db", "k_min", "mu_min"]
    assert values["s21_db"] == pytest.approx(-6.02, abs=0.05)
    assert values["s11_max_db"] < -30
    assert values["s22_max_db"] < -30
    assert values["k_min"] > 1
    assert values["k_min"] == pytest.approx(2.125, abs=0.01)
    # matched and reciprocal, so mu = 1 / |S21|^2
    assert values["mu_min"] == pytest.approx(4.0, abs=0.01)


# ------------------------------------------------------------------
# interpolation, band edges and unit
# ------------------------------------------------------------------

def test_s21_interpolated_at_centre(tmp_path, writers):
    frequency = sweep()
    s21_db = 10 + 20 * (frequency - 2.44e9) / 1e9
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency, network(frequency, s21_db=s21_db))
    assert 2.44e9 not in frequency
    assert figures(measure(path))["s21_db"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("slope", [-1, 1], ids=["worst_low_edge", "worst_high_edge"])
def test_s11_worst_at_either_edge(tmp_path, writers, slope):
    # S11 is -10 dB at one edge and -15 dB at the other, and rises further outside the band
    frequency = sweep()
    position = (frequency - 2.40e9) / 0.08e9
    s11_db = np.where(slope < 0, -10 - 5 * position, -15 + 5 * position)
    s11_db = np.where((frequency > 2.3e9) & (frequency < 2.6e9), s11_db, -30)
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency, network(frequency, s11_db=s11_db))
    assert figures(measure(path))["s11_max_db"] == pytest.approx(-10.0, abs=1e-6)


def test_s11_peak_inside_band(tmp_path, writers):
    frequency = sweep()
    s11_db = np.where(np.isclose(frequency, 2.445e9), -8.0, -12.0)
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency, network(frequency, s11_db=s11_db))
    assert figures(measure(path))["s11_max_db"] == pytest.approx(-8.0, abs=1e-6)


@pytest.mark.parametrize("slope", [-1, 1], ids=["worst_low_edge", "worst_high_edge"])
def test_s22_worst_at_either_edge(tmp_path, writers, slope):
    # S22 is -9 dB at one edge and -14 dB at the other, and rises further outside the band,
    # while S11 stays at -20 dB
    frequency = sweep()
    position = (frequency - 2.40e9) / 0.08e9
    s22_db = np.where(slope < 0, -9 - 5 * position, -14 + 5 * position)
    s22_db = np.where((frequency > 2.3e9) & (frequency < 2.6e9), s22_db, -3)
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency, network(frequency, s22_db=s22_db))
    values = figures(measure(path))
    assert values["s22_max_db"] == pytest.approx(-9.0, abs=1e-6)
    assert values["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)


def test_s22_peak_inside_band(tmp_path, writers):
    frequency = sweep()
    s22_db = np.where(np.isclose(frequency, 2.445e9), -8.0, -12.0)
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency, network(frequency, s22_db=s22_db))
    assert figures(measure(path))["s22_max_db"] == pytest.approx(-8.0, abs=1e-6)


def test_ports_not_swapped(tmp_path, writers):
    # S11 worse than S22 and S21 larger than S12, so a swapped index shows
    frequency = sweep()
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency,
                              network(frequency, s11_db=-7.5, s22_db=-15.0, s21_db=12.0, s12=0.02))
    values = figures(measure(path))
    assert values["s11_max_db"] == pytest.approx(-7.5, abs=1e-6)
    assert values["s22_max_db"] == pytest.approx(-15.0, abs=1e-6)
    assert values["s21_db"] == pytest.approx(12.0, abs=1e-6)


def test_mu_known_answer(tmp_path, writers):
    # S11 = a, S22 = 0 and S12 S21 = p give mu = (1 - a) / p, while the source-side
    # mu' = 1 / (a + p) and K = (1 - a^2 + p^2) / 2p would read otherwise
    frequency = sweep()
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0] = 0.5 * np.exp(0.7j)
    s[:, 1, 0] = 2.0 * np.exp(-1.9j)
    s[:, 0, 1] = 0.05 * np.exp(0.3j)
    values = figures(measure(writers.touchstone(tmp_path / "sparam.s2p", frequency, s)))
    assert values["mu_min"] == pytest.approx(0.5 / 0.1, rel=1e-6)
    assert values["k_min"] == pytest.approx((1 - 0.25 + 0.01) / 0.2, rel=1e-6)


@pytest.mark.parametrize("end", ["low", "high"])
def test_mu_least_at_either_end(tmp_path, writers, end):
    # with S11 = S22 = 0, mu = 1 / p for p = |S12 S21|, least where p is largest
    frequency = sweep()
    ramp = np.log(frequency / frequency[0]) / np.log(frequency[-1] / frequency[0])
    p = 0.8 - 0.6 * ramp if end == "low" else 0.2 + 0.6 * ramp
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = p / 3.0
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency, s)
    assert figures(measure(path))["mu_min"] == pytest.approx(1 / 0.8, rel=1e-6)


@pytest.mark.parametrize("end", ["low", "high"])
def test_k_least_at_either_end(tmp_path, writers, end):
    # with S11 = S22 = 0, K = (1 + p^2) / 2p for p = |S12 S21|, least where p is largest
    frequency = sweep()
    ramp = np.log(frequency / frequency[0]) / np.log(frequency[-1] / frequency[0])
    p = 0.3 - 0.2 * ramp if end == "low" else 0.1 + 0.2 * ramp
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = p / 3.0
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency, s)
    assert figures(measure(path))["k_min"] == pytest.approx((1 + 0.09) / 0.6, rel=1e-6)


@pytest.mark.parametrize("unit, form", [("GHz", "MA"), ("MHz", "DB"), ("kHz", "RI")])
def test_unit_and_format_are_read(tmp_path, writers, unit, form):
    frequency = sweep()
    s = network(frequency, s11_db=-12 + (frequency - 2.4e9) / 1e9, s21_db=11.5)
    reference = figures(measure(writers.touchstone(tmp_path / "hz.s2p", frequency, s)))
    other = figures(measure(writers.touchstone(tmp_path / "other.s2p", frequency, s, unit, form)))
    for name in reference:
        assert other[name] == pytest.approx(reference[name], rel=1e-6)


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

def test_missing_file(tmp_path, run_meas, expect_failure):
    expect_failure(run_meas("sparam", folder=tmp_path), r"sparam\.s2p: no such file")


def test_empty_file(tmp_path, run_meas, expect_failure):
    (tmp_path / "sparam.s2p").write_text("")
    expect_failure(run_meas("sparam", folder=tmp_path), r"file is empty")


def test_garbled_line(tmp_path, writers, run_meas, expect_failure):
    path = writers.touchstone(tmp_path / "sparam.s2p", sweep(), network(sweep()))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(run_meas("sparam", folder=tmp_path), r"line 41: .* is not a number")


def test_no_signoff_dir(run_meas, expect_failure):
    expect_failure(run_meas("sparam"), r"SIGNOFF_DIR is not set")


def replace_row(text, row, change):
    lines = text.splitlines()
    lines[row + 2] = " " + "  ".join(change(lines[row + 2].split()))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, pattern", [
    (lambda text: text.replace("R 50", "R 75"), r"reference is 75 ohm"),
    (lambda text: text.replace("# Hz S RI R 50", "# Hz Y RI R 50"), r"option line"),
    (lambda text: text.replace("# Hz S RI R 50\n", ""), r"data before the option line"),
    (lambda text: replace_row(text, 30, lambda fields: fields[:-1]), r"line 33: expected 9 numbers"),
    (lambda text: replace_row(text, 30, lambda fields: fields[:3] + ["nan"] + fields[4:]),
     r"line 33: 'nan' is not a number"),
], ids=["reference", "parameter", "no_option", "short_row", "nan"])
def test_bad_content(tmp_path, writers, edit, pattern):
    path = writers.touchstone(tmp_path / "sparam.s2p", sweep(), network(sweep()))
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasurementError, match=pattern):
        measure(path)


@pytest.mark.parametrize("frequency, pattern", [
    (np.geomspace(0.1e9, 10e9, 1001)[:-50], r"does not cover 0\.1 to 10 GHz"),
    (np.geomspace(0.2e9, 10e9, 1001), r"does not cover 0\.1 to 10 GHz"),
    (np.geomspace(0.1e9, 10e9, 201), r"points within 2\.40 to 2\.48 GHz"),
], ids=["short_top", "short_bottom", "sparse_band"])
def test_sweep_out_of_range(tmp_path, writers, frequency, pattern):
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency, network(frequency))
    with pytest.raises(MeasurementError, match=pattern):
        measure(path)


def test_frequencies_must_increase(tmp_path, writers):
    frequency = sweep()
    frequency[[10, 11]] = frequency[[11, 10]]
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency, network(frequency))
    with pytest.raises(MeasurementError, match=r"do not increase"):
        measure(path)


def test_undefined_k(tmp_path, writers):
    frequency = sweep()
    path = writers.touchstone(tmp_path / "sparam.s2p", frequency, network(frequency, s12=0.0))
    with pytest.raises(MeasurementError, match=r"Rollett K is undefined"):
        measure(path)
