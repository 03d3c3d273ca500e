#!/usr/bin/env python3
# ------------------------------------------------------------------
# gates_to_spice.py : routed sequencer netlist as kit SPICE cells
# ------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

SUBCKT_NAME = "domira_sequencer"
SUBCKT_PORTS = ["VDD", "VSS", "CLK", "EN", "POWER_GOOD", "BYPASS", "READY"]
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_NETS = {"VDD", "VSS"}

# The clock gate's supply runs through a 0 V source, so that the powerdown
# bench can give the gate's share of the current apart from the rest.
SENSED_INSTANCE = "clock_gate"
SENSED_SUPPLY   = "clock_gate_vdd"
SENSE_SOURCE    = "vclock_gate_supply"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
PIN_PATTERN = re.compile(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*(" + IDENTIFIER + r")?\s*\)")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------

def read_kit(paths):
    """Pin order and device count of every subcircuit in the kit files."""
    cells = {}
    for path in paths:
        name = None
        for raw in Path(path).read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                pins = [word for word in words[2:] if "=" not in word]
                cells[name] = {"pins": pins, "devices": 0, "file": str(path)}
            elif keyword == ".ends":
                name = None
            elif name is not None and not line.startswith("+"):
                cells[name]["devices"] += 1
    if not cells:
        raise NetlistError("no subcircuits in the kit files")
    return cells


def kit_files(pdk_root):
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    main = folder / "sky130_fd_sc_hd.spice"
    if not main.is_file():
        raise NetlistError(f"kit netlist {main} not found")
    return [main] + sorted(folder.glob("sky130_ef_sc_hd__*.spice"))


# ------------------------------------------------------------------
# Gate-level Verilog
# ------------------------------------------------------------------

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def split_statements(body):
    """Statements end at a semicolon outside an escaped identifier."""
    statements = []
    current = []
    index = 0
    while index < len(body):
        character = body[index]
        if character == "\\":
            end = index
            while end < len(body) and not body[end].isspace():
                end += 1
            current.append(body[index:end])
            index = end
            continue
        if character == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(character)
        index += 1
    if "".join(current).strip():
        raise NetlistError(f"statement without a semicolon: {''.join(current).strip()[:60]}")
    return [statement for statement in statements if statement]


def clean_name(name):
    return name[1:] if name.startswith("\\") else name


def read_verilog(text):
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, port_list, body = modules[0]
    ports = [clean_name(port.strip()) for port in port_list.split(",") if port.strip()]

    directions = {}
    instances = []
    aliases = []
    for statement in split_statements(body):
        words = statement.split()
        keyword = words[0]
        if keyword in ("input", "output", "inout", "wire"):
            declared = statement[len(keyword):]
            if "[" in declared.split("\\")[0]:
                raise NetlistError(f"bus declaration is not handled: {statement[:60]}")
            for net in declared.split(","):
                net = clean_name(net.strip())
                if keyword != "wire":
                    directions[net] = keyword
            continue
        if keyword == "assign":
            match = re.fullmatch(r"assign\s+(" + IDENTIFIER + r")\s*=\s*(" + IDENTIFIER + r")\s*", statement)
            if not match:
                raise NetlistError(f"assign not understood: {statement[:60]}")
            aliases.append((clean_name(match.group(1)), clean_name(match.group(2))))
            continue
        match = re.fullmatch(r"(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)\s*", statement, flags=re.S)
        if not match:
            raise NetlistError(f"statement not understood: {statement[:60]}")
        cell, instance, connections = match.groups()
        pins = {}
        separators = [piece.strip() for piece in PIN_PATTERN.split(connections)[::3]]
        if separators[0] or separators[-1] or any(piece != "," for piece in separators[1:-1]):
            raise NetlistError(f"connections not understood in {clean_name(instance)}")
        for pin, net in PIN_PATTERN.findall(connections):
            if pin in pins:
                raise NetlistError(f"pin {pin} of {clean_name(instance)} connected twice")
            pins[pin] = clean_name(net) if net else None
        instances.append({"cell": cell, "name": clean_name(instance), "pins": pins})

    if not instances:
        raise NetlistError("module has no cell instances")
    return {"name": clean_name(name), "ports": ports, "directions": directions,
            "instances": instances, "aliases": aliases}


# ------------------------------------------------------------------
# SPICE names
# ------------------------------------------------------------------

class Names:
    """Maps Verilog names to unique SPICE names."""

    def __init__(self, reserved):
        self.spice = {}
        self.taken = set(name.lower() for name in reserved)

    def get(self, name):
        if name not in self.spice:
            base = re.sub(r"[^A-Za-z0-9_]", "_", name)
            if not base[0].isalpha():
                base = "n" + base
            candidate = base
            suffix = 1
            while candidate.lower() in self.taken:
                candidate = f"{base}_{suffix}"
                suffix += 1
            self.taken.add(candidate.lower())
            self.spice[name] = candidate
        return self.spice[name]


