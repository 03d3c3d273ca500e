# ------------------------------------------------------------------
# test_noise.py : noise figure from inoise_spectrum
# ------------------------------------------------------------------

import numpy as np
import pytest

from domira_meas import MeasurementError
from domira_meas.noise import measure

BOLTZMANN = 1.380649e-23


def density_for(factor):
    return np.sqrt((factor - 1) * 4 * BOLTZMANN * 290 * 50)


# ------------------------------------------------------------------
# known answer: matched 3 dB pad in ngspice, noiseless source
# ------------------------------------------------------------------

@pytest.mark.parametrize("celsius", [27, 125])
def test_pad_3db(run_ngspice, run_meas, celsius):
    folder = run_ngspice(f"pad_3db_noise_{celsius}c.sp")
    result = run_meas("noise", folder=folder)
    assert result.returncode == 0, result.stderr
    loss = 10 ** (3 / 10)
    expected = 10 * np.log10(1 + (loss - 1) * (celsius + 273.15) / 290)
    assert set(result.figures) == {"nf_db"}
    assert result.figures["nf_db"] == pytest.approx(expected, abs=0.02)


# ------------------------------------------------------------------
# interpolation in log frequency
# ------------------------------------------------------------------

def test_interpolated_in_log_frequency(tmp_path, writers):
    frequency = np.geomspace(1e9, 10e9, 11)
    factor = 2 + np.log10(frequency / 1e9)
    path = writers.wrdata(tmp_path / "noise.dat", ["frequency", "inoise_spectrum"],
                          [frequency, density_for(factor)])
    expected = 10 * np.log10(2 + np.log10(2.44))
    assert dict(measure(path))["nf_db"] == pytest.approx(expected, abs=1e-6)


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

def good_file(tmp_path, writers):
    frequency = np.geomspace(1e9, 10e9, 11)
    return writers.wrdata(tmp_path / "noise.dat", ["frequency", "inoise_spectrum"],
                          [frequency, density_for(np.full(11, 2.0))])


def test_missing_file(tmp_path, run_meas, expect_failure):
    expect_failure(run_meas("noise", folder=tmp_path), r"noise\.dat: no such file")


def test_empty_file(tmp_path, run_meas, expect_failure):
    (tmp_path / "noise.dat").write_text("\n")
    expect_failure(run_meas("noise", folder=tmp_path), r"file is empty")


def test_garbled_line(tmp_path, writers, run_meas, expect_failure):
    path = good_file(tmp_path, writers)
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:20] + "#" + lines[5][21:]
    path.write_text("\n".join(lines) + "\n")
    expect_failure(run_meas("noise", folder=tmp_path), r"line 6: .* is not a number")


def test_explicit_file(tmp_path, writers, run_meas):
    path = good_file(tmp_path, writers)
    result = run_meas("noise", path)
    assert result.returncode == 0, result.stderr
    assert result.figures["nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-5)


@pytest.mark.parametrize("names, columns, pattern", [
    (None, 2, r"header starting with 'frequency'"),
    (["frequency", "inoise_spectrum", "frequency", "onoise_spectrum"], 4, r"wr_singlescale"),
    (["frequency", "onoise_spectrum"], 2, r"expected the columns 'frequency inoise_spectrum'"),
    (["frequency", "inoise_spectrum", "onoise_spectrum"], 3, r"expected the columns"),
    (["frequency", "inoise_spectrum"], 3, r"expected 2 numbers as in the header, found 3"),
], ids=["no_names", "no_singlescale", "wrong_vector", "extra_vector", "extra_column"])
def test_wrong_layout(tmp_path, writers, names, columns, pattern):
    frequency = np.geomspace(1e9, 10e9, 11)
    data = [frequency] + [density_for(np.full(11, 2.0))] * (columns - 1)
    path = writers.wrdata(tmp_path / "noise.dat", names or ["x"], data)
    if names is None:
        path.write_text("".join(path.read_text().splitlines(True)[1:]))
    with pytest.raises(MeasurementError, match=pattern):
        measure(path)


@pytest.mark.parametrize("frequency, factor, pattern", [
    (np.geomspace(1e9, 2.4e9, 11), np.full(11, 2.0), r"does not hold 2\.44 GHz"),
    (np.geomspace(1e9, 10e9, 11)[::-1], np.full(11, 2.0), r"frequency does not increase"),
], ids=["no_centre", "falling"])
def test_out_of_range(tmp_path, writers, frequency, factor, pattern):
    path = writers.wrdata(tmp_path / "noise.dat", ["frequency", "inoise_spectrum"],
                          [frequency, density_for(factor)])
    with pytest.raises(MeasurementError, match=pattern):
        measure(path)


def test_zero_density(tmp_path, writers):
    frequency = np.geomspace(1e9, 10e9, 11)
    path = writers.wrdata(tmp_path / "noise.dat", ["frequency", "inoise_spectrum"],
                          [frequency, np.zeros(11)])
    with pytest.raises(MeasurementError, match=r"not positive"):
        measure(path)
