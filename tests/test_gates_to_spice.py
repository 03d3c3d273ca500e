# ------------------------------------------------------------------
# test_gates_to_spice.py : routed netlist typed out as kit cells
# ------------------------------------------------------------------

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "gates_to_spice.py"
sys.path.insert(0, str(ROOT / "scripts"))

import gates_to_spice  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="module")
def kit():
    return gates_to_spice.read_kit(gates_to_spice.kit_files(PDK_ROOT))


@pytest.fixture
def netlist():
    return (CASES / "gates_sequencer.v").read_text()


def instance_lines(spice):
    return {line.split()[0]: line.split()[1:] for line in spice.splitlines()
            if line.startswith("x")}


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_kit_pin_order(kit, netlist):
    lines = instance_lines(gates_to_spice.translate(netlist, kit))
    assert lines["xclock_gate"] == ["CLK", "clock_enable", "VSS", "VSS", "clock_gate_vdd",
                                    "clock_gate_vdd", "gated_clock", "sky130_fd_sc_hd__dlclkp_1"]
    assert lines["x_14_"] == ["EN", "POWER_GOOD", "VSS", "VSS", "VDD", "VDD", "clear_n",
                              "sky130_fd_sc_hd__and2_1"]
    assert lines["xcount_0___DFFE_PN0P_"] == ["gated_clock", "READY", "clear_n", "VSS", "VSS",
                                             "VDD", "VDD", "count_0_",
                                             "sky130_fd_sc_hd__dfrtp_1"]


def test_clock_gate_supply_is_sensed(kit, netlist):
    spice = gates_to_spice.translate(netlist, kit)
    assert "vclock_gate_supply VDD clock_gate_vdd 0" in spice.splitlines()
    others = [nodes for name, nodes in instance_lines(spice).items() if name != "xclock_gate"]
    assert all("clock_gate_vdd" not in nodes for nodes in others)


def test_subcircuit_ports(kit, netlist):
    spice = gates_to_spice.translate(netlist, kit)
    assert re.search(r"^\.subckt domira_sequencer VDD VSS CLK EN POWER_GOOD BYPASS READY$",
                     spice, flags=re.M)
    assert spice.rstrip().endswith(".ends domira_sequencer")


def test_assign_gives_port_name(kit, netlist):
    lines = instance_lines(gates_to_spice.translate(netlist, kit))
    assert lines["x_15_"][0] == "READY"
    assert "ready_level" not in " ".join(" ".join(nodes) for nodes in lines.values())


def test_empty_cells_left_out_and_decap_kept(kit, netlist):
    spice = gates_to_spice.translate(netlist, kit)
    lines = instance_lines(spice)
    assert "xFILLER_0_0" in lines
    assert "xFILLER_0_3" not in lines
    assert "xTAP_0" not in lines
    assert re.search(r"^\* sky130_fd_sc_hd__tapvpwrvgnd_1\s+2$", spice, flags=re.M)
    assert re.search(r"^\* sky130_fd_sc_hd__fill_2\s+1$", spice, flags=re.M)


def test_open_output_gets_own_node(kit, netlist):
    lines = instance_lines(gates_to_spice.translate(netlist, kit))
    assert lines["xclkload0"][-2] == "open_clkload0_X"


def test_order_does_not_matter(kit, netlist):
    header, body = netlist.split("wire ready_level;")
    statements = body.replace("endmodule", "").split(";")
    cells = [statement for statement in statements if statement.strip()]
    random.Random(3).shuffle(cells)
    shuffled = header + "wire ready_level;" + ";".join(cells) + ";\nendmodule\n"
    assert gates_to_spice.translate(shuffled, kit) == gates_to_spice.translate(netlist, kit)


def test_supply_pins_from_names_when_absent(kit, netlist):
    bare = re.sub(r",\s*\.(VGND|VNB|VPB|VPWR)\(V(DD|SS)\)", "", netlist)
    bare = re.sub(r"\(\.(VGND|VNB|VPB|VPWR)\(V(DD|SS)\),", "(", bare)
    assert ".VPWR" not in bare
    assert instance_lines(gates_to_spice.translate(bare, kit)) == \
        instance_lines(gates_to_spice.translate(netlist, kit))


# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__nocell_1", "not in the kit"),
    (".B_N(clear_n)", ".C(clear_n)", "not on sky130_fd_sc_hd__nor2b_1"),
    (".GATE(clock_enable),\n    .GCLK(gated_clock),\n    .CLK(CLK),\n    .VGND(VSS)",
     ".GATE(clock_enable),\n    .GCLK(gated_clock),\n    .CLK(CLK),\n    .VGND(VDD)",
     "supply pin VGND"),
    (".D(ready_level)", ".D(VDD)", "signal pin D"),
    ("module domira_sequencer", "module other_block", "not domira_sequencer"),
    ("    POWER_GOOD,\n", "", "ports"),
    (".X(clear_n),", ".X(clear_n)", "not understood"),
    ("assign READY = ready_level;", "assign READY = ready_level", "without a semicolon"),
    ("assign READY = ready_level;", "assign READY = 1'b0;", "not understood"),
    (".A(EN),", ".A(EN),\n    .A(EN),", "connected twice"),
])
def test_garbled_netlist_fails(kit, netlist, old, new, message):
    assert old in netlist
    with pytest.raises(gates_to_spice.NetlistError, match=message):
        gates_to_spice.translate(netlist.replace(old, new, 1), kit)


def test_no_module_fails(kit):
    with pytest.raises(gates_to_spice.NetlistError, match="one module"):
        gates_to_spice.translate("", kit)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, PDK_ROOT=PDK_ROOT))


def test_command_line_writes_netlist(tmp_path):
    output = tmp_path / "gates.spice"
    result = run_script(CASES / "gates_sequencer.v", output)
    assert result.returncode == 0, result.stderr
    assert "sky130_fd_sc_hd__dlclkp_1" in output.read_text()


def test_command_line_missing_input_fails(tmp_path):
    output = tmp_path / "gates.spice"
    result = run_script(tmp_path / "absent.v", output)
    assert result.returncode != 0
    assert not output.exists()


def test_command_line_wrong_kit_fails(tmp_path):
    output = tmp_path / "gates.spice"
    result = run_script(CASES / "gates_sequencer.v", output, "--pdk-root", tmp_path / "nokit")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not output.exists()
