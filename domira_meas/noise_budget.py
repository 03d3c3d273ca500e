# ------------------------------------------------------------------
# noise_budget.py : noise factor shares from per-device noise
# ------------------------------------------------------------------

import re

import numpy as np

from domira_meas import MeasurementError
from domira_meas.noise import BOLTZMANN, R_SOURCE, T0_K
from domira_meas.readers import parse_number, read_text

F_CENTRE_HZ   = 2.44e9
SUM_TOLERANCE = 0.01
PREFIXES      = ("onoise_", "onoise.")
TOTALS        = {"onoise_spectrum", "inoise_spectrum"}
DEVICE_LINE   = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet\w*",
                           re.IGNORECASE)
RESISTOR_LINE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po\w*",
                           re.IGNORECASE)

# group, test on the lower-case device path below the bench's xdut
GROUPS = [
    ("Lg loss",                  lambda path, core: path.startswith("r.xlg.")),
    ("Ls loss",                  lambda path, core: path.startswith("r.xls.")),
    ("Gate resistance",          lambda path, core: path == "r.rgate"),
    ("RB",                       lambda path, core: core == "rb"),
    ("M1",                       lambda path, core: core == "m1"),
    ("M2",                       lambda path, core: core == "m2"),
    ("Ld loss and RD",           lambda path, core: path.startswith("r.xld.") or core == "rd"),
    ("Mirror, VCAS and switches", lambda path, core: core == "other"),
    ("Bias",                     lambda path, core: path[2:].startswith("xbias.")),
]


def read_table(path):
    """Names and the row at 2.44 GHz of a wrdata file of every noise vector."""
    lines = read_text(path).rstrip().splitlines()
    names = lines[0].split()
    if not names or names[0] != "frequency":
        raise MeasurementError(f"{path} line 1: expected a header starting with 'frequency'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: expected {len(names)} numbers, "
                                   f"found {len(fields)}")
        rows.append([parse_number(field, f"{path} line {number}") for field in fields])
    if not rows:
        raise MeasurementError(f"{path}: no data row")
    data = np.array(rows)
    match = np.nonzero(np.isclose(data[:, 0], F_CENTRE_HZ, rtol=1e-9, atol=0))[0]
    if match.size != 1:
        raise MeasurementError(f"{path}: no single row at 2.44 GHz")
    return names, data[match[0]]


def device_totals(names, row, path="data"):
    """Output noise density of each device, its own parts (thermal, flicker, ...) left out."""
    values = {name.lower(): value for name, value in zip(names, row)}
    for total in TOTALS:
        if total not in values:
            raise MeasurementError(f"{path}: no {total}")

    # BSIM4 joins a device and its parts with dots, other devices with underscores
    devices = {name for name in values if name.startswith(PREFIXES) and name not in TOTALS}
    totals = {}
    for name in devices:
        if any(name.rpartition(mark)[0] in devices for mark in "._"):
            continue
        if values[name] < 0 or not np.isfinite(values[name]):
            raise MeasurementError(f"{path}: {name} is not a density")
        totals[name[len(PREFIXES[0]):]] = values[name]
    if not totals:
        raise MeasurementError(f"{path}: no device noise, so no summary was asked of .noise")

    # the parts must add up in power to the spectrum, or a device is missing
    added = sum(value**2 for value in totals.values())
    spectrum = values["onoise_spectrum"] ** 2
    if abs(added - spectrum) > SUM_TOLERANCE * spectrum:
        raise MeasurementError(f"{path}: device noise adds up to {added:.4g} V^2/Hz, "
                               f"the spectrum is {spectrum:.4g} V^2/Hz")
    return totals, values["onoise_spectrum"], values["inoise_spectrum"]


def core_roles(cells_path):
    """Devices of domira_core by their nets: M1 on G and S, M2 on VCAS and D, RB from VB to X,
    RD from D to VDD."""
    text = read_text(cells_path)
    roles, inside = {}, False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt":
            inside = fields[1] == "domira_core"
            continue
        if fields[:1] and fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        match = RESISTOR_LINE.match(line)
        if match:
            name, *ends = (group.lower() for group in match.groups())
            roles[name] = {frozenset({"vb", "x"}): "rb",
                           frozenset({"d", "vdd"}): "rd"}.get(frozenset(ends), "other")
            continue
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        name, drain, gate, source = (group.lower() for group in match.groups())
        channel = {drain, source}
        if gate == "g" and "s" in channel:
            roles[name] = "m1"
        elif gate == "vcas" and "d" in channel:
            roles[name] = "m2"
        else:
            roles[name] = "other"
    if "m1" not in roles.values() or "m2" not in roles.values():
        raise MeasurementError(f"{cells_path}: domira_core holds no M1 or no M2 device")
    return roles


def group_of(device, roles):
    kind, _, path = device.partition(".")
    if not path.startswith("xdut."):
        return "Bench"
    path = f"{kind}.{path[len('xdut.'):]}"
    core = None
    if path[2:].startswith("xcore."):
        core = roles.get(path[2:].split(".")[1], "other")
    for label, test in GROUPS:
        if test(path, core):
            return label
    return "Other"


def budget(data_path, cells_path):
    """Noise factor and the share of F - 1 that each group adds, at 2.44 GHz."""
    names, row = read_table(data_path)
    totals, output, density = device_totals(names, row, data_path)
    roles = core_roles(cells_path)
    excess = density**2 / (4 * BOLTZMANN * T0_K * R_SOURCE)
    shares = {}
    for device, value in totals.items():
        label = group_of(device, roles)
        shares[label] = shares.get(label, 0.0) + excess * value**2 / output**2
    return 1 + excess, shares
