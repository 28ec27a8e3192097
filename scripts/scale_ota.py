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

# Role of a device by the net on its gate
ROLES = {
    "inp": "pair", "inn": "pair",
    "vtn": "tail",
    "vsn": "sink",
    "vsp": "source", "vst": "source",
    "vcn": "cascode", "vcp": "cascode",
}
SWITCH_GATES = ("rng", "rng_n")
SUPPLIES = ("vdda", "vssa")

# A mirror device up to this far under its unit is widened to it.
WIDEN_LIMIT = Decimal("0.02")

# Above this factor the steered sources keep ota's widths and the fixed sources take the rest.
# Steered sources scaled with the factor raise every CMFB loop's gain by the factor.
STEER_HOLD = Decimal("1.5")

# Stripe count error that the stripes' length is left to carry
# The stripes' conductance enters gm at about a fifth, so 3 % costs about 0.6 %.
STRIPE_LIMIT = Decimal("0.03")

# Comments sit at this offset from the device they describe, notes below them.
COMMENT_OFFSET = (-40, 42)
NOTE_OFFSET = (-40, 62)
NOTE_STEP = 20
STRIPE_PITCH = 60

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


def percent(value):
    return f"{value * 100:+.1f} %"


def share(value):
    return f"{value * 100:.1f} %"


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
        self.length = number(prop(props, "L"))
        self.fingers = int(prop(props, "nf") or 1)

    @property
    def is_mos(self):
        return "fet" in pathlib.PurePath(self.symbol).name

    @property
    def is_resistor(self):
        return pathlib.PurePath(self.symbol).name.startswith("res_")


class Schematic:
    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.elements = split_elements(self.path.read_text())
        self.devices, self.texts, self.nets, self.labels = [], [], {}, {}
        for index, element in enumerate(self.elements):
            if element.startswith("C "):
                match = INSTANCE.match(element)
                if not match:
                    raise SchematicError(f"{self.path.name}: unread instance {element[:60]!r}")
                symbol, x, y, rotation, flip, props = match.groups()
                if symbol.startswith("sky130_fd_pr/") and prop(props, "W") and prop(props, "L"):
                    self.devices.append(Device(index, symbol, x, y, rotation, flip, props))
                elif pathlib.PurePath(symbol).name in NET_SYMBOLS and prop(props, "lab"):
                    point = (round(float(x), 3), round(float(y), 3))
                    self.nets[point] = prop(props, "lab")
                    self.labels.setdefault(point, []).append(index)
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

    def symbol_pins(self, device):
        if device.symbol not in self.pins:
            self.pins[device.symbol] = kit_pins(device.symbol)
        return self.pins[device.symbol]

    def pin_point(self, device, pin):
        pins = self.symbol_pins(device)
        if pin not in pins:
            raise SchematicError(f"{device.symbol} has no pin {pin}")
        return place(pins[pin], device.x, device.y, device.rotation, device.flip)

    def pin_labels(self, device):
        """Label instances on the pins of a device."""
        return sorted(index for pin in self.symbol_pins(device)
                      for index in self.labels.get(self.pin_point(device, pin), []))

    def pin_net(self, device, pin):
        point = self.pin_point(device, pin)
        if point not in self.nets:
            raise SchematicError(f"{self.path.name}: no label or wire at pin {pin} of {device.name}")
        return self.nets[point]

    def gate_net(self, device):
        return self.pin_net(device, "G")

    def text_at(self, x, y):
        """Index and body of the text anchored at x, y."""
        for index in self.texts:
            match = TEXT.match(self.elements[index])
            if (float(match.group(2)), float(match.group(3))) == (x, y):
                return index, match.group(1)
        return None, None

    def comment(self, device):
        """Comment beside a device, with an "as NAME" comment read from NAME's."""
        _, body = self.text_at(device.x + COMMENT_OFFSET[0], device.y + COMMENT_OFFSET[1])
        match = re.fullmatch(r"as (\w+)", body or "")
        if match:
            return self.comment(self.device(match.group(1)))
        return body


