#!/usr/bin/env python3
"""SPICE subcircuit of a routed netlist on the sky130_fd_sc_hd cells."""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
WIDTH = 100


class NetlistError(Exception):
    pass


def read_cell_spice(text):
    """Pin order and device count of every subcircuit in the kit's cell SPICE."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unreadable subcircuit line: {line!r}")
            current = words[1]
            cells[current] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current]["devices"] += 1
    if not cells:
        raise NetlistError("the cell SPICE holds no subcircuit")
    return cells


def read_cell_outputs(text):
    """Output pins of every cell in the kit's blackbox Verilog."""
    outputs = {}
    for match in re.finditer(r"^module\s+(\w+)\s*\((.*?)^endmodule", text, re.MULTILINE | re.DOTALL):
        body = match[2]
        outputs[match[1]] = set(re.findall(r"^\s*output\s+(?:wire\s+)?(\w+)\s*;", body, re.MULTILINE))
    if not outputs:
        raise NetlistError("the blackbox Verilog holds no module")
    return outputs


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|\S")


def tokens(text):
    return TOKEN.findall(text)


def net_name(words, position):
    """One net reference from position: a name, an escaped name or a bit of a bus; returns it and the next position."""
    word = words[position]
    if word.startswith("\\"):
        return word[1:], position + 1
    if re.fullmatch(r"\d+'.*", word) or word == "{":
        raise NetlistError(f"constants and concatenations are not supported: {word}")
    if not re.fullmatch(r"[A-Za-z_][\w$]*", word):
        raise NetlistError(f"unexpected {word!r} where a net should be")
    if position + 3 < len(words) and words[position + 1] == "[" and words[position + 3] == "]":
        return f"{word}[{int(words[position + 2])}]", position + 4
    return word, position + 1


def parse_range(words, position):
    if words[position] != "[":
        return None, position
    high, low = int(words[position + 1]), int(words[position + 3])
    if words[position + 2] != ":" or words[position + 4] != "]":
        raise NetlistError("unreadable range")
    return (high, low), position + 5


def read_verilog(text):
    """Ports, instances and aliases of the one module of a flat gate-level netlist."""
    words = tokens(strip_comments(text))
    if words.count("module") != 1 or "endmodule" not in words:
        raise NetlistError("expected exactly one module")
    start = words.index("module")
    end = words.index("endmodule")
    name = words[start + 1]
    body = words[start + 2:end]
    groups, current = [], []
    for word in body:
        if word == ";":
            groups.append(current)
            current = []
        else:
            current.append(word)
    if current:
        raise NetlistError("the module ends inside a statement")
    ports, directions, instances, aliases = [], {}, [], []
    header = groups[0]
    if header[0] != "(" or header[-1] != ")":
        raise NetlistError("unreadable module header")
    ports = [word for word in header[1:-1] if word != ","]
    for group in groups[1:]:
        keyword = group[0]
        if keyword in ("input", "output", "inout"):
            bits, position = parse_range(group, 1)
            for word in group[position:]:
                if word == ",":
                    continue
                if word not in ports:
                    raise NetlistError(f"{keyword} {word} is not a port")
                directions[word] = (keyword, bits)
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            left, position = net_name(group, 1)
            if group[position] != "=":
                raise NetlistError(f"unreadable assign of {left}")
            right, position = net_name(group, position + 1)
            if position != len(group):
                raise NetlistError(f"only plain assigns are supported, not the one of {left}")
            aliases.append((left, right))
        else:
            instances.append(read_instance(group))
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    return {"name": name, "ports": ports, "directions": directions, "instances": instances, "aliases": aliases}


def read_instance(group):
    cell = group[0]
    if len(group) < 4:
        raise NetlistError(f"unreadable statement starting with {cell}")
    instance = group[1][1:] if group[1].startswith("\\") else group[1]
    if group[2] != "(" or group[-1] != ")":
        raise NetlistError(f"instance {instance} is not connected by name")
    connections = {}
    position = 3
    while position < len(group) - 1:
        if group[position] == ",":
            position += 1
            continue
        if group[position] != "." or group[position + 2] != "(":
            raise NetlistError(f"instance {instance} has a connection that is not by name")
        pin = group[position + 1]
        position += 3
        if group[position] == ")":
            net = None
        else:
            net, position = net_name(group, position)
            if group[position] != ")":
                raise NetlistError(f"instance {instance} pin {pin}: expected one net")
        if pin in connections:
            raise NetlistError(f"instance {instance} connects {pin} twice")
        connections[pin] = net
        position += 1
    return {"cell": cell, "name": instance, "connections": connections}


def read_def_components(text):
    """Instance and master of every component of a DEF."""
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise NetlistError("the DEF has no COMPONENTS section")
    components = {}
    for entry in section[1].split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise NetlistError(f"unreadable DEF component: {entry.strip()!r}")
        name = words[1].replace("\\", "")
        components[name] = words[2]
    return components


