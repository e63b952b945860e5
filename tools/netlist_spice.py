#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}
LINE_LENGTH = 100


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


# VERILOG TOKENS
# Escaped identifiers (\name[0]$x) run to the next white space and keep their backslash.
TOKEN = re.compile(
    r"\s*(\\\S+|\$?[A-Za-z_][A-Za-z0-9_$]*|\d*'[sS]?[bBdDhH][0-9a-fA-FxXzZ_]+|\d+|[-+*/<>!=&|^~?@%]+|[\[\]().,;:#{}'\"])"
)


def tokens(text):
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 30].strip()!r}")
        found.append(match.group(1))
        position = match.end()
    return found


def expand(name, msb, lsb):
    if msb is None:
        return [name]
    step = -1 if msb > lsb else 1
    return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def read_range(items, index):
    """(msb, lsb, next index) for an optional [msb:lsb] at items[index]."""
    if index < len(items) and items[index] == "[":
        try:
            msb, colon, lsb, close = items[index + 1:index + 5]
            if colon != ":" or close != "]":
                raise ValueError
            return int(msb), int(lsb), index + 5
        except ValueError:
            raise NetlistError(f"bad range near {' '.join(items[index:index + 5])}") from None
    return None, None, index


# RTL PORT ORDER
def rtl_ports(path, top):
    """Port bits of the RTL module in declaration order, each bus from its left index."""
    text = strip_comments(Path(path).read_text())
    found = re.search(rf"\bmodule\s+{re.escape(top)}\b[^;]*?;", text, flags=re.S)
    if not found:
        raise NetlistError(f"{path}: no module {top}")
    header = found.group(0)
    while header.count("(") != header.count(")"):
        end = text.find(";", found.start() + len(header))
        if end < 0:
            raise NetlistError(f"{path}: the header of {top} does not end")
        header = text[found.start():end + 1]
    items = tokens(header)

    index = 2
    if items[index] == "#":
        index = skip_group(items, index + 1)
    if items[index] != "(":
        raise NetlistError(f"{path}: {top} has no port list")
    end = skip_group(items, index)
    entries = split_commas(items[index + 1:end - 1])

    ports = []
    for entry in entries:
        entry = [item for item in entry if item not in ("input", "output", "inout", "logic", "wire", "reg", "signed")]
        msb, lsb, after = read_range(entry, 0)
        if after != len(entry) - 1 or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", entry[-1]):
            raise NetlistError(f"{path}: cannot read the port {' '.join(entry)!r}")
        ports.extend(expand(entry[-1], msb, lsb))
    if not ports:
        raise NetlistError(f"{path}: {top} has no ports")
    return ports


def skip_group(items, index):
    """Index just past the parenthesis group that opens at items[index]."""
    if items[index] != "(":
        raise NetlistError(f"expected '(' near {' '.join(items[index:index + 5])}")
    depth = 0
    for position in range(index, len(items)):
        depth += {"(": 1, ")": -1}.get(items[position], 0)
        if depth == 0:
            return position + 1
    raise NetlistError("unbalanced parentheses")


def split_commas(items):
    entries, current = [], []
    for item in items:
        if item == ",":
            entries.append(current)
            current = []
        else:
            current.append(item)
    if current:
        entries.append(current)
    if any(not entry for entry in entries):
        raise NetlistError("empty entry in a list")
    return entries


# KIT CELLS
def spice_cells(path):
    """{cell: (pins, has_devices)} from the kit's SPICE library."""
    cells = {}
    current = None
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], False)
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("."):
            cells[current] = (cells[current][0], True)
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def cell_directions(path):
    """{cell: {pin: direction}} from the kit's black-box Verilog."""
    directions = {}
    current = None
    for line in strip_comments(Path(path).read_text()).splitlines():
        words = line.replace(";", " ").replace(",", " ").split()
        if not words:
            continue
        if words[0] == "module":
            current = words[1].rstrip("(")
            directions[current] = {}
        elif words[0] == "endmodule":
            current = None
        elif current and words[0] in ("input", "output", "inout"):
            for pin in words[1:]:
                directions[current][pin] = words[0]
    return directions


# GATE NETLIST
def read_netlist(path, top):
    """(ports {name: bits}, instances [(cell, name, {pin: net})], aliases [(net, net)])."""
    items = tokens(strip_comments(Path(path).read_text()))
    statements = []
    current = []
    for item in items:
        if item == ";":
            statements.append(current)
            current = []
        elif item == "endmodule" and not current:
            statements.append([item])
        else:
            current.append(item)
    if current:
        raise NetlistError(f"{path}: statement without ';' at the end: {' '.join(current[:8])}")

    ports, instances, aliases = {}, [], []
    inside = False
    for statement in statements:
        head = statement[0]
        if head == "module":
            inside = len(statement) > 1 and statement[1] == top
        elif head == "endmodule":
            if inside:
                break
            inside = False
        elif not inside:
            continue
        elif head in ("input", "output", "inout"):
            msb, lsb, after = read_range(statement, 1)
            for name in split_commas(statement[after:]):
                if len(name) != 1:
                    raise NetlistError(f"{path}: cannot read {' '.join(statement)}")
                ports[name[0]] = expand(name[0], msb, lsb)
        elif head in ("wire", "supply0", "supply1"):
            continue
        elif head == "assign":
            if "=" not in statement:
                raise NetlistError(f"{path}: cannot read {' '.join(statement)}")
            split = statement.index("=")
            aliases.append((net_name(statement[1:split], path), net_name(statement[split + 1:], path)))
        else:
            instances.append(read_instance(statement, path))
    if not ports:
        raise NetlistError(f"{path}: no module {top} with ports")
    return ports, instances, aliases


