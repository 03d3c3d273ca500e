# ------------------------------------------------------------------
# sparam.py : gain, match and stability from Touchstone
# ------------------------------------------------------------------

import warnings

import numpy as np
import skrf

from domira_meas import MeasurementError
from domira_meas.readers import parse_number, read_text

F_CENTRE_HZ   = 2.44e9
BAND_LOW_HZ   = 2.40e9
BAND_HIGH_HZ  = 2.48e9
SWEEP_LOW_HZ  = 0.1e9
SWEEP_HIGH_HZ = 10e9
BAND_POINTS   = 5
UNITS         = {"hz", "khz", "mhz", "ghz"}
FORMATS       = {"ri", "ma", "db"}


def check_touchstone(path, text):
    """Hold the file to one 2-port S-parameter sweep in 50 ohm, one line per frequency."""
    option = None
    previous = -np.inf
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path} line {number}"
        body = line.split("!")[0].split()
        if not body:
            continue
        if body[0] == "#":
            if option is not None:
                raise MeasurementError(f"{where}: second option line")
            option = [token.lower() for token in body[1:]]
            if (len(option) != 5 or option[0] not in UNITS or option[1] != "s"
                    or option[2] not in FORMATS or option[3] != "r"):
                raise MeasurementError(f"{where}: option line '{line.strip()}' is not "
                                       "'# <unit> S <format> R <ohms>'")
            if parse_number(option[4], where) != 50:
                raise MeasurementError(f"{where}: reference is {option[4]} ohm, not 50 "
                                       "(let Rbase = 50 before wrs2p)")
            continue
        if option is None:
            raise MeasurementError(f"{where}: data before the option line")
        if len(body) != 9:
            raise MeasurementError(f"{where}: expected 9 numbers of a 2-port, found {len(body)}")
        values = [parse_number(field, where) for field in body]

        # scikit-rf would take a falling frequency as the start of noise data and drop the rest
        if values[0] <= previous:
            raise MeasurementError(f"{where}: frequencies do not increase")
        previous = values[0]
    if option is None:
        raise MeasurementError(f"{path}: no option line")


def measure(path):
    text = read_text(path)
    check_touchstone(path, text)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            network = skrf.Network(str(path))
        except Exception as error:
            raise MeasurementError(f"{path}: scikit-rf cannot read it ({error})")

    frequency = network.f
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if len(frequency) < 2:
        raise MeasurementError(f"{path}: fewer than two frequencies")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: holds an S-parameter that is not finite")

    # magnitudes in dB, floored so that a perfect match stays finite
    magnitude_db = 20 * np.log10(np.maximum(np.abs(network.s), 1e-15))

    # sweep coverage
    if frequency[0] > SWEEP_LOW_HZ * (1 + 1e-6) or frequency[-1] < SWEEP_HIGH_HZ * (1 - 1e-6):
        raise MeasurementError(f"{path}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                               "does not cover 0.1 to 10 GHz")
    inside = (frequency >= BAND_LOW_HZ) & (frequency <= BAND_HIGH_HZ)
    if np.count_nonzero(inside) < BAND_POINTS:
        raise MeasurementError(f"{path}: {np.count_nonzero(inside)} points within 2.40 to "
                               f"2.48 GHz, at least {BAND_POINTS} are needed")

    # forward gain at the centre
    s21_db = np.interp(F_CENTRE_HZ, frequency, magnitude_db[:, 1, 0])

    # worst input and output match, band edges included
    def band_max(values):
        edges = np.interp([BAND_LOW_HZ, BAND_HIGH_HZ], frequency, values)
        return max(np.max(values[inside]), np.max(edges))

    s11_max_db = band_max(magnitude_db[:, 0, 0])
    s22_max_db = band_max(magnitude_db[:, 1, 1])

    # least stability factors
    k = network.stability
    if not np.all(np.isfinite(k)):
        raise MeasurementError(f"{path}: Rollett K is undefined where S12 or S21 is zero")
    k_min = np.min(k)
    mu_min = np.min(edwards_sinsky_mu(network.s))

    return [("s21_db", s21_db), ("s11_max_db", s11_max_db), ("s22_max_db", s22_max_db),
            ("k_min", k_min), ("mu_min", mu_min)]


def edwards_sinsky_mu(s):
    """Distance from the centre of the Smith chart to the nearest unstable load."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21

    # S12 S21 is not zero here, since K is checked first
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