def resolve(aliases, net):
    seen = set()
    while net in aliases:
        if net in seen:
            raise NetlistError(f"assign loop at {net}")
        seen.add(net)
        net = aliases[net]
    return net


# ------------------------------------------------------------------
# Translation
# ------------------------------------------------------------------

def translate(verilog_text, kit, source="netlist"):
    design = read_verilog(verilog_text)
    signal_ports = [port for port in design["ports"] if port not in SUPPLY_NETS]
    expected = [port for port in SUBCKT_PORTS if port not in SUPPLY_NETS]
    if design["name"] != SUBCKT_NAME:
        raise NetlistError(f"module is {design['name']}, not {SUBCKT_NAME}")
    if sorted(signal_ports) != sorted(expected):
        raise NetlistError(f"ports {signal_ports} differ from {expected}")

    # A port driven through an assign keeps its own name, and the net
    # behind it takes the port's name.
    aliases = {}
    for left, right in design["aliases"]:
        if left in SUBCKT_PORTS and right in SUBCKT_PORTS:
            raise NetlistError(f"ports {left} and {right} are joined by an assign")
        if left in SUBCKT_PORTS:
            aliases[right] = left
        else:
            aliases[left] = right

    names = Names(SUBCKT_PORTS + [SENSED_SUPPLY])
    for port in SUBCKT_PORTS:
        names.spice[port] = port

    lines = []
    omitted = {}
    used_files = set()
    for instance in sorted(design["instances"], key=lambda item: item["name"]):
        cell = instance["cell"]
        if cell not in kit:
            raise NetlistError(f"cell {cell} of {instance['name']} is not in the kit")
        kit_cell = kit[cell]
        unknown = sorted(set(instance["pins"]) - set(kit_cell["pins"]))
        if unknown:
            raise NetlistError(f"pins {unknown} of {instance['name']} are not on {cell}")

        if kit_cell["devices"] == 0:
            omitted[cell] = omitted.get(cell, 0) + 1
            continue

        nodes = []
        for pin in kit_cell["pins"]:
            net = instance["pins"].get(pin)
            if pin in SUPPLY_PINS:
                if net is not None and resolve(aliases, net) != SUPPLY_PINS[pin]:
                    raise NetlistError(f"supply pin {pin} of {instance['name']} is on {net}, "
                                       f"not {SUPPLY_PINS[pin]}")
                if SUPPLY_PINS[pin] == "VDD" and instance["name"] == SENSED_INSTANCE:
                    nodes.append(SENSED_SUPPLY)
                else:
                    nodes.append(SUPPLY_PINS[pin])
            elif net is None:
                nodes.append(names.get(f"open_{instance['name']}_{pin}"))
            else:
                net = resolve(aliases, net)
                if net in SUPPLY_NETS:
                    raise NetlistError(f"signal pin {pin} of {instance['name']} is on {net}")
                nodes.append(names.get(net))
        instance_name = names.get("x" + instance["name"])
        lines.append((instance_name, nodes, cell))
        used_files.add(kit_cell["file"])

    return render(lines, omitted, used_files, source)


def render(lines, omitted, used_files, source):
    rule = "* " + "-" * 66
    out = [rule,
           "* domira_sequencer_gates.spice : routed sequencer as kit cells",
           rule,
           "",
           f"* Generated by scripts/gates_to_spice.py from {source}.",
           "* Not committed, and remade by make gates.",
           ""]
    extra = sorted(path for path in used_files if not path.endswith("sky130_fd_sc_hd.spice"))
    for path in extra:
        out.append(f".include {path}")
    if extra:
        out.append("")
    out.append(f".subckt {SUBCKT_NAME} {' '.join(SUBCKT_PORTS)}")
    out.append("")
    if omitted:
        out.append("* Left out because the kit netlist gives them no devices:")
        for cell in sorted(omitted):
            out.append(f"* {cell:36s} {omitted[cell]:4d}")
        out.append("")
    if any(SENSED_SUPPLY in nodes for _, nodes, _ in lines):
        out.append(f"{SENSE_SOURCE} VDD {SENSED_SUPPLY} 0")
        out.append("")
    name_width = max(len(name) for name, _, _ in lines)
    for name, nodes, cell in lines:
        out.append(f"{name:{name_width}s} {' '.join(nodes)} {cell}")
    out.append("")
    out.append(f".ends {SUBCKT_NAME}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Type a gate-level sequencer netlist as kit SPICE cells.")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--kit", type=Path, action="append", default=None,
                        help="kit SPICE file, in place of the files under the PDK")
    arguments = parser.parse_args(argv)

    try:
        if arguments.kit:
            files = arguments.kit
        else:
            root = arguments.pdk_root or os.environ.get("PDK_ROOT")
            if not root:
                raise NetlistError("PDK_ROOT is not set")
            files = kit_files(root)
        kit = read_kit(files)
        text = translate(arguments.verilog.read_text(), kit, source=arguments.verilog.name)
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