def reference_units(folder):
    """Width of the drawn unit that each mirror line's devices copy."""
    units = {}
    for line, (file, name, drawn) in REFERENCES.items():
        device = Schematic(folder / file).device(name)
        count = drawn or device.fingers
        units[line] = (device.width / count, name, file)
    return units


def carry_factor(body, factor):
    """Mark each current, area and capacitance figure of a comment with the factor."""
    return re.sub(r"(\d+(?:\.\d+)?) (uA|um\^2|pF|fF)\b",
                  lambda m: f"{m.group(1)} {m.group(2)} x {factor}", body)


def stated_current(schematic, devices, what):
    """Current written beside the first of the devices that states one."""
    for device in devices:
        match = re.search(r"(\d+(?:\.\d+)?) uA\b", schematic.comment(device) or "")
        if match:
            return Decimal(match.group(1))
    names = " ".join(device.name for device in devices) or "none"
    raise SchematicError(f"{schematic.path.name}: no current in uA written beside the {what} ({names})")


def roles(schematic):
    """Role of each MOS device, a switch taking the role of the mirror device beside it."""
    found, gates = {}, {}
    for device in schematic.devices:
        if device.is_mos:
            gates[device.name] = schematic.gate_net(device)
            found[device.name] = ROLES.get(gates[device.name])
    drains = {}
    for device in schematic.devices:
        if device.is_mos and gates[device.name] in REFERENCES:
            for pin in ("D", "S"):
                drains.setdefault(schematic.pin_net(device, pin), set()).add(found[device.name])
    for device in schematic.devices:
        if device.is_mos and gates[device.name] in SWITCH_GATES:
            nets = {schematic.pin_net(device, pin) for pin in ("D", "S")} - set(SUPPLIES)
            mirrors = set().union(*(drains.get(net, set()) for net in nets))
            if len(mirrors) > 1:
                raise SchematicError(f"switch {device.name} sits between {' and '.join(sorted(mirrors))}")
            found[device.name] = f"{mirrors.pop()} switch" if mirrors else "switch"
    return found, gates


def stripe_groups(schematic):
    """Resistor stripes in parallel, in file order, keyed by their two nets."""
    groups = {}
    for device in schematic.devices:
        if device.is_resistor:
            nets = frozenset((schematic.pin_net(device, "P"), schematic.pin_net(device, "M")))
            key = (nets, device.symbol, device.width, device.length)
            groups.setdefault(key, []).append(device)
    return list(groups.values())


def fresh_names(schematic, prefix):
    """Label names after the highest one in use."""
    used = [int(m.group(1)) for element in schematic.elements
            for m in [re.search(r"\{name=" + prefix + r"(\d+)\s", element)] if m]
    count = max(used, default=0)
    while True:
        count += 1
        yield f"{prefix}{count}"


def move(element, dx, name=None, length=None):
    """Instance text shifted right by dx, renamed, and with a new L."""
    match = INSTANCE.match(element)
    symbol, x, y, rotation, flip, props = match.groups()
    if name:
        props = set_prop(props, "name", name)
    if length:
        props = set_prop(props, "L", text_of(length))
    return f"C {{{symbol}}} {float(x) + dx:g} {y} {rotation} {flip} {{{props}}}\n"


