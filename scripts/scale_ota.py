#!/usr/bin/env python3
"""Width-scaled OTA variants."""

import argparse
import math
import os
import pathlib
import re
import sys
from decimal import ROUND_HALF_UP, Decimal

GRID = Decimal("0.005")
SCRIPT = "scripts/scale_ota.py"

# Damping transconductors: OTA variant, width factor, wrapper cell
VARIANTS = [
    ("ota_q", "1.414", None),
    ("ota_q1307", "0.765", "gmq1307"),
    ("ota_q541", "1.848", "gmq541"),
]

# Bias lines and the device whose drawn unit each mirror device copies
# Md is one device in the schematic but is drawn as four units of a quarter of its width.
REFERENCES = {
    "vtn": ("bias.sch", "Mtn", None),
    "vsn": ("bias.sch", "Msn", None),
    "vsp": ("bias.sch", "Msp", None),
    "vst": ("cmfb.sch", "Md", 4),
}

NET_SYMBOLS = ("lab_pin.sym", "ipin.sym", "opin.sym", "iopin.sym")


class SchematicError(Exception):
    pass


def split_elements(text):
    """Split an xschem file into its elements, each with its braces closed."""
    elements, current, depth, escaped = [], [], 0, False
    for char in text:
        current.append(char)
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char == "\n" and depth == 0:
            elements.append("".join(current))
            current = []
    if "".join(current).strip():
        elements.append("".join(current))
    if depth != 0:
        raise SchematicError("unbalanced braces")
    return elements


INSTANCE = re.compile(r"C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$", re.S)
TEXT = re.compile(r"T \{((?:[^}\\]|\\.)*)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$", re.S)
WIRE = re.compile(r"N (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$", re.S)


def prop(props, key):
    match = re.search(r"(?:^|\s)" + key + r"=(\"[^\"]*\"|\S+)", props)
    if not match:
        return None
    return match.group(1).strip('"')


def set_prop(props, key, value):
    pattern = re.compile(r"(^|\s)" + key + r"=\S+")
    if not pattern.search(props):
        raise SchematicError(f"no {key}= to set")
    return pattern.sub(lambda m: f"{m.group(1)}{key}={value}", props, count=1)


def number(value):
    try:
        return Decimal(value).normalize()
    except ArithmeticError:
        raise SchematicError(f"size {value!r} is not a number") from None


def text_of(value):
    return format(value.normalize(), "f")


def on_grid(value, step):
    return (value / step).quantize(Decimal(1), rounding=ROUND_HALF_UP) * step


def splits(count):
    """Smallest number that every unit count up to count divides."""
    return math.lcm(*range(1, count + 1))


def kit_pins(symbol):
    """Pin centres of a kit symbol, from the kit's own file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SchematicError("PDK_ROOT is not set, so the kit symbols cannot be read")
    path = pathlib.Path(root) / "sky130A/libs.tech/xschem" / symbol
    if not path.exists():
        raise SchematicError(f"kit symbol {path} not found")
    pins = {}
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def place(point, x, y, rotation, flip):
    """Pin position on the sheet, as xschem rotates and flips a symbol."""
    px, py = point
    if flip:
        px = -px
    px, py = [(px, py), (-py, px), (-px, -py), (py, -px)][rotation % 4]
    return (round(x + px, 3), round(y + py, 3))


class Device:
    def __init__(self, index, symbol, x, y, rotation, flip, props):
        self.index = index
        self.symbol = symbol
        self.x, self.y = float(x), float(y)
        self.rotation, self.flip = int(rotation), int(flip)
        self.props = props
        self.name = prop(props, "name")
        self.width = number(prop(props, "W"))
        self.fingers = int(prop(props, "nf") or 1)

    @property
    def is_mos(self):
        return "fet" in pathlib.PurePath(self.symbol).name


class Schematic:
    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.elements = split_elements(self.path.read_text())
        self.devices, self.texts, self.nets = [], [], {}
        for index, element in enumerate(self.elements):
            if element.startswith("C "):
                match = INSTANCE.match(element)
                if not match:
                    raise SchematicError(f"{self.path.name}: unread instance {element[:60]!r}")
                symbol, x, y, rotation, flip, props = match.groups()
                if symbol.startswith("sky130_fd_pr/") and prop(props, "W") and prop(props, "L"):
                    self.devices.append(Device(index, symbol, x, y, rotation, flip, props))
                elif pathlib.PurePath(symbol).name in NET_SYMBOLS and prop(props, "lab"):
                    self.nets[(round(float(x), 3), round(float(y), 3))] = prop(props, "lab")
            elif element.startswith("N "):
                match = WIRE.match(element)
                if match and prop(match.group(5), "lab"):
                    x1, y1, x2, y2 = (round(float(v), 3) for v in match.groups()[:4])
                    self.nets[(x1, y1)] = self.nets[(x2, y2)] = prop(match.group(5), "lab")
            elif element.startswith("T "):
                if TEXT.match(element):
                    self.texts.append(index)
        self.pins = {}

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SchematicError(f"{self.path.name} has no device {name}")

    def gate_net(self, device):
        if device.symbol not in self.pins:
            self.pins[device.symbol] = kit_pins(device.symbol)
        gate = self.pins[device.symbol].get("G")
        if gate is None:
            raise SchematicError(f"{device.symbol} has no gate pin")
        point = place(gate, device.x, device.y, device.rotation, device.flip)
        if point not in self.nets:
            raise SchematicError(f"{self.path.name}: no label or wire at the gate of {device.name}")
        return self.nets[point]


def reference_units(folder):
    """Width of the drawn unit that each mirror line's devices copy."""
    units = {}
    for line, (file, name, drawn) in REFERENCES.items():
        device = Schematic(folder / file).device(name)
        count = drawn or device.fingers
        units[line] = (device.width / count, name, file)
    return units


