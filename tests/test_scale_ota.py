"""OTA width-scaling tests."""

import pathlib
import sys
from decimal import Decimal

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import scale_ota  # noqa: E402

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def mos(name, model, x, y, width, length, gate, fingers=1, rotation=0, flip=0):
    """A kit MOS with a label on its gate, as the project's schematics draw them."""
    gate_x, gate_y = scale_ota.place((-20, 0), x, y, rotation, flip)
    return (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} {rotation} {flip} {{name={name}\nL={length}\nW={width}\n"
            f"nf={fingers} mult=1\nmodel={model}}}\n"
            f"C {{lab_pin.sym}} {gate_x:g} {gate_y:g} 0 0 {{name=l_{name} sig_type=std_logic lab={gate}}}\n")


def comment(x, y, text):
    return f"T {{{text}}} {x - 40} {y + 42} 0 0 0.22 0.22 {{}}\n"


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "bias.sch").write_text(
        HEADER
        + mos("Mtn", "nfet_01v8", 0, 0, 8, 4, "vtn")
        + mos("Msn", "nfet_01v8", 300, 0, 24, 16, "vsn", fingers=4)
        + mos("Msp", "pfet_01v8", 600, 0, 10, 2, "vsp"))
    (tmp_path / "cmfb.sch").write_text(HEADER + mos("Md", "pfet_01v8_lvt", 0, 0, 41, 4.18, "vst"))
    (tmp_path / "ota.sch").write_text(
        HEADER
        + "T {folded-cascode OTA} -500 -500 0 0 0.5 0.5 {}\n"
        + mos("Mta", "nfet_01v8", 0, 0, 16, 4, "vtn") + comment(0, 0, "8 uA, 64 um^2, L 4")
        + mos("Mkpa", "nfet_01v8", 300, 0, 6, 16, "vsn") + comment(300, 0, "4 uA, 96 um^2")
        + mos("Mipa", "nfet_01v8_lvt", 600, 0, 6.94, 10.4, "inp") + comment(600, 0, "gm/Id 8.8")
        + mos("Mfpa", "pfet_01v8", 900, 0, 15, 3, "vsp", rotation=1, flip=1))
    return tmp_path


def sizes(text):
    found = {}
    for element in scale_ota.split_elements(text):
        match = scale_ota.INSTANCE.match(element)
        if match and match.group(1).startswith("sky130_fd_pr/"):
            props = match.group(6)
            found[scale_ota.prop(props, "name")] = (Decimal(scale_ota.prop(props, "W")),
                                                     Decimal(scale_ota.prop(props, "L")))
    return found


def test_widths_on_the_grid_at_the_same_length(folder):
    print("scale_ota: widths times 1.414, two units a device on the 0.005 um grid")
    text, narrow = scale_ota.scale(folder / "ota.sch", folder, "1.414")
    found = sizes(text)
    assert narrow == []
    assert found["Mipa"] == (Decimal("9.81"), Decimal("10.4"))
    assert found["Mta"] == (Decimal("22.62"), Decimal("4"))
    assert found["Mkpa"] == (Decimal("8.485"), Decimal("16"))
    for name in ("Mipa", "Mta"):
        assert (found[name][0] / 2) % scale_ota.GRID == 0


def test_mirror_under_its_reference_unit_flagged(folder):
    print("scale_ota: a sink under the 6 um unit of Msn is scaled, flagged and named")
    text, narrow = scale_ota.scale(folder / "ota.sch", folder, "0.765")
    found = sizes(text)
    assert narrow == ["Mkpa"]
    assert found["Mkpa"] == (Decimal("4.59"), Decimal("16"))
    assert found["Mta"] == (Decimal("12.24"), Decimal("4"))
    assert "4.59 um is narrower than its 6 um unit" in text
    assert "mirrors Mtn of bias.sch: one unit, none under 8 um" in text


def test_unit_count_and_grid_for_wide_mirrors(folder):
    print("scale_ota: every unit count up to the largest stays on the grid")
    text, _ = scale_ota.scale(folder / "ota.sch", folder, "1.848")
    found = sizes(text)
    width = found["Mta"][0]
    assert "mirrors Mtn of bias.sch: at most 3 units, none under 8 um" in text
    for count in (1, 2, 3):
        assert (width / count) % scale_ota.GRID == 0


def test_comments_carry_the_factor(folder):
    print("scale_ota: currents and areas marked with the factor, origin named first")
    text, _ = scale_ota.scale(folder / "ota.sch", folder, "0.765")
    assert "8 uA x 0.765, 64 um^2 x 0.765, L 4" in text
    assert "4 uA x 0.765, 96 um^2 x 0.765" in text
    assert "gm/Id 8.8}" in text
    first = [line for line in text.splitlines() if line.startswith("T ")][0]
    assert first.startswith("T {generated from ota.sch by scripts/scale_ota.py, every width x 0.765}")


def test_gate_found_on_a_rotated_device(folder):
    print("scale_ota: gate of a rotated and flipped source found on vsp")
    schematic = scale_ota.Schematic(folder / "ota.sch")
    assert schematic.gate_net(schematic.device("Mfpa")) == "vsp"


def test_unlabelled_gate_fails(folder):
    print("scale_ota: a gate with nothing on it stops the script")
    text = (folder / "ota.sch").read_text()
    broken = [line for line in text.splitlines(keepends=True) if "name=l_Mipa" not in line]
    (folder / "ota.sch").write_text("".join(broken))
    with pytest.raises(scale_ota.SchematicError, match="gate of Mipa"):
        scale_ota.scale(folder / "ota.sch", folder, "1.414")


def test_committed_variants_match_ota():
    print("scale_ota: the committed variants are what the script types out from ota.sch")
    for name, (text, _) in scale_ota.outputs(ROOT / "xschem").items():
        assert (ROOT / "xschem" / name).read_text() == text, f"{name} is out of date, run make netlists"
