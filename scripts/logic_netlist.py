"""SPICE netlist of the synthesised logic on the kit's cells, from Yosys's JSON netlist."""

import argparse
import json
import re
import sys

POWER = ("VPWR", "VGND")
RAIL = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CONSTANT = {"0": "VGND", "1": "VPWR"}


class NetlistError(Exception):
    pass


def kit_subcircuits(text):
    """{cell: (pins, text of its .subckt ... .ends)} of a kit SPICE library."""
    cells = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if not lines[index].lower().startswith(".subckt"):
            index += 1
            continue
        start = index
        header = lines[index].split()
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header += lines[index][1:].split()
            index += 1
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        if index == len(lines):
            raise NetlistError(f"subcircuit {header[1]} has no .ends")
        cells[header[1]] = (header[2:], "\n".join(lines[start:index + 1]))
        index += 1
    return cells


def spef_loads(text):
    """{net: total capacitance in F} of a SPEF file, with the name map applied and escapes removed."""
    scales = {"F": 1.0, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15}
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if unit is None or unit.group(2).upper() not in scales:
        raise NetlistError("the SPEF file has no capacitance unit")
    scale = float(unit.group(1)) * scales[unit.group(2).upper()]

    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.MULTILINE))
    loads = {}
    for name, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        try:
            loads[names.get(name, name).replace("\\", "")] = float(value) * scale
        except ValueError:
            raise NetlistError(f"net {name} has the capacitance {value}")
    if not loads:
        raise NetlistError("the SPEF file has no nets")
    return loads


def port_nodes(module, order):
    """{bit: node} of the module's ports, and the ports as nodes in the given order.

    order lists port names; a bus is expanded most significant bit first, bit i named NAMEi.
    """
    ports = module["ports"]
    missing = set(ports) ^ set(order)
    if missing:
        raise NetlistError(f"ports differ from the requested order: {sorted(missing)}")

    nodes, listed = {}, []
    for name in order:
        bits = ports[name]["bits"]
        for position in reversed(range(len(bits))):
            node = name if len(bits) == 1 else f"{name}{position}"
            bit = bits[position]
            if bit in CONSTANT:
                raise NetlistError(f"port bit {node} is the constant {bit}")
            if bit in nodes:
                raise NetlistError(f"ports {nodes[bit]} and {node} are one net")
            nodes[bit] = node
            listed.append(node)
    return nodes, listed


def netlist(design, kit, top, order, extra=(), with_kit=True, loads=None):
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")
    nodes, listed = port_nodes(module, order)

    # Registers keep their RTL names (step3 for step[3]) so that a bench can probe them.
    # A routed netlist has them split into single bits (step[3]).
    for name, net in sorted(module.get("netnames", {}).items()):
        split = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]", name)
        if net.get("hide_name") or not (split or re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name)):
            continue
        for position, bit in enumerate(net["bits"]):
            if bit in CONSTANT or bit in nodes:
                continue
            if split:
                nodes[bit] = f"{split.group(1)}{int(split.group(2)) + position}"
            else:
                nodes[bit] = name if len(net["bits"]) == 1 else f"{name}{position}"

    def node(bit):
        if bit in CONSTANT:
            return CONSTANT[bit]
        return nodes.get(bit, f"n{bit}")

    used = set(extra)
    instances = []
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {name} is {kind}, which the kit's SPICE does not hold")
        used.add(kind)
        pins, _ = kit[kind]
        connected = []
        for pin in pins:
            if pin in RAIL:
                connected.append(RAIL[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {name} is {len(bits)} bits wide")
                connected.append(node(bits[0]))
            else:
                connected.append(f"open{index}_{pin}")
        unknown = set(cell["connections"]) - set(pins)
        if unknown:
            raise NetlistError(f"{name} ({kind}) has pins the kit's cell lacks: {sorted(unknown)}")
        instances.append(f"X{index} {' '.join(connected)} {kind}")

    missing = set(extra) - set(kit)
    if missing:
        raise NetlistError(f"the kit's SPICE lacks {sorted(missing)}")

    lines = [kit[kind][1] for kind in sorted(used)] if with_kit else []
    lines.append(f".subckt {top} {' '.join(listed)} {' '.join(POWER)}")
    lines += instances
    if loads:
        lines += wire_loads(module, loads, node)
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def wire_loads(module, loads, node):
    """One capacitor to ground a net, its routed total with coupling counted to ground as well."""
    found = {}
    for name, net in module.get("netnames", {}).items():
        for position, bit in enumerate(net["bits"]):
            key = name if len(net["bits"]) == 1 else f"{name}[{position}]"
            if key in loads and bit not in CONSTANT:
                found[key] = bit
    missing = set(loads) - set(found)
    if missing:
        raise NetlistError(f"the SPEF file has nets that the netlist lacks: {sorted(missing)[:5]}")

    capacitors = {}
    for key, bit in found.items():
        capacitors[bit] = max(capacitors.get(bit, 0.0), loads[key])
    return [f"CWIRE{index} {node(bit)} VGND {capacitors[bit]:.4e}"
            for index, bit in enumerate(sorted(capacitors))]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="port names in subcircuit order")
    parser.add_argument("--extra", default="", help="more kit cells that the bench uses")
    parser.add_argument("--no-kit", action="store_true", help="leave the kit's cells to the simulator's setup")
    parser.add_argument("--spef", help="routed parasitics, added as one capacitor to ground a net")
    options = parser.parse_args(arguments)
    try:
        with open(options.json) as source:
            design = json.load(source)
        with open(options.kit) as source:
            kit = kit_subcircuits(source.read())
        loads = None
        if options.spef:
            with open(options.spef) as source:
                loads = spef_loads(source.read())
        text = netlist(design, kit, options.top, options.ports.split(), options.extra.split(),
                       not options.no_kit, loads)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
