#!/usr/bin/env python3
"""Type a flat gate-level Verilog netlist of kit cells out as one SPICE subcircuit."""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{};:,.=\#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def cell_ports(spice_text):
    """Port order of every .subckt in a SPICE library."""
    lines = []
    for raw in spice_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"a .subckt line without a name: {line!r}")
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not ports:
        raise NetlistError("no .subckt in the cell library")
    return ports


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    out = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return out
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"cannot read the netlist near {text[position:position + 30]!r}")
        out.append(match.group(0))
        position = match.end()


def identifier(token):
    if token.startswith("\\") and len(token) > 1:
        return token[1:]
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
        return token
    raise NetlistError(f"expected a name, found {token!r}")


class Reader:
    def __init__(self, items):
        self.items = items
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else None

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise NetlistError("the netlist ends early")
        token = self.items[self.index]
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r}, found {token!r}")
        self.index += 1
        return token


def constant_bits(token):
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", token)
    if not match:
        raise NetlistError(f"not a sized constant: {token}")
    width = int(match.group(1)) if match.group(1) else 32
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"unknown or floating constant {token}")
    value = int(digits, base)
    return [("const", (value >> i) & 1) for i in reversed(range(width))]


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.assigns = []

    def bits_of(self, name):
        if name not in self.ranges:
            raise NetlistError(f"net {name} is not declared")
        span = self.ranges[name]
        if span is None:
            return [(name, None)]
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        return [(name, i) for i in range(msb, lsb + step, step)]


def read_range(reader):
    reader.take("[")
    msb = int(reader.take())
    reader.take(":")
    lsb = int(reader.take())
    reader.take("]")
    return msb, lsb


def read_expression(reader, module):
    """Bits of an expression, most significant first."""
    token = reader.take()
    if token == "{":
        bits = []
        while True:
            bits += read_expression(reader, module)
            separator = reader.take()
            if separator == "}":
                return bits
            if separator != ",":
                raise NetlistError(f"expected ',' or '}}' in a concatenation, found {separator!r}")
    if "'" in token:
        return constant_bits(token)
    token = identifier(token)
    declared = module.bits_of(token)
    if reader.peek() != "[":
        return declared
    reader.take("[")
    high = int(reader.take())
    low = high
    if reader.peek() == ":":
        reader.take(":")
        low = int(reader.take())
    reader.take("]")
    step = -1 if high >= low else 1
    bits = [(token, i) for i in range(high, low + step, step)]
    if any(bit not in declared for bit in bits):
        raise NetlistError(f"{token}[{high}:{low}] lies outside its declaration")
    return bits


def read_netlist(text):
    reader = Reader(tokens(text))
    modules = []
    while reader.peek() is not None:
        reader.take("module")
        module = Module(identifier(reader.take()))
        reader.take("(")
        while reader.peek() != ")":
            module.port_order.append(identifier(reader.take()))
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
        reader.take(";")
        while True:
            keyword = reader.take()
            if keyword == "endmodule":
                break
            if keyword in ("input", "output", "inout", "wire", "reg"):
                span = read_range(reader) if reader.peek() == "[" else None
                while True:
                    name = identifier(reader.take())
                    if keyword in ("input", "output", "inout"):
                        module.directions[name] = keyword
                    if name in module.ranges and module.ranges[name] != span:
                        raise NetlistError(f"{name} is declared with two widths")
                    module.ranges[name] = span
                    if reader.take() == ";":
                        break
            elif keyword == "assign":
                left = read_expression(reader, module)
                reader.take("=")
                right = read_expression(reader, module)
                reader.take(";")
                if len(left) != len(right):
                    raise NetlistError(f"assign of {len(right)} bits to {len(left)}")
                module.assigns += list(zip(left, right))
            else:
                cell = identifier(keyword)
                instance = identifier(reader.take())
                reader.take("(")
                pins = {}
                while reader.peek() != ")":
                    reader.take(".")
                    pin = identifier(reader.take())
                    reader.take("(")
                    bits = [] if reader.peek() == ")" else read_expression(reader, module)
                    reader.take(")")
                    if len(bits) > 1:
                        raise NetlistError(f"{instance}.{pin} takes {len(bits)} bits")
                    if pin in pins:
                        raise NetlistError(f"{instance}.{pin} is connected twice")
                    pins[pin] = bits[0] if bits else None
                    if reader.peek() == ",":
                        reader.take(",")
                reader.take(")")
                reader.take(";")
                module.instances.append((cell, instance, pins))
        missing = [p for p in module.port_order if p not in module.directions]
        if missing:
            raise NetlistError(f"ports without a direction: {', '.join(missing)}")
        modules.append(module)
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    return modules[0]


def spice_name(name, index=None):
    text = name if index is None else f"{name}_{index}"
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return text if re.match(r"[A-Za-z_]", text) else "n" + text


def subcircuit(module, library, supply="vdd", ground="vss"):
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        parent[find(left)] = find(right)

    # port bits in the module's order, each bus from bit 0 up
    port_bits = []
    for port in module.port_order:
        bits = module.bits_of(port)
        port_bits += sorted(bits, key=lambda bit: -1 if bit[1] is None else bit[1])

    names = {}
    used = {supply, ground}
    for bit in port_bits:
        root = find(bit)
        if root in names:
            raise NetlistError(f"ports {names[root]} and {spice_name(*bit)} are one net")
        if root[0] == "const":
            raise NetlistError(f"port {spice_name(*bit)} is tied to a constant")
        name = spice_name(*bit)
        if name in used:
            raise NetlistError(f"port name {name} is taken twice")
        names[root] = name
        used.add(name)
    names[find(("const", 0))] = ground
    names[find(("const", 1))] = supply

    def net(bit):
        root = find(bit)
        if root not in names:
            base = spice_name(*root)
            name = base
            suffix = 1
            while name in used:
                name = f"{base}_{suffix}"
                suffix += 1
            names[root] = name
            used.add(name)
        return names[root]

    lines = [f".subckt {module.name} {' '.join(names[find(b)] for b in port_bits)} {supply} {ground}"]
    instance_names = set()
    for cell, instance, pins in module.instances:
        if cell not in library:
            raise NetlistError(f"cell {cell} of {instance} is not in the cell library")
        nodes = []
        for port in library[cell]:
            if port in SUPPLY_PINS:
                nodes.append(supply)
            elif port in GROUND_PINS:
                nodes.append(ground)
            elif port not in pins:
                raise NetlistError(f"{instance} ({cell}) has no connection to {port}")
            elif pins[port] is None:
                nodes.append(net(("open", f"{instance}_{port}")))
            else:
                nodes.append(net(pins[port]))
        extra = set(pins) - set(library[cell]) - set(SUPPLY_PINS) - set(GROUND_PINS)
        if extra:
            raise NetlistError(f"{instance} ({cell}) has pins the cell lacks: {', '.join(sorted(extra))}")
        name = "x" + spice_name(instance)
        while name in instance_names:
            name += "_"
        instance_names.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module.name}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--cells", required=True, help="SPICE library of the kit's cells")
    parser.add_argument("--out", required=True)
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)
    try:
        module = read_netlist(Path(args.verilog).read_text())
        library = cell_ports(Path(args.cells).read_text())
        lines = subcircuit(module, library, args.supply, args.ground)
    except (OSError, ValueError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    header = f"* {module.name}, gate level, typed out by scripts/netlist_spice.py from {args.verilog}"
    Path(args.out).write_text("\n".join([header] + lines) + "\n")
    print(f"cells = {len(module.instances)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
