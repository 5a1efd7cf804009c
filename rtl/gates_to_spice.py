#!/usr/bin/env python3
"""Write a synthesised gate-level Verilog module as a SPICE subcircuit of kit cells."""

import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhdo][0-9a-fA-FxzXZ_]+|\d+|[()\[\]{};:,.=]")


class MappingError(Exception):
    pass


def read_cell_pins(path):
    """Port order of every .subckt in a SPICE library, continuation lines included."""
    pins = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return pins


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def plain(name):
    return name[1:] if name.startswith("\\") else name


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise MappingError("unexpected end of netlist")
        if expected is not None and token != expected:
            raise MappingError(f"expected '{expected}', found '{token}'")
        self.index += 1
        return token

    def net(self):
        """One bit: a scalar, a bus bit or a constant. Returns (name, bit) or raises."""
        token = self.take()
        if "'" in token:
            raise MappingError(f"constant {token} in a connection; map constants to tie cells")
        if token == "{":
            raise MappingError("concatenation in a connection; write the netlist with one bit a pin")
        name = plain(token)
        if self.peek() == "[":
            self.take("[")
            bit = int(self.take())
            if self.peek() == ":":
                raise MappingError(f"bus slice of {name} in a connection")
            self.take("]")
            return name, bit
        return name, None


def parse_module(text):
    """Ports in order, bus ranges and cell instances of the first module in text."""
    parser = Parser(tokenize(text))
    while parser.peek() not in (None, "module"):
        parser.take()
    parser.take("module")
    module = plain(parser.take())
    header = []
    if parser.peek() == "(":
        parser.take("(")
        while parser.peek() != ")":
            token = parser.take()
            if token != ",":
                header.append(plain(token))
        parser.take(")")
    parser.take(";")

    ranges = {}
    directions = {}
    instances = []
    while True:
        token = parser.take()
        if token == "endmodule":
            break
        if token in ("input", "output", "inout", "wire"):
            width = None
            if parser.peek() == "[":
                parser.take("[")
                msb = int(parser.take())
                parser.take(":")
                lsb = int(parser.take())
                parser.take("]")
                width = (msb, lsb)
            while True:
                name = plain(parser.take())
                if width is not None:
                    ranges[name] = width
                if token != "wire":
                    directions[name] = token
                if parser.take() == ";":
                    break
        elif token == "assign":
            raise MappingError("assign statement in the netlist; insert buffers before writing it")
        else:
            cell = plain(token)
            name = plain(parser.take())
            parser.take("(")
            connections = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.take()
                parser.take("(")
                if parser.peek() == ")":
                    connections[pin] = None
                else:
                    connections[pin] = parser.net()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, name, connections))

    ports = []
    for name in header:
        if name not in directions:
            raise MappingError(f"port {name} has no direction")
        if name in ranges:
            msb, lsb = ranges[name]
            step = -1 if msb >= lsb else 1
            ports.extend((name, bit) for bit in range(msb, lsb + step, step))
        else:
            ports.append((name, None))
    return module, ports, ranges, instances


def node_names(ports, instances):
    """SPICE node for every bit: a port bit is NAME5, an inner bus bit name_5."""
    port_bits = set(ports)
    names = {}

    def node(bit):
        if bit not in names:
            name, index = bit
            text = re.sub(r"[^A-Za-z0-9_]", "_", name)
            if index is not None:
                text = f"{text}{index}" if bit in port_bits else f"{text}_{index}"
            names[bit] = text
        return names[bit]

    for bit in ports:
        node(bit)
    for _, _, connections in instances:
        for bit in connections.values():
            if bit is not None:
                node(bit)
    seen = {}
    for bit, text in names.items():
        if text.upper() in seen and seen[text.upper()] != bit:
            raise MappingError(f"nets {seen[text.upper()]} and {bit} both map to node {text}")
        seen[text.upper()] = bit
    if any(text.upper() in SUPPLIES for text in names.values()):
        raise MappingError("a signal net is named like a supply")
    return names


def to_spice(verilog_text, cell_pins, subckt):
    module, ports, _, instances = parse_module(verilog_text)
    names = node_names(ports, instances)

    lines = [f"* {module} as kit standard cells", f".subckt {subckt} {' '.join(SUPPLIES)} "
             + " ".join(names[bit] for bit in ports)]
    for cell, name, connections in instances:
        if cell not in cell_pins:
            raise MappingError(f"cell {cell} of instance {name} is not in the SPICE library")
        order = cell_pins[cell]
        missing = [p for p in order if p not in SUPPLIES and p not in connections]
        if missing:
            raise MappingError(f"instance {name} ({cell}) leaves out pin {', '.join(missing)}")
        extra = [p for p in connections if p not in order]
        if extra:
            raise MappingError(f"instance {name} ({cell}) has no pin {', '.join(extra)}")
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif connections[pin] is None:
                # Yosys writes an unused output as an empty connection.
                nodes.append(f"{instance}_{pin}_open")
            else:
                nodes.append(names[connections[pin]])
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="netlist from Yosys write_verilog -noattr -noexpr")
    parser.add_argument("library", help="the kit's standard-cell SPICE file")
    parser.add_argument("output")
    parser.add_argument("--subckt", required=True, help="name of the written subcircuit")
    args = parser.parse_args(argv)

    with open(args.verilog) as handle:
        text = handle.read()
    try:
        spice = to_spice(text, read_cell_pins(args.library), args.subckt)
    except MappingError as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
