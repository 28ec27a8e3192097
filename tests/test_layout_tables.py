"""Layout size tables against the schematics."""

import pathlib
import re
import sys
from decimal import Decimal

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import scale_ota  # noqa: E402

# Drawn transconductors and the OTA each one wraps
CELLS = [("gm", "ota.sch"), ("gmq", "ota_q.sch"), ("gmq1307", "ota_q1307.sch"), ("gmq541", "ota_q541.sch")]

# A table's unit is typed on the 5 nm grid, so its total may differ by half a step a unit.
STEP = Decimal("0.005")


def words(text):
    """Top-level words of a Tcl list, braces kept out."""
    found, depth, current = [], 0, []
    for char in text:
        if char == "{":
            if depth:
                current.append(char)
            depth += 1
        elif char == "}":
            depth -= 1
            if depth:
                current.append(char)
            else:
                found.append("".join(current))
                current = []
        elif char.isspace() and not depth:
            if current:
                found.append("".join(current))
                current = []
        else:
            current.append(char)
    if current:
        found.append("".join(current))
    return found


def braced(text, start):
    """Body of the braces opening at start."""
    depth = 0
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start + 1:index]
    raise ValueError("unbalanced braces")


def settings(path):
    """Every `set NAME {...}` or `set NAME value` of a script, and its device entries."""
    text = "\n".join(line for line in path.read_text().splitlines() if not line.lstrip().startswith("#"))
    values, devices = {}, {}
    for match in re.finditer(r"^\s*set (\w+)(?:\((\w+)\))? +(\{|\S+)", text, re.M):
        value = braced(text, match.start(3)) if match.group(3) == "{" else match.group(3)
        if match.group(2):
            devices[match.group(2)] = words(value)
        else:
            values[match.group(1)] = value
    for match in re.finditer(r"^\s*array set device +\{", text, re.M):
        entries = words(braced(text, match.end() - 1))
        devices.update({name: words(entry) for name, entry in zip(entries[::2], entries[1::2])})
    return values, devices


def table(cell):
    """Sizes, devices, unit counts, stripes and capacitors of a cell's layout script."""
    values, devices = settings(ROOT / "layout/gm_table.tcl")
    own, overrides = settings(ROOT / f"layout/{cell}.tcl")
    values.update(own)
    devices.update(overrides)
    counts = {}
    for row in words(values["rows"]):
        for group in words(row):
            for name in words(words(group)[1]):
                counts[name] = counts.get(name, 0) + 1
    return values, devices, counts


def schematic_devices(variant):
    folder = ROOT / "xschem"
    found = {}
    for path in (folder / variant, folder / "cmfb.sch"):
        schematic = scale_ota.Schematic(path)
        for device in schematic.devices:
            gate = schematic.gate_net(device) if device.is_mos else None
            found[device.name] = (device, gate)
    return found


@pytest.mark.parametrize("cell, variant", CELLS)
def test_sizes_match_the_schematic(cell, variant):
    print(f"layout tables: {cell} sizes against {variant} and cmfb.sch")
    values, devices, counts = table(cell)
    drawn = schematic_devices(variant)
    mos = {name for name, (device, _) in drawn.items() if device.is_mos}
    assert mos == set(devices), f"{cell}: devices differ from the schematic's"
    for name in sorted(mos):
        device = drawn[name][0]
        kind, total, length = words(values[devices[name][0]])
        assert kind == pathlib.PurePath(device.symbol).stem, name
        assert Decimal(length) == device.length, name
        assert abs(Decimal(total) - device.width) <= counts[name] * STEP / 2, \
            f"{cell}: {name} drawn W {total} against {device.width}"


@pytest.mark.parametrize("cell, variant", CELLS)
def test_units_on_the_grid_and_no_mirror_unit_narrower_than_its_reference(cell, variant):
    print(f"layout tables: {cell} units on the 5 nm grid, mirror units at least their reference's")
    values, devices, counts = table(cell)
    drawn = schematic_devices(variant)
    references = scale_ota.reference_units(ROOT / "xschem")
    for name, entry in devices.items():
        unit = Decimal(words(values[entry[0]])[1]) / counts[name]
        gate = drawn[name][1]
        if cell in ("gmq1307", "gmq541"):
            assert (unit.quantize(STEP) - unit).copy_abs() < Decimal("1e-9"), f"{cell}: {name} unit {unit}"
        if gate in references and name != "Md":
            reference, source, file = references[gate]
            assert unit >= reference, f"{cell}: {name} unit {unit} um under the {reference} um of {source}"


@pytest.mark.parametrize("cell, variant", CELLS)
def test_stripes_and_cross_capacitors_match_the_schematic(cell, variant):
    print(f"layout tables: {cell} stripes and cross capacitors against {variant}")
    values, _, _ = table(cell)
    drawn = schematic_devices(variant)
    stripes = [device for name, (device, _) in drawn.items() if re.fullmatch(r"Rda\d+", name)]
    assert int(values["stripes"]) == len(stripes)
    assert [Decimal(v) for v in words(values["resistor"])] == [stripes[0].width, stripes[0].length]
    for name, size in (("Cxpa", "cross_a"), ("Cxna", "cross_a"), ("Cxpb", "cross_b"), ("Cxnb", "cross_b")):
        device = drawn[name][0]
        assert [Decimal(v) for v in words(values[size])] == [device.width, device.length], name