def carry_factor(body, factor):
    """Mark each current and area figure of a comment with the factor."""
    body = re.sub(r"(\d+(?:\.\d+)?) uA\b", lambda m: f"{m.group(1)} uA x {factor}", body)
    return re.sub(r"(\d+(?:\.\d+)?) um\^2", lambda m: f"{m.group(1)} um^2 x {factor}", body)


def scale(source, folder, factor_text):
    """Text of ota.sch with every width times the factor, and the mirror devices under their unit."""
    factor = Decimal(factor_text)
    schematic = Schematic(source)
    units = reference_units(folder)
    elements = list(schematic.elements)
    notes, narrow = [], []

    # Scale each device
    for device in schematic.devices:
        width = device.width * factor
        line = schematic.gate_net(device) if device.is_mos else None
        if line in units:
            unit, reference, file = units[line]
            count = device.fingers if device.fingers > 1 else max(1, int(width / unit))
            width = on_grid(width, GRID * (count if device.fingers > 1 else splits(count)))
            if width / count < unit:
                narrow.append(device.name)
                text = (f"mirrors {reference} of {file}: {text_of(width)} um is narrower than its "
                        f"{text_of(unit)} um unit, which the narrow-width rule forbids")
            else:
                split = "one unit" if count == 1 else f"at most {count} units"
                text = f"mirrors {reference} of {file}: {split}, none under {text_of(unit)} um"
            notes.append((device, text))
        else:
            width = on_grid(width, GRID * (device.fingers if device.fingers > 1 else splits(2)))
        props = set_prop(device.props, "W", text_of(width))
        elements[device.index] = elements[device.index].replace(device.props, props, 1)

    # Carry the factor into the comments
    for index in schematic.texts:
        match = TEXT.match(elements[index])
        body = carry_factor(match.group(1), factor_text)
        elements[index] = elements[index].replace("T {" + match.group(1) + "}", "T {" + body + "}", 1)

    # Add the unit notes below the size comments
    added = []
    for device, text in notes:
        added.append(f"T {{{text}}} {device.x - 40:g} {device.y + 62:g} 0 0 0.2 0.2 {{}}\n")

    # Put the origin first among the texts
    first = schematic.texts[0] if schematic.texts else len(elements)
    title = TEXT.match(schematic.elements[first]) if schematic.texts else None
    x, y = (float(title.group(2)), float(title.group(3)) - 60) if title else (0.0, 0.0)
    origin = (f"T {{generated from {source.name} by {SCRIPT}, every width x {factor_text}}} "
              f"{x:g} {y:g} 0 0 0.3 0.3 {{}}\n")
    elements = elements[:first] + [origin] + elements[first:] + added
    return "".join(elements), narrow


def mark_symbol(text, origin):
    """Symbol text with its origin inside the version block, which xschem ignores."""
    match = re.match(r"v \{([^}\n]*)\}\n", text)
    if not match:
        raise SchematicError("symbol without a one-line version block")
    return f"v {{{match.group(1)}\n* generated from {origin} by {SCRIPT}, never edit\n}}\n" + text[match.end():]


def wrapper(text, variant, factor_text):
    """gmq.sch with the OTA variant in place of ota_q."""
    if text.count("C {ota_q.sym}") != 1:
        raise SchematicError("gmq.sch must instantiate ota_q.sym exactly once")
    text = text.replace("C {ota_q.sym}", f"C {{{variant}.sym}}")
    elements = split_elements(text)
    texts = [i for i, element in enumerate(elements) if element.startswith("T ")]
    first = texts[0] if texts else len(elements)
    title = TEXT.match(elements[first]) if texts else None
    x, y = (float(title.group(2)), float(title.group(3)) - 60) if title else (0.0, 0.0)
    origin = (f"T {{generated from gmq.sch by {SCRIPT}, with {variant} (widths x {factor_text})}} "
              f"{x:g} {y:g} 0 0 0.3 0.3 {{}}\n")
    return "".join(elements[:first] + [origin] + elements[first:])


def outputs(folder):
    """Every generated file's name and text."""
    folder = pathlib.Path(folder)
    files = {}
    for variant, factor_text, cell in VARIANTS:
        text, narrow = scale(folder / "ota.sch", folder, factor_text)
        files[f"{variant}.sch"] = (text, narrow)
        files[f"{variant}.sym"] = (mark_symbol((folder / "ota.sym").read_text(), "ota.sym"), [])
        if cell:
            files[f"{cell}.sch"] = (wrapper((folder / "gmq.sch").read_text(), variant, factor_text), [])
            files[f"{cell}.sym"] = (mark_symbol((folder / "gmq.sym").read_text(), "gmq.sym"), [])
    return files


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="xschem folder with ota.sch, gmq.sch, bias.sch, cmfb.sch")
    parser.add_argument("--out", type=pathlib.Path, help="folder to write into (default: the xschem folder)")
    parser.add_argument("--check", action="store_true", help="only compare with the files in place")
    args = parser.parse_args()
    out = args.out or args.folder

    try:
        files = outputs(args.folder)
    except SchematicError as error:
        print(f"scale_ota: {error}", file=sys.stderr)
        return 1

    stale = []
    for name, (text, narrow) in files.items():
        path = out / name
        if narrow:
            print(f"scale_ota: {name}: narrower than the unit they mirror: {' '.join(narrow)}")
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
            continue
        if path.exists() and path.read_text() == text:
            # Touch the file, so that make sees it newer than ota.sch.
            path.touch()
            print(f"scale_ota: {name} unchanged")
            continue
        path.write_text(text)
        print(f"scale_ota: wrote {path}")

    if stale:
        print(f"scale_ota: out of date: {' '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