def spice_node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def build(netlist, cells, outputs, port_order, power, ground, components=None):
    """Lines of the subcircuit, with the open outputs and skipped cells it found."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in netlist["aliases"]:
        parent[find(left)] = find(right)

    # name each port bit
    bits = []
    for port in netlist["ports"]:
        direction, span = netlist["directions"][port]
        if span is None:
            bits.append((port, port, direction))
        else:
            high, low = span
            for index in range(min(high, low), max(high, low) + 1):
                bits.append((f"{port}[{index}]", f"{port}{index}", direction))
    listed = []
    for port in port_order:
        matching = [bit for bit in bits if bit[0] == port or re.fullmatch(rf"{re.escape(port)}\[\d+\]", bit[0])]
        if not matching:
            raise NetlistError(f"port {port} is not in the netlist")
        listed.extend(matching)
    unlisted = [bit[0] for bit in bits if bit not in listed]
    if unlisted:
        raise NetlistError(f"ports left out of the subcircuit: {', '.join(unlisted)}")
    nodes = {find(bit): node for bit, node, _ in listed}
    if len(set(nodes.values())) != len(nodes):
        raise NetlistError("two ports share a net")
    drivers = {find(bit) for bit, _, direction in listed if direction == "input"}
    taken = {power, ground} | set(nodes.values())

    def node_of(net):
        root = find(net)
        if root not in nodes:
            node = spice_node(root)
            if node in taken:
                raise NetlistError(f"net {root} maps onto {node}, which is taken")
            taken.add(node)
            nodes[root] = node
        return nodes[root]

    supplies = {"power": power, "ground": ground}
    lines, opened, skipped, loads = [], [], [], []
    instances = list(netlist["instances"])
    names = {instance["name"] for instance in instances}
    for name, master in sorted((components or {}).items()):
        if name in names:
            continue
        if master not in cells:
            raise NetlistError(f"unknown cell {master} of the layout's {name}")
        if cells[master]["devices"] == 0:
            skipped.append(master)
            continue
        if any(pin not in SUPPLY_PINS for pin in cells[master]["pins"]):
            raise NetlistError(f"{name} ({master}) is in the layout but not in the netlist")
        instances.append({"cell": master, "name": name, "connections": {}})
    for instance in instances:
        cell, name = instance["cell"], instance["name"]
        if cell not in cells:
            raise NetlistError(f"unknown cell {cell} of {name}")
        if cells[cell]["devices"] == 0:
            skipped.append(cell)
            continue
        pins = cells[cell]["pins"]
        extra = [pin for pin in instance["connections"] if pin not in pins]
        if extra:
            raise NetlistError(f"{name} ({cell}) has no pin {', '.join(extra)}")
        words = []
        for pin in pins:
            net = instance["connections"].get(pin)
            if pin in SUPPLY_PINS:
                if net is not None:
                    raise NetlistError(f"{name} ({cell}) ties its supply pin {pin} to a signal")
                words.append(supplies[SUPPLY_PINS[pin]])
            elif net is None:
                if pin not in outputs.get(cell, set()):
                    raise NetlistError(f"{name} ({cell}) leaves its input {pin} unconnected")
                node = spice_node(f"open_{name}_{pin}")
                if node in taken:
                    raise NetlistError(f"open node {node} is taken")
                taken.add(node)
                opened.append(f"{name}.{pin}")
                words.append(node)
            else:
                if pin in outputs.get(cell, set()):
                    drivers.add(find(net))
                else:
                    loads.append((find(net), f"{name}.{pin}"))
                words.append(node_of(net))
        lines.append(f"x{spice_node(name)} {' '.join(words)} {cell}")
    floating = [pin for net, pin in loads if net not in drivers]
    if floating:
        raise NetlistError(f"inputs on undriven nets: {', '.join(floating)}")
    undriven = [node for bit, node, direction in listed if direction == "output" and find(bit) not in drivers]
    if undriven:
        raise NetlistError(f"outputs that nothing drives: {', '.join(undriven)}")
    return lines, [node for _, node, _ in listed], opened, sorted(set(skipped))


def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > WIDTH:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="routed gate-level netlist")
    parser.add_argument("--def", dest="def_file", help="routed DEF, for cells that the netlist leaves out")
    parser.add_argument("--cells", required=True, help="the kit's cell SPICE")
    parser.add_argument("--blackbox", required=True, help="the kit's blackbox Verilog, for pin directions")
    parser.add_argument("--ports", required=True, nargs="+", help="signal ports in subcircuit order")
    parser.add_argument("--power", default="VDD_SEQ")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--command", required=True, help="the command that regenerates the output, for its header")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        for path in [args.verilog, args.cells, args.blackbox] + ([args.def_file] if args.def_file else []):
            if not Path(path).is_file():
                raise NetlistError(f"missing file {path}")
        print(f"reading {args.verilog}")
        netlist = read_verilog(Path(args.verilog).read_text())
        cells = read_cell_spice(Path(args.cells).read_text())
        outputs = read_cell_outputs(Path(args.blackbox).read_text())
        components = read_def_components(Path(args.def_file).read_text()) if args.def_file else None
        lines, ports, opened, skipped = build(netlist, cells, outputs, args.ports, args.power, args.ground, components)
    except (NetlistError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    name = netlist["name"]
    header = [
        f"* {name} on the sky130_fd_sc_hd cells",
        f"* Generated by {args.command} with flow/to_spice.py from the routed netlist. Do not edit.",
    ]
    if opened:
        header.append(f"* Open outputs: {' '.join(opened)}")
    if skipped:
        header.append(f"* Left out, no devices: {' '.join(skipped)}")
    text = header + [""] + wrap([args.power, args.ground] + ports, f".subckt {name}") + lines + [f".ends {name}", ""]
    Path(args.output).write_text("\n".join(text))
    print(f"wrote {args.output}: {len(lines)} cells, {len(opened)} open outputs, {len(skipped)} cell types without devices left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