def net_name(items, path):
    if len(items) == 1:
        return items[0]
    if len(items) == 4 and items[1] == "[" and items[3] == "]" and items[2].isdigit():
        return f"{items[0]}[{items[2]}]"
    raise NetlistError(f"{path}: cannot map the connection {' '.join(items) or '()'}")


def read_instance(statement, path):
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise NetlistError(f"{path}: cannot read {' '.join(statement[:8])}")
    cell, name = statement[0], statement[1]
    connections = {}
    for entry in split_commas(statement[3:-1]):
        if len(entry) < 4 or entry[0] != "." or entry[2] != "(" or entry[-1] != ")":
            raise NetlistError(f"{path}: {name}: cannot read the connection {' '.join(entry)}")
        pin = entry[1]
        if pin in connections:
            raise NetlistError(f"{path}: {name}: pin {pin} connected twice")
        connections[pin] = net_name(entry[3:-1], path) if len(entry) > 4 else None
    return cell, name, connections


# SPICE NAMES
def spice_name(name, keep="[]"):
    return re.sub(rf"[^A-Za-z0-9_{re.escape(keep)}]", "_", name.lstrip("\\"))


class Nodes:
    # SPICE names ignore case, so names are kept apart by their lower case.
    def __init__(self, reserved, keep="[]"):
        self.names = {}
        self.taken = {name.lower() for name in reserved}
        self.keep = keep

    def __call__(self, net):
        if net not in self.names:
            self.names[net] = self.fresh(spice_name(net, self.keep))
        return self.names[net]

    def fresh(self, base):
        candidate, count = base, 1
        while candidate.lower() in self.taken:
            count += 1
            candidate = f"{base}_{count}"
        self.taken.add(candidate.lower())
        return candidate


def wrap(words):
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > LINE_LENGTH:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    lines.append(line)
    return "\n".join(lines)


# CONVERSION
def convert(netlist, rtl, library, directions_file, top):
    order = rtl_ports(rtl, top)
    ports, instances, aliases = read_netlist(netlist, top)
    cells = spice_cells(library)
    directions = cell_directions(directions_file)

    bits = [bit for name in ports for bit in ports[name]]
    if sorted(bits) != sorted(order):
        raise NetlistError(f"ports differ: RTL {' '.join(order)}, netlist {' '.join(bits)}")
    if {"vdd", "vss"} & set(order):
        raise NetlistError("a port is named vdd or vss")

    # Assignments join an inner net to a port, to a constant or to another inner net.
    # A port on a constant or on another port would need an element between nodes.
    joined = {}

    def resolve(net):
        while net in joined:
            net = joined[net]
        return net

    for left, right in aliases:
        left, right = resolve(left), resolve(right)
        fixed = [net for net in (left, right) if net in order or net in CONSTANTS]
        if len(fixed) == 2:
            if left != right:
                raise NetlistError(f"assign joins {left} and {right}, which needs a cell between them")
            continue
        inner, outer = (left, right) if right in fixed or not fixed else (right, left)
        if inner != outer:
            joined[inner] = outer

    node = Nodes(order + ["vdd", "vss"])
    for bit in order:
        node.names[bit] = bit
    for constant, supply in CONSTANTS.items():
        node.names[constant] = supply

    lines = [wrap([".subckt", top, *order, "vdd", "vss"])]
    instance_name = Nodes([], keep="")
    dropped = 0
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"{name}: the cell {cell} is not in {library}")
        pins, has_devices = cells[cell]
        if not has_devices:
            dropped += 1
            continue
        if cell not in directions:
            raise NetlistError(f"{name}: the cell {cell} is not in {directions_file}")
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        signal_pins = {pin for pin in pins if pin not in SUPPLIES}
        if signal_pins != set(directions[cell]):
            raise NetlistError(f"{name}: {cell} has other pins in {library} than in {directions_file}")

        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            net = connections.get(pin)
            if net is None:
                if directions[cell][pin] != "output":
                    raise NetlistError(f"{name}: the input {pin} of {cell} is not connected")
                nodes.append(node.fresh("open"))
                continue
            nodes.append(node(resolve(net)))
        lines.append(wrap(["x" + instance_name(name), *nodes, cell]))
    lines.append(f".ends {top}")

    used = set(" ".join(lines[1:-1]).split())
    missing = [bit for bit in order if bit not in used]
    if missing:
        raise NetlistError(f"no cell reaches the port {', '.join(missing)}")
    return "\n".join(lines) + "\n", len(lines) - 2, dropped


def main(arguments=None):
    parser = argparse.ArgumentParser(description="gate-level Verilog to a SPICE subcircuit on the kit's cells")
    parser.add_argument("--netlist", default="build/flow/results/sky130hd/iso_cfg/base/6_final.v")
    parser.add_argument("--rtl", default="rtl/iso_cfg.sv", help="source of the port order")
    parser.add_argument("--top", default="iso_cfg")
    parser.add_argument("--library", default=str(KIT / "spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--directions", default=str(KIT / "verilog/sky130_fd_sc_hd__blackbox.v"))
    parser.add_argument("--out", default="build/flow/iso_cfg.sp")
    options = parser.parse_args(arguments)

    try:
        text, count, dropped = convert(options.netlist, options.rtl, options.library, options.directions, options.top)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    print(f"{options.out}: {count} cells, {dropped} without devices dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
