# ------------------------------------------------------------------
# test_route_runs.py : nets split for the route runs
# ------------------------------------------------------------------

import pytest

from scripts.route_runs import RouteError, shorted, split

CORE = """* cells
.subckt domira_bias VDD VSS
R1 VDD VSS 1k
.ends domira_bias
.subckt domira_core VDD VSS RF_IN RF_OUT X D
X1 D vcas cas VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5 w=4.26 l=0.25
X2 cas G S VSS sky130_fd_pr__nfet_01v8 w=4.26 l=0.15
X3 D D D VSS sky130_fd_pr__nfet_01v8 w=4.26 l=0.25
X4 D VSS sky130_fd_pr__cap_mim_m3_1 l=27 w=27
X5 D RF_OUT sky130_fd_pr__cap_mim_m3_1 l=17.5
+ w=17.5
X6 D VDD VSS sky130_fd_pr__res_high_po_2p85 l=1
X7 RF_IN X sky130_fd_pr__cap_mim_m3_1 l=23.4 w=23.4
X8 vcas VSS sky130_fd_pr__cap_mim_m3_1 l=24.86 w=24.86
X9 mir vcas IREF VSS sky130_fd_pr__nfet_01v8 w=4.26 l=0.25
Cw0 D VSS 1e-15
.ends domira_core
"""


def core_lines(text):
    body = text[text.index(".subckt domira_core"):]
    return body[:body.index(".ends")].splitlines()


def test_column_moves():
    text, counts = split(CORE, "d_column", "D", ["mim to=VSS", "mim to=RF_OUT", "res to=VDD"],
                         1.36, 87.0)
    lines = core_lines(text)
    assert counts == {"mim to=VSS": 1, "mim to=RF_OUT": 1, "res to=VDD": 1}
    assert "X4 D_d_column VSS sky130_fd_pr__cap_mim_m3_1 l=27 w=27" in lines
    assert "X5 D_d_column RF_OUT sky130_fd_pr__cap_mim_m3_1 l=17.5 w=17.5" in lines
    assert "X6 D_d_column VDD VSS sky130_fd_pr__res_high_po_2p85 l=1" in lines
    assert any(line.startswith("X1 D vcas cas") for line in lines)
    assert "X3 D D D VSS sky130_fd_pr__nfet_01v8 w=4.26 l=0.25" in lines
    assert "Cw0 D VSS 1e-15" in lines
    assert "rroute_d_column D D_d_column_rl 1.36" in lines
    assert "lroute_d_column D_d_column_rl D_d_column 87.0p" in lines
    assert text.startswith(CORE[:CORE.index(".subckt domira_core")])


def test_either_supply():
    text, counts = split(CORE, "d_column", "D", ["mim to=VSS|VDD"], 1.36, 87.0)
    assert counts == {"mim to=VSS|VDD": 1}
    assert "X4 D_d_column VSS sky130_fd_pr__cap_mim_m3_1 l=27 w=27" in core_lines(text)


def test_gates_by_length():
    text, counts = split(CORE, "vcas_feed", "vcas", ["nfet g l=0.25"], 1.4, 6.0)
    lines = core_lines(text)
    assert counts == {"nfet g l=0.25": 2}
    assert any(line.startswith("X1 D vcas_vcas_feed cas") for line in lines)
    assert any(line.startswith("X9 mir vcas_vcas_feed IREF") for line in lines)
    assert "X8 vcas VSS sky130_fd_pr__cap_mim_m3_1 l=24.86 w=24.86" in lines


def test_plate_side_is_kept():
    # the selector moves only the plate on the split net
    text, _ = split(CORE, "x_strap", "X", ["mim to=RF_IN"], 1.97, 21.0)
    assert "X7 RF_IN X_x_strap sky130_fd_pr__cap_mim_m3_1 l=23.4 w=23.4" in core_lines(text)


@pytest.mark.parametrize("selectors, pattern", [
    (["mim to=VDD"], r"'mim to=VDD' picks no terminal on D"),
    (["nfet d l=0.5"], r"'nfet d l=0.5' picks no terminal on D"),
], ids=["no_mim", "no_length"])
def test_selector_without_match(selectors, pattern):
    with pytest.raises(RouteError, match=pattern):
        split(CORE, "d_column", "D", selectors, 1.0, 10.0)


def test_unknown_selector():
    with pytest.raises(RouteError, match=r"selector 'nfet gate l=0.25' is not understood"):
        split(CORE, "vcas_feed", "vcas", ["nfet gate l=0.25"], 1.0, 1.0)


def test_missing_core():
    with pytest.raises(RouteError, match=r"no subcircuit domira_core"):
        split(CORE.replace("domira_core", "domira_other"), "d_column", "D", ["mim to=VSS"], 1.0, 1.0)


# ------------------------------------------------------------------
# Elements shorted in the analog level
# ------------------------------------------------------------------

LEVEL = ["xld   VDD d_coil domira_inductor lval=1.5n",
         "ltank d_coil d_hub 8.6p",
         "rtank d_hub d 0.10",
         "rxpin x_coil x 0.04"]


def test_shorted_elements():
    lines = shorted(LEVEL, ("ltank", "rtank"))
    assert lines[0] == LEVEL[0]
    assert lines[1] == "ltank d_coil d_hub 1e-18"
    assert lines[2] == "rtank d_hub d 1e-6"
    assert lines[3] == LEVEL[3]


def test_shorted_missing_element():
    with pytest.raises(RouteError, match=r"no element rgone in the analog level"):
        shorted(LEVEL, ("rxpin", "rgone"))