def restripe(schematic, stripes, factor, labels):
    """Stripe count times the factor: instances dropped and added, their length, and the note."""
    count = len(stripes)
    exact = count * factor
    wanted = max(1, int(exact.quantize(Decimal(1), rounding=ROUND_HALF_UP)))
    error = Decimal(wanted) / exact - 1
    first = stripes[0]
    length = on_grid(first.length * wanted / exact, GRID) if abs(error) > STRIPE_LIMIT else None
    pitch = stripes[1].x - first.x if count > 1 else STRIPE_PITCH
    pin_labels = schematic.pin_labels(first)
    if len(pin_labels) < len(schematic.symbol_pins(first)):
        raise SchematicError(f"stripe {first.name} needs a label on every pin to be copied")

    # Drop the last stripes with their labels
    dropped = set()
    for stripe in stripes[wanted:]:
        dropped.add(stripe.index)
        dropped.update(schematic.pin_labels(stripe))

    # Copy the first stripe along the row
    added = []
    match = re.fullmatch(r"(.*?)(\d+)", first.name)
    prefix, start = (match.group(1), int(match.group(2))) if match else (first.name, 1)
    for position in range(count, wanted):
        dx = pitch * position
        added.append(move(schematic.elements[first.index], dx, f"{prefix}{start + position}", length))
        added.extend(move(schematic.elements[index], dx, next(labels)) for index in pin_labels)
    kept = stripes[:wanted]
    after = max([s.index for s in kept] + [i for s in kept for i in schematic.pin_labels(s)])

    note = (f"{wanted} stripes for {count} x {factor} = {text_of(exact)} give "
            f"{text_of(Decimal(wanted) / count)} of ota's conductance, {percent(error)} against the factor")
    if length:
        note += (f". Over {share(STRIPE_LIMIT)}, so every stripe is drawn L {text_of(length)} "
                 f"instead of {text_of(first.length)} for the factor's conductance")
    return wanted, dropped, (after, added), note, length


def restate_stripes(body, count, parallel, wanted):
    """Stripe count and parallel resistance of the stripes' own comment."""
    def repl(match):
        if int(match.group(2)) != count:
            return match.group(0)
        value = Decimal(match.group(1)) * count / parallel
        return f"{value:.3g} kOhm in {wanted} parallel stripes"
    return re.sub(r"(\d+(?:\.\d+)?) kOhm in (\d+) parallel stripes", repl, body)


def fit_mirror(device, width, unit, reference, file):
    """Width of a mirror device on its unit grid, widened up to the limit, and its note."""
    count = device.fingers if device.fingers > 1 else max(1, int(width / unit))
    width = on_grid(width, GRID * (count if device.fingers > 1 else splits(count)))
    short = 1 - width / (count * unit)
    if short <= 0:
        split = "one unit" if count == 1 else f"at most {count} units"
        return width, short, f"mirrors {reference} of {file}: {split}, none under {text_of(unit)} um"
    if short <= WIDEN_LIMIT:
        return (count * unit, short,
                f"mirrors {reference} of {file}: widened from {text_of(width)} um to its "
                f"{text_of(count * unit)} um, {percent(count * unit / width - 1)} in current")
    return width, short, None


