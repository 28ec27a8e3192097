#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit."""

import argparse
import os
import re
import sys
import tempfile

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
UNSUPPORTED_SUPPLY_PINS = {"KAPWR", "LOWLVPWR", "VPWRIN"}


class ConversionError(Exception):
    pass


# Kit cell netlists

def read_cells(path):
    """Return {cell: (ports, input_ports)} from a SPICE cell library."""
    try:
        with open(path) as handle:
            raw_lines = handle.read().splitlines()
    except OSError as error:
        raise ConversionError(f"cannot read cell netlist {path}: {error}")

    # Join continuation lines
    lines = []
    for line in raw_lines:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Take a port that reaches a transistor channel or a tie resistor as an
    # output and every other port as an input, since the cell netlists carry
    # no pin directions.
    cells = {}
    current = None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise ConversionError(f"{path}: .subckt line without a name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1], ports, set())
        elif keyword == ".ends":
            if current is not None:
                name, ports, outputs = current
                cells[name] = (ports, {port for port in ports if port not in outputs})
            current = None
        elif current is not None and keyword.startswith("x"):
            fields = [token for token in tokens[1:] if "=" not in token]
            if not fields:
                raise ConversionError(f"{path}: instance {tokens[0]} without nodes")
            model = fields[-1]
            if "fet" in model and len(fields) == 5:
                current[2].update((fields[0], fields[2]))
            elif "res" in model:
                current[2].update(fields[:-1])

    if not cells:
        raise ConversionError(f"{path}: no .subckt found")
    return cells


# Verilog tokens

TOKEN_PATTERN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.VERBOSE)


def tokenize(text, path):
    # Blank comments out, keeping their newlines for the line numbers
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), text,
                  flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if not match:
            raise ConversionError(f"{path}:{line}: cannot parse near {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind == "space":
            line += value.count("\n")
        else:
            tokens.append((kind, value, line))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def error(self, message):
        if self.index < len(self.tokens):
            line = self.tokens[self.index][2]
        else:
            line = "end"
        return ConversionError(f"{self.path}:{line}: {message}")

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def take(self, expected=None, kind=None):
        if self.index >= len(self.tokens):
            raise self.error(f"unexpected end of file, expected {expected or kind}")
        token_kind, value, _ = self.tokens[self.index]
        if expected is not None and value != expected:
            raise self.error(f"expected {expected!r}, found {value!r}")
        if kind is not None and token_kind != kind:
            raise self.error(f"expected a {kind}, found {value!r}")
        self.index += 1
        return value

    def take_range(self):
        self.take("[")
        msb = int(self.take(kind="number"))
        self.take(":")
        lsb = int(self.take(kind="number"))
        self.take("]")
        return msb, lsb

    def take_names(self):
        names = [self.take(kind="name")]
        while self.peek() == ",":
            self.take(",")
            names.append(self.take(kind="name"))
        self.take(";")
        return names


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []

    def bits_of(self, name):
        if name not in self.widths:
            raise ConversionError(f"net {name} is not declared")
        width = self.widths[name]
        if width is None:
            return [(name, None)]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]


