"""Gate netlist to SPICE tests."""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gate_to_spice.py"
CASES = ROOT / "tests" / "cases"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def run(netlist, output, *extra):
    # Fail rather than skip without the kit, since the pin order comes from it
    assert CELLS.is_file(), f"kit cell netlist missing: {CELLS}"
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), str(CELLS), "-o", str(output), *extra],
        capture_output=True, text=True)


def body(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def fails(tmp_path, text, message):
    netlist = tmp_path / "case.v"
    netlist.write_text(text)
    output = tmp_path / "case.spice"
    result = run(netlist, output)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
    assert not list(tmp_path.glob("*.tmp"))


def test_known_answer(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run(CASES / "gate_swapped.v", output)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert body(output.read_text()) == body((CASES / "gate_swapped.spice").read_text())


def test_supply_names(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run(CASES / "gate_swapped.v", output, "--power", "vdda", "--ground", "vssa")
    assert result.returncode == 0
    lines = body(output.read_text())
    assert lines[0] == ".subckt tiny clk a b y q vdda vssa"
    assert lines[1] == "Xg1 a b vssa vssa vdda vdda y sky130_fd_sc_hd__nand2_1"


def test_garbled_netlist_fails(tmp_path):
    fails(tmp_path, (CASES / "gate_garbled.v").read_text(), "unexpected end of file")


GOOD = (CASES / "gate_swapped.v").read_text()


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__inv_1 g3", "sky130_fd_sc_hd__inv_9 g3", "is not in"),
    (".A(q)", ".Z(q)", "has no pin Z"),
    (".A2(\\held[0] ),", "", "input A2 of g2"),
    (".RESET_B(tie),", ".RESET_B(1'b1),", "constant"),
    ("assign y = n1;", "assign y = n1;\n  assign q = a;", "joined by an assign"),
    (".D(state[0]),", ".D(state[2]),", "outside the declared range"),
    (".D(state[0]),", ".D(other),", "not declared"),
    ("  sky130_fd_sc_hd__conb_1 t1 (\n    .HI(tie)\n  );\n", "", "has no driver"),
    (".A(q)", ".A(q), .A(a)", "connected twice"),
])
def test_bad_netlist_fails(tmp_path, old, new, message):
    assert old in GOOD
    fails(tmp_path, GOOD.replace(old, new), message)


def test_missing_cell_library_fails(tmp_path):
    output = tmp_path / "tiny.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / "gate_swapped.v"),
         str(tmp_path / "none.spice"), "-o", str(output)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read cell netlist" in result.stderr
    assert not output.exists()
