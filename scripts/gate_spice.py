"""Gate-level Verilog from the OpenROAD flow as a SPICE subcircuit of the kit's standard cells."""

import argparse
import re
import sys
from pathlib import Path

POWER = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vddd"}

class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = IDENTIFIER + r"(?:\s*\[\s*\d+\s*\])?|\d+'b[01]"
CONNECTION = re.compile(r"\s*\.\s*(" + IDENTIFIER + r")\s*\(\s*(" + NET + r")?\s*\)\s*(?:,|$)")


def plain(name):
    """The Verilog name without its escape, with a bit select closed up."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"\s+", "", name)


def spice_name(name):
    """A node or instance name that ngspice reads as one token."""
    name = plain(name)
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.lower()


def parse_module(text):
    """Ports, instances and aliases of the one module in a flat gate-level netlist."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    module, header, body = modules[0]

    ports = {}
    for direction, width, names in re.findall(
        r"\b(input|output|inout)\s+(?:wire\s+)?(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body
    ):
        for name in names.split(","):
            name = plain(name)
            if not name:
                continue
            if width:
                high, low = (int(v) for v in re.findall(r"\d+", width))
                for bit in range(min(high, low), max(high, low) + 1):
                    ports[f"{name}[{bit}]"] = direction
            else:
                ports[name] = direction
    header_names = [plain(n) for n in header.split(",") if n.strip()]
    for name in header_names:
        if name not in ports and not any(p.startswith(name + "[") for p in ports):
            raise NetlistError(f"port {name} has no direction")

    aliases = []
    for left, right in re.findall(r"\bassign\s+(" + NET + r")\s*=\s*(" + NET + r")\s*;", body):
        aliases.append((plain(left), plain(right)))

    instances = []
    statement = re.compile(r"(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;", re.S)
    for cell, instance, connections in statement.findall(body):
        if cell in ("input", "output", "inout", "wire", "assign", "module"):
            continue
        pins = {}
        position = 0
        connections = connections.strip()
        while position < len(connections):
            match = CONNECTION.match(connections, position)
            if not match:
                raise NetlistError(f"cannot read the connections of {plain(instance)}: {connections[position:][:60]}")
            pin, net = match.group(1), match.group(2)
            if pin in pins:
                raise NetlistError(f"pin {pin} of {plain(instance)} is connected twice")
            if net:
                pins[pin] = plain(net)
            position = match.end()
        instances.append((cell, plain(instance), pins))

    # every statement must have been read
    rest = re.sub(r"\b(input|output|inout|wire)\b[^;]*;", "", body)
    rest = re.sub(r"\bassign\b[^;]*;", "", rest)
    rest = statement.sub("", rest)
    if rest.strip():
        raise NetlistError(f"unread text in module {plain(module)}: {rest.strip()[:60]}")
    return plain(module), ports, instances, aliases


def read_cells(text):
    """Each subcircuit of the kit's SPICE: its pins and its body lines."""
    cells = {}
    current = None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"pins": words[2:], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current and not line.startswith("*"):
            cells[current]["lines"].append(line)
    return cells


def read_directions(text):
    """Signal pin directions of every cell, from the kit's Verilog blackboxes."""
    directions = {}
    text = strip_comments(text)
    for name, body in re.findall(r"\bmodule\s+(\S+)\s*\(.*?\)\s*;(.*?)\bendmodule\b", text, flags=re.S):
        pins = {}
        for direction, names in re.findall(r"\b(input|output|inout)\s+([^;]+);", body):
            for pin in names.split(","):
                pins[pin.strip()] = direction
        directions[name] = pins
    return directions


def convert(verilog, kit_spice, blackbox, subckt, ports):
    module, module_ports, instances, aliases = parse_module(verilog)
    cells = read_cells(kit_spice)
    directions = read_directions(blackbox)

    if sorted(ports) != sorted(module_ports):
        raise NetlistError(f"ports given ({' '.join(ports)}) differ from module {module} ({' '.join(sorted(module_ports))})")
    if len(set(ports)) != len(ports):
        raise NetlistError("a port is given twice")

    # one name for each net: ports keep theirs, aliases join nets, constants go to the rails
    representative = {name: name for name in module_ports}
    for left, right in aliases:
        if left in module_ports and right in module_ports:
            raise NetlistError(f"ports {left} and {right} are joined")
        if left in module_ports:
            representative[right] = left
        else:
            representative[left] = representative.get(right, right)

    used = {}

    def node(net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        net = representative.get(net, net)
        name = spice_name(net)
        if name in ("vddd", "vss", "0") and net not in CONSTANTS:
            raise NetlistError(f"net {net} would take the name of a supply")
        if used.setdefault(name, net) != net:
            raise NetlistError(f"nets {used[name]} and {net} both become {name}")
        return name

    lines = []
    kept = []
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        if cell not in directions:
            raise NetlistError(f"cell {cell} has no Verilog blackbox")
        signal_pins = directions[cell]
        if not cells[cell]["lines"]:
            # fill and tap cells hold no devices
            continue
        unknown = set(pins) - set(signal_pins)
        if unknown:
            raise NetlistError(f"{instance} connects pins that {cell} lacks: {' '.join(sorted(unknown))}")
        nodes = []
        for pin in cells[cell]["pins"]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in pins:
                nodes.append(node(pins[pin]))
            elif signal_pins.get(pin) == "output":
                nodes.append(spice_name(f"nc_{instance}_{pin}"))
            else:
                raise NetlistError(f"input {pin} of {instance} is not connected")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")
        if cell not in kept:
            kept.append(cell)

    out = [f".subckt {subckt} vddd vss {' '.join(spice_name(p) for p in ports)}"]
    out += lines
    out.append(f".ends {subckt}")
    for cell in kept:
        out.append("")
        out.append(f".subckt {cell} {' '.join(cells[cell]['pins'])}")
        out += cells[cell]["lines"]
        out.append(f".ends {cell}")
    return "\n".join(out) + "\n", len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--kit-spice", type=Path, required=True)
    parser.add_argument("--blackbox", type=Path, required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--ports", required=True, help="signal ports in the subcircuit's order, after vddd and vss")
    args = parser.parse_args(argv)

    try:
        text, count = convert(
            args.verilog.read_text(),
            args.kit_spice.read_text(),
            args.blackbox.read_text(),
            args.subckt,
            args.ports.split(),
        )
    except (NetlistError, OSError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {args.subckt}: {args.verilog.name} as {count} kit cells\n"
    args.output.write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
