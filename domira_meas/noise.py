# ------------------------------------------------------------------
# noise.py : noise figure from the input-referred noise density
# ------------------------------------------------------------------

import numpy as np

from domira_meas import MeasurementError
from domira_meas.readers import read_wrdata

BOLTZMANN   = 1.380649e-23
T0_K        = 290.0
R_SOURCE    = 50.0
F_CENTRE_HZ = 2.44e9


def noise_factor(density):
    # The bench's source resistor is noiseless, so its 290 K share is added here.
    return 1 + density**2 / (4 * BOLTZMANN * T0_K * R_SOURCE)


def measure(path):
    names, data = read_wrdata(path, "frequency")
    if names != ["inoise_spectrum"]:
        raise MeasurementError(f"{path} line 1: expected the columns 'frequency inoise_spectrum', "
                               f"found 'frequency {' '.join(names)}'")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] <= 0:
        raise MeasurementError(f"{path}: frequency is not positive")
    if not frequency[0] <= F_CENTRE_HZ <= frequency[-1]:
        raise MeasurementError(f"{path}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                               "does not hold 2.44 GHz")
    if np.any(density <= 0):
        raise MeasurementError(f"{path}: inoise_spectrum is not positive")

    factor = noise_factor(density)
    nf_db = 10 * np.log10(np.interp(np.log(F_CENTRE_HZ), np.log(frequency), factor))
    return [("nf_db", nf_db)]
