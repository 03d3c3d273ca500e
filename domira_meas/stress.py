# ------------------------------------------------------------------
# stress.py : input power at a peak-voltage rating
# ------------------------------------------------------------------

import numpy as np

from domira_meas import MeasurementError
from domira_meas import compression
from domira_meas.readers import read_wrdata

PEAK_VECTOR = "vds_m2_peak"


def power_at_limit(p_in, peak, limit, path="data"):
    """Input power at which peak first reaches limit, linear between steps."""
    p_in = np.asarray(p_in, dtype=float)
    peak = np.asarray(peak, dtype=float)
    if p_in.shape != peak.shape or p_in.size < 2:
        raise MeasurementError(f"{path}: needs two or more steps of input power and peak")
    if np.any(np.diff(p_in) <= 0):
        raise MeasurementError(f"{path}: input power does not increase from step to step")
    if not np.all(np.isfinite(peak)):
        raise MeasurementError(f"{path}: a peak value is not finite")
    if peak[0] >= limit:
        raise MeasurementError(f"{path}: the peak is {peak[0]:.4g} V at the first step, "
                               f"already at or over {limit:.4g} V")

    over = np.nonzero(peak >= limit)[0]
    if over.size == 0:
        raise MeasurementError(f"{path}: the peak stays under {limit:.4g} V up to "
                               f"{p_in[-1]:.4g} dBm (highest {peak.max():.4g} V)")
    step = over[0]
    fraction = (limit - peak[step - 1]) / (peak[step] - peak[step - 1])
    return p_in[step - 1] + fraction * (p_in[step] - p_in[step - 1])


def steps(config_path, data_path, vector=PEAK_VECTOR):
    """Available input power and the peak of one vector in every step of a compression run."""
    setup = compression.read_setup(config_path)
    names, data = read_wrdata(data_path, "time")
    if vector not in names:
        raise MeasurementError(f"{data_path} line 1: no vector '{vector}' "
                               f"among {' '.join(names)}")
    column = names.index(vector)
    _, _, peak = compression.fundamentals(data[:, 0], data[:, 1:], setup, data_path)
    p_in = setup["p_start_dbm"] + setup["p_step_db"] * np.arange(setup["steps"])
    return p_in, peak[:, column]


def measure(config_path, data_path, limit):
    p_in, peak = steps(config_path, data_path)
    return power_at_limit(p_in, peak, limit, data_path)
