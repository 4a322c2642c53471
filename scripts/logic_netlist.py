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


def netlist(design, kit, top, order, extra=(), with_kit=True):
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
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="port names in subcircuit order")
    parser.add_argument("--extra", default="", help="more kit cells that the bench uses")
    parser.add_argument("--no-kit", action="store_true", help="leave the kit's cells to the simulator's setup")
    options = parser.parse_args(arguments)
    try:
        with open(options.json) as source:
            design = json.load(source)
        with open(options.kit) as source:
            kit = kit_subcircuits(source.read())
        text = netlist(design, kit, options.top, options.ports.split(), options.extra.split(),
                       not options.no_kit)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