def scale(source, folder, factor_text):
    """Text of ota.sch scaled by the factor, and what the script chose, line by line."""
    factor = Decimal(factor_text)
    schematic = Schematic(source)
    units = reference_units(folder)
    role, gates = roles(schematic)
    report = []

    # Scale each mirror device and find the lines under their unit
    widths, notes, short = {}, {}, {}
    for device in schematic.devices:
        line = gates.get(device.name)
        if line in units:
            width, under, note = fit_mirror(device, device.width * factor, *units[line])
            widths[device.name] = width
            if note:
                notes.setdefault(device.name, []).append(note)
                if under > 0:
                    report.append(f"{device.name} widened to its unit from {share(under)} under it")
            else:
                short[device.name] = (under, width, units[line])

    # Hold the sink branch at ota's size and let the folding sources carry the rest
    held = [name for name in short if role[name] == "sink"]
    others = [name for name in short if role[name] != "sink"]
    if others:
        raise SchematicError(
            f"{' '.join(others)} fall more than {share(WIDEN_LIMIT)} under their unit at "
            f"x {factor_text}, and only the sink branch can be held at ota's size")
    factors = {device.name: factor for device in schematic.devices}
    marks = {}
    if held:
        pair = [d for d in schematic.devices if role.get(d.name) == "pair"]
        sinks = [d for d in schematic.devices if role.get(d.name) == "sink"]
        pair_current = stated_current(schematic, pair, "pair devices")
        sink_current = stated_current(schematic, sinks, "sink devices")
        ratio = (factor * pair_current + sink_current) / (pair_current + sink_current)
        ratio_text = text_of(ratio.quantize(Decimal("0.0001"), rounding=ROUND_HALF_UP))
        slices = sum(1 for d in pair if gates[d.name] == "inp")
        extra = ((1 - factor) * sink_current).quantize(Decimal("0.01"), rounding=ROUND_HALF_UP)
        under, width, (unit, reference, file) = short[held[0]]
        rule = (f"held at ota's width: x {factor_text} gives {text_of(width)} um, "
                f"{share(under)} under the {text_of(unit)} um unit of {reference} in {file}. "
                f"The sinks, their cascodes and the sink switches keep ota's widths and "
                f"{text_of(sink_current)} uA, and the folding sources scale by the branch-current "
                f"ratio {ratio_text}, so the pair and gm still scale by {factor_text}. "
                f"Cost: {text_of(extra)} uA a side and slice over a plain scaling "
                f"({text_of(extra * 2 * slices)} uA in the 2 MHz range), and sink noise power "
                f"about 1/{factor_text} of a plain scaling's")
        along = f"held at ota's width with the sinks, see {held[0]}"
        carried = (f"x {ratio_text} = ({factor_text} x {text_of(pair_current)} + "
                   f"{text_of(sink_current)}) / ({text_of(pair_current)} + {text_of(sink_current)}), "
                   f"the pair's current plus the held sinks'")
        for device in schematic.devices:
            kind = role.get(device.name) or ""
            if kind in ("sink", "cascode", "sink switch"):
                factors[device.name] = Decimal(1)
                widths[device.name] = device.width
                notes[device.name] = [rule if device.name == held[0] else along]
            elif kind in ("source", "source switch"):
                factors[device.name] = ratio
                marks[device.name] = ratio_text
                notes.setdefault(device.name, []).insert(0, carried)
        report.append(f"sink branch held at ota's widths, folding sources x {ratio_text} "
                      f"({text_of(extra * 2 * slices)} uA more in the 2 MHz range)")

        # Refit the folding sources at the branch-current ratio
        for device in schematic.devices:
            line = gates.get(device.name)
            if role.get(device.name) == "source" and line in units:
                width, under, note = fit_mirror(device, device.width * ratio, *units[line])
                if note is None:
                    raise SchematicError(f"{device.name} at x {ratio_text} is {share(under)} "
                                         f"under its unit")
                widths[device.name] = width
                notes[device.name] = [carried, note]

    # Hold the steered sources at ota's size and let the fixed sources carry the rest
    if factor > STEER_HOLD:
        steered = [d for d in schematic.devices if role.get(d.name) == "source" and gates[d.name] == "vst"]
        fixed = [d for d in schematic.devices if role.get(d.name) == "source" and gates[d.name] == "vsp"]
        if not steered or not fixed:
            raise SchematicError(f"x {factor_text} is over {text_of(STEER_HOLD)}, and ota has no "
                                 f"steered (vst) and fixed (vsp) folding sources to split")
        steered_current = stated_current(schematic, steered, "steered sources")
        fixed_current = stated_current(schematic, fixed, "fixed sources")
        source_factor = factors[fixed[0].name]
        fixed_factor = (source_factor * (fixed_current + steered_current) - steered_current) / fixed_current
        if fixed_factor <= 0:
            raise SchematicError(f"x {factor_text} leaves the fixed sources no current")
        fixed_text = text_of(fixed_factor.quantize(Decimal("0.0001"), rounding=ROUND_HALF_UP))
        source_text = text_of(source_factor.normalize())
        total = text_of(fixed_current + steered_current)
        hold = (f"held at ota's width and {text_of(steered_current)} uA, because steered sources "
                f"x {factor_text} would raise the CMFB loop gain of their node by {factor_text}. "
                f"The fixed sources carry the rest of the scaled source current")
        rest = (f"x {fixed_text} = ({source_text} x {total} - {text_of(steered_current)}) / "
                f"{text_of(fixed_current)}, the scaled source current less the held steered part")
        for device in steered:
            width, under, note = fit_mirror(device, device.width, *units[gates[device.name]])
            if note is None:
                raise SchematicError(f"{device.name} at ota's width is {share(under)} under its unit")
            factors[device.name] = Decimal(1)
            widths[device.name] = width
            notes[device.name] = [hold, note]
        for device in fixed:
            width, under, note = fit_mirror(device, device.width * fixed_factor, *units[gates[device.name]])
            if note is None:
                raise SchematicError(f"{device.name} at x {fixed_text} is {share(under)} under its unit")
            factors[device.name] = fixed_factor
            marks[device.name] = fixed_text
            widths[device.name] = width
            notes[device.name] = [rest, note]
        report.append(f"steered sources held at ota's widths, fixed sources x {fixed_text}")

    # Scale the other devices, the folding-source switches at the ratio
    for device in schematic.devices:
        if device.name not in widths and not device.is_resistor:
            width = device.width * factors[device.name]
            widths[device.name] = on_grid(width, GRID * (device.fingers if device.fingers > 1 else splits(2)))

    # Set the widths
    elements = list(schematic.elements)
    for device in schematic.devices:
        if device.name in widths:
            props = set_prop(device.props, "W", text_of(widths[device.name]))
            elements[device.index] = elements[device.index].replace(device.props, props, 1)

    # Count the stripes
    dropped, inserts, stripe_counts = set(), {}, {}
    labels = fresh_names(schematic, "l")
    for stripes in stripe_groups(schematic):
        wanted, gone, (after, added), note, length = restripe(schematic, stripes, factor, labels)
        dropped |= gone
        inserts[after] = added
        parallel = wanted * stripes[0].length / length if length else wanted
        stripe_counts[stripes[0].name] = (len(stripes), parallel, wanted)
        for stripe in stripes[:wanted] if length else []:
            props = set_prop(stripe.props, "L", text_of(length))
            elements[stripe.index] = elements[stripe.index].replace(stripe.props, props, 1)
        notes.setdefault(stripes[0].name, []).append(note)
        report.append(f"{stripes[0].name}: {note}")

    # Carry each device's factor into the comment beside it
    beside = {(d.x + COMMENT_OFFSET[0], d.y + COMMENT_OFFSET[1]): d for d in schematic.devices}
    for index in schematic.texts:
        match = TEXT.match(elements[index])
        body = match.group(1)
        device = beside.get((float(match.group(2)), float(match.group(3))))
        if device and device.name in stripe_counts:
            body = restate_stripes(body, *stripe_counts[device.name])
        else:
            mark = factors[device.name] if device else factor
            if mark == factor:
                body = carry_factor(body, factor_text)
            elif mark != 1:
                body = carry_factor(body, marks[device.name])
        elements[index] = elements[index].replace("T {" + match.group(1) + "}", "T {" + body + "}", 1)

    # Add the notes below the size comments
    added = []
    for device in schematic.devices:
        for step, text in enumerate(notes.get(device.name, [])):
            x, y = device.x + NOTE_OFFSET[0], device.y + NOTE_OFFSET[1] + step * NOTE_STEP
            added.append(f"T {{{text}}} {x:g} {y:g} 0 0 0.2 0.2 {{}}\n")

    # Put the origin first among the texts
    first = schematic.texts[0] if schematic.texts else len(elements)
    title = TEXT.match(schematic.elements[first]) if schematic.texts else None
    x, y = (float(title.group(2)), float(title.group(3)) - 60) if title else (0.0, 0.0)
    origin = (f"T {{generated from {source.name} by {SCRIPT}, every width x {factor_text} "
              f"unless a note below the device says otherwise}} {x:g} {y:g} 0 0 0.3 0.3 {{}}\n")

    out = []
    for index, element in enumerate(elements):
        if index == first:
            out.append(origin)
        if index not in dropped:
            out.append(element)
        out.extend(inserts.get(index, []))
    if first == len(elements):
        out.append(origin)
    return "".join(out + added), report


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
    """Every generated file's name, text and report."""
    folder = pathlib.Path(folder)
    files = {}
    for variant, factor_text, cell in VARIANTS:
        files[f"{variant}.sch"] = scale(folder / "ota.sch", folder, factor_text)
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
    for name, (text, report) in files.items():
        path = out / name
        for line in report:
            print(f"scale_ota: {name}: {line}")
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