def parse_expression(parser, module):
    """Return the list of net bits of an expression, most significant first."""
    if parser.peek() == "{":
        parser.take("{")
        bits = parse_expression(parser, module)
        while parser.peek() == ",":
            parser.take(",")
            bits += parse_expression(parser, module)
        parser.take("}")
        return bits
    token_kind = parser.tokens[parser.index][0] if parser.index < len(parser.tokens) else None
    if token_kind == "constant":
        raise parser.error(f"constant {parser.peek()} on a net, map constants to tie cells first")
    name = parser.take(kind="name")
    if name not in module.widths:
        raise parser.error(f"net {name} is not declared")
    if parser.peek() != "[":
        return module.bits_of(name)
    parser.take("[")
    high = int(parser.take(kind="number"))
    low = high
    if parser.peek() == ":":
        parser.take(":")
        low = int(parser.take(kind="number"))
    parser.take("]")
    width = module.widths[name]
    if width is None:
        raise parser.error(f"bit select on scalar net {name}")
    declared = set(range(min(width), max(width) + 1))
    if high not in declared or low not in declared:
        raise parser.error(f"select {name}[{high}:{low}] outside the declared range")
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def read_netlist(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read gate netlist {path}: {error}")
    parser = Parser(tokenize(text, path), path)
    modules = []

    while parser.peek() is not None:
        parser.take("module")
        module = Module(parser.take(kind="name"))
        if parser.peek() == "(":
            parser.take("(")
            if parser.peek() != ")":
                module.port_order = [parser.take(kind="name")]
                while parser.peek() == ",":
                    parser.take(",")
                    module.port_order.append(parser.take(kind="name"))
            parser.take(")")
        parser.take(";")

        while True:
            keyword = parser.peek()
            if keyword is None:
                raise parser.error("missing endmodule")
            if keyword == "endmodule":
                parser.take()
                break
            if keyword in ("input", "output", "inout", "wire"):
                parser.take()
                width = parser.take_range() if parser.peek() == "[" else None
                for name in parser.take_names():
                    previous = module.widths.get(name, width)
                    if previous != width:
                        raise parser.error(f"net {name} declared with two widths")
                    module.widths[name] = width
                    if keyword != "wire":
                        module.directions[name] = keyword
                continue
            if keyword == "assign":
                parser.take()
                left = parse_expression(parser, module)
                parser.take("=")
                right = parse_expression(parser, module)
                parser.take(";")
                if len(left) != len(right):
                    raise parser.error("assign with unequal widths")
                module.assigns.extend(zip(left, right))
                continue

            # Cell instance
            cell = parser.take(kind="name")
            if parser.peek() == "#":
                raise parser.error(f"parameters on cell {cell} are not supported")
            instance = parser.take(kind="name")
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.take(kind="name")
                parser.take("(")
                bits = [] if parser.peek() == ")" else parse_expression(parser, module)
                parser.take(")")
                if pin in pins:
                    raise parser.error(f"pin {pin} of {instance} connected twice")
                if len(bits) > 1:
                    raise parser.error(f"pin {pin} of {instance} gets {len(bits)} bits")
                if bits:
                    pins[pin] = bits[0]
                if parser.peek() == ",":
                    parser.take(",")
                elif parser.peek() != ")":
                    raise parser.error(f"expected ',' or ')' in the pins of {instance}")
            parser.take(")")
            parser.take(";")
            module.instances.append((cell, instance, pins))

        for name in module.port_order:
            if name not in module.directions:
                raise ConversionError(f"{path}: port {name} of {module.name} has no direction")
        modules.append(module)

    if len(modules) != 1:
        raise ConversionError(f"{path}: expected one flat module, found {len(modules)}")
    return modules[0]


# Net names

class Nets:
    """Union of net bits joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def bit_text(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class NetNames:
    """SPICE node names, kept apart without regard to case."""

    def __init__(self, module, supplies):
        self.nets = Nets()
        for left, right in module.assigns:
            self.nets.join(left, right)
        self.names = {}
        self.used = {}
        for supply in supplies:
            self.claim(supply, supply)

        # Name port classes after their port
        self.port_names = []
        for port in module.port_order:
            for bit in module.bits_of(port):
                root = self.nets.find(bit)
                if root in self.names:
                    raise ConversionError(f"ports {self.names[root]} and {bit_text(bit)} are "
                                          "joined by an assign, which a SPICE pin list "
                                          "cannot express")
                self.names[root] = self.claim(spice_name(bit_text(bit)), bit_text(bit))
                self.port_names.append(self.names[root])

        # Name the internal nets
        for net in module.widths:
            for bit in module.bits_of(net):
                root = self.nets.find(bit)
                if root not in self.names:
                    self.names[root] = self.fresh(spice_name(bit_text(root)))

    def claim(self, name, owner):
        if name.lower() in self.used:
            raise ConversionError(f"{owner} clashes with {self.used[name.lower()]} in SPICE")
        self.used[name.lower()] = owner
        return name

    def fresh(self, base):
        name = base
        suffix = 1
        while name.lower() in self.used:
            suffix += 1
            name = f"{base}_{suffix}"
        return self.claim(name, base)

    def root(self, bit):
        return self.nets.find(bit)

    def __call__(self, bit):
        return self.names[self.nets.find(bit)]


# Conversion

def convert(netlist_path, cells_path, power, ground):
    cells = read_cells(cells_path)
    print(f"gate_to_spice: {len(cells)} cells in {cells_path}")
    module = read_netlist(netlist_path)
    print(f"gate_to_spice: module {module.name}, {len(module.instances)} instances, "
          f"{len(module.assigns)} assigned bits in {netlist_path}")

    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", power + ground):
        raise ConversionError(f"supply names {power} and {ground} are not plain SPICE names")
    if power.lower() == ground.lower():
        raise ConversionError("power and ground need different names")
    net_of = NetNames(module, (power, ground))
    supplies = {"power": power, "ground": ground}

    # Check drivers as the cells are placed
    driven = {net_of.root(bit) for port in module.port_order
              if module.directions[port] != "output" for bit in module.bits_of(port)}
    loads = []
    lines = []
    instance_names = set()
    for cell, instance, pins in module.instances:
        if cell not in cells:
            raise ConversionError(f"cell {cell} of {instance} is not in {cells_path}")
        ports, inputs = cells[cell]
        for pin in pins:
            if pin in POWER_PINS:
                raise ConversionError(f"{instance} connects supply pin {pin}, "
                                      "which this script ties itself")
            if pin not in ports:
                raise ConversionError(f"{cell} has no pin {pin} (instance {instance})")

        nodes = []
        for port in ports:
            if port in POWER_PINS:
                nodes.append(supplies[POWER_PINS[port]])
            elif port in UNSUPPORTED_SUPPLY_PINS:
                raise ConversionError(f"{cell} has supply pin {port}, which is not supported")
            elif port in pins:
                nodes.append(net_of(pins[port]))
                if port in inputs:
                    loads.append((net_of.root(pins[port]), instance, port))
                else:
                    driven.add(net_of.root(pins[port]))
            elif port in inputs:
                raise ConversionError(f"input {port} of {instance} ({cell}) is not connected")
            else:
                # Leave an unused output open on a node of its own
                nodes.append(net_of.fresh(spice_name(f"open_{instance}_{port}")))

        name = "X" + spice_name(instance)
        if name.lower() in instance_names:
            raise ConversionError(f"instance name {name} is not unique in SPICE")
        instance_names.add(name.lower())
        lines.append(" ".join([name] + nodes + [cell]))

    for root, instance, port in loads:
        if root not in driven:
            raise ConversionError(f"net {net_of(root)} at {instance}.{port} has no driver")
    for port in module.port_order:
        if module.directions[port] == "output":
            for bit in module.bits_of(port):
                if net_of.root(bit) not in driven:
                    raise ConversionError(f"output {bit_text(bit)} has no driver")

    header = [
        f"* {module.name} gate netlist",
        f"* Typed out by gate_to_spice.py from {os.path.basename(netlist_path)}",
        f"* with the pin order of {os.path.basename(cells_path)}",
        "",
        ".subckt " + " ".join([module.name] + net_of.port_names + [power, ground]),
    ]
    return "\n".join(header + lines + [f".ends {module.name}", ""]), len(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat gate netlist from Yosys write_verilog -noattr")
    parser.add_argument("cells", help="SPICE netlist of the standard cells")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--power", default="vccd", help="node for VPWR and VPB")
    parser.add_argument("--ground", default="vssd", help="node for VGND and VNB")
    options = parser.parse_args(arguments)

    try:
        text, count = convert(options.netlist, options.cells, options.power, options.ground)
    except ConversionError as error:
        print(f"gate_to_spice: error: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file so that a failure never leaves a partial netlist
    directory = os.path.dirname(os.path.abspath(options.output))
    if not os.path.isdir(directory):
        print(f"gate_to_spice: error: no directory {directory}", file=sys.stderr)
        return 1
    handle, temporary = tempfile.mkstemp(dir=directory, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, options.output)
    except BaseException:
        os.unlink(temporary)
        raise
    print(f"gate_to_spice: wrote {count} cells to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
