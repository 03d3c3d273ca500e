# ------------------------------------------------------------------
# test_noise_budget.py : noise factor shares by contributor
# ------------------------------------------------------------------

import math

import pytest

from domira_meas import MeasurementError
from domira_meas.noise import BOLTZMANN, R_SOURCE, T0_K
from domira_meas.noise_budget import budget

NFET = "sky130_fd_pr__nfet_01v8"
M_X1 = f"onoise.m.xdut.xcore.x1.m{NFET}"
M_X2 = f"onoise.m.xdut.xcore.x2.m{NFET}"
RES  = "sky130_fd_pr__res_high_po"

# output densities in V/sqrt(Hz), with the parts that must not count twice
DEVICES = {
    "onoise_r.xdut.xlg.r1":         3e-9,
    "onoise_r.xdut.xlg.r1_thermal": 3e-9,
    M_X1:                           2e-9,
    f"{M_X1}.id":                   2e-9,
    M_X2:                           1e-9,
    f"{M_X2}.1overf":               0.0,
    "onoise_r.xdut.rgate":          1e-9,
    "onoise_r.xdut.xcore.x7.r1":    1e-9,
    "onoise_r.xdut.xcore.x8.r1":    1e-9,
}
OUTPUT = math.sqrt(17) * 1e-9

# M1 on G and S, M2 on VCAS and D, RB from VB to X, RD from D to VDD
CELLS = f"""* cells
.subckt domira_core VDD VSS EN BYPASS IREF ICAS RF_IN RF_OUT X G S D
X1 cas G S VSS {NFET} w=4.26 l=0.15
X2 D VCAS cas VSS {NFET} w=4.26 l=0.25
X7 X vb VSS {RES}_0p35 l=20.5
X8 D VDD VSS {RES}_2p85 l=1
.ends
"""
SWAPPED = CELLS.replace("X1 cas G S", "X9 cas G S").replace("X2 D VCAS", "X1 D VCAS") \
               .replace("X9 cas G S", "X2 cas G S")


def write_table(path, rows):
    names = ["frequency", "frequency", "inoise_spectrum", *DEVICES, "onoise_spectrum"]
    lines = [" ".join(names)]
    for frequency, devices, output, excess in rows:
        density = math.sqrt(excess * 4 * BOLTZMANN * T0_K * R_SOURCE)
        values = [frequency, frequency, density, *devices.values(), output]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def centre_only(tmp_path, devices=DEVICES, output=OUTPUT, cells=CELLS):
    """Three points, of which only the middle one, at 2.44 GHz, holds the case."""
    wrong = {name: 5e-9 for name in devices}
    table = write_table(tmp_path / "noise_budget.dat", [
        (2.43e9, wrong, math.sqrt(len(wrong)) * 5e-9, 3.0),
        (2.44e9, devices, output, 1.0),
        (2.45e9, wrong, math.sqrt(len(wrong)) * 5e-9, 3.0),
    ])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    return table, netlist


# ------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------

def test_known_answer(tmp_path):
    factor, shares = budget(*centre_only(tmp_path))
    assert factor == pytest.approx(2.0, rel=1e-6)
    assert shares["Lg loss"] == pytest.approx(9 / 17, rel=1e-6)
    assert shares["M1"] == pytest.approx(4 / 17, rel=1e-6)
    assert shares["M2"] == pytest.approx(1 / 17, rel=1e-6)
    assert shares["Gate resistance"] == pytest.approx(1 / 17, rel=1e-6)
    assert shares["RB"] == pytest.approx(1 / 17, rel=1e-6)
    assert shares["Ld loss and RD"] == pytest.approx(1 / 17, rel=1e-6)
    assert sum(shares.values()) == pytest.approx(factor - 1, rel=1e-6)


def test_roles_follow_the_nets(tmp_path):
    _, shares = budget(*centre_only(tmp_path, cells=SWAPPED))
    assert shares["M1"] == pytest.approx(1 / 17, rel=1e-6)
    assert shares["M2"] == pytest.approx(4 / 17, rel=1e-6)


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

def test_missing_device(tmp_path):
    with pytest.raises(MeasurementError, match="adds up to"):
        budget(*centre_only(tmp_path, output=2 * OUTPUT))


def test_missing_file(tmp_path):
    table, netlist = centre_only(tmp_path)
    table.unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        budget(table, netlist)


def test_garbled_number(tmp_path):
    table, netlist = centre_only(tmp_path)
    lines = table.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 3"):
        budget(table, netlist)


def test_no_centre_row(tmp_path):
    table = write_table(tmp_path / "noise_budget.dat",
                        [(2.43e9, DEVICES, OUTPUT, 1.0), (2.45e9, DEVICES, OUTPUT, 1.0)])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    with pytest.raises(MeasurementError, match="2.44 GHz"):
        budget(table, netlist)


def test_core_without_m1(tmp_path):
    with pytest.raises(MeasurementError, match="no M1"):
        budget(*centre_only(tmp_path, cells=CELLS.replace("X1 cas G S", "X1 cas EN S")))
