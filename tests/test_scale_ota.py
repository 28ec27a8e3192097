"""OTA width-scaling tests."""

import pathlib
import sys
from decimal import Decimal

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import scale_ota  # noqa: E402

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def label(x, y, net, rotation=0, flip=0, point=(0, 0)):
    px, py = scale_ota.place(point, x, y, rotation, flip)
    return f"C {{lab_pin.sym}} {px:g} {py:g} 0 0 {{name=l_{net}_{px:g}_{py:g} sig_type=std_logic lab={net}}}\n"


def mos(name, model, x, y, width, length, gate, drain, source, fingers=1, rotation=0, flip=0):
    """A kit MOS with a label on each pin, as the project's schematics draw them."""
    text = (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} {rotation} {flip} {{name={name}\nL={length}\nW={width}\n"
            f"nf={fingers} mult=1\nmodel={model}}}\n")
    for point, net in (((-20, 0), gate), ((20, -30), drain), ((20, 30), source)):
        text += label(x, y, net, rotation, flip, point)
    return text


def res(name, x, y, width, length, plus, minus):
    text = (f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={width}\nL={length}\n"
            f"model=res_high_po\nspiceprefix=X\nmult=1}}\n")
    for point, net in (((0, -30), plus), ((0, 30), minus), ((-20, 0), "vssa")):
        text += label(x, y, net, point=point)
    return text


def comment(x, y, text):
    return f"T {{{text}}} {x - 40} {y + 42} 0 0 0.22 0.22 {{}}\n"


def ota(stripes=5, sink_comment="3.7 uA, L 17.3", steered_comment="steered part, 4.2 uA, 96 um^2"):
    """A small slice of ota.sch: one of each role, and its degeneration stripes."""
    text = (HEADER + "T {folded-cascode OTA} -500 -500 0 0 0.5 0.5 {}\n"
            + mos("Mipa", "nfet_01v8_lvt", 0, 0, 6.16, 7.79, "inp", "fold_n", "src_pa")
            + comment(0, 0, "5 uA, gm/Id 8.5, 48 um^2")
            + mos("Mina", "nfet_01v8_lvt", 300, 0, 6.16, 7.79, "inn", "fold_p", "src_na") + comment(300, 0, "as Mipa")
            + mos("Mtpa", "nfet_01v8", 0, 300, 10.4, 4, "vtn", "src_pa", "vssa") + comment(0, 300, "5 uA, L 4")
            + mos("Mtpb", "nfet_01v8", 300, 300, 10.4, 4, "vtn", "tail_pbs", "vssa")
            + mos("Mkpa", "nfet_01v8", 0, 600, 6, 17.3, "vsn", "sink_p", "vssa") + comment(0, 600, sink_comment)
            + mos("Mkpb", "nfet_01v8", 300, 600, 6, 17.3, "vsn", "sink_pb", "vssa")
            + mos("Mcnp", "nfet_01v8", 600, 600, 8, 1, "vcn", "outp", "sink_p") + comment(600, 600, "7.4 uA")
            + mos("Mfpa", "pfet_01v8", 900, 0, 18.65, 3, "vsp", "fold_p", "vdda", rotation=1, flip=1)
            + comment(900, 0, "fixed part, 4.5 uA, 56 um^2")
            + mos("Mfpb", "pfet_01v8", 1200, 0, 18.65, 3, "vsp", "fold_pb", "vdda")
            + mos("Mspa", "pfet_01v8_lvt", 900, 900, 23, 4.18, "vst", "fold_p", "vdda")
            + comment(900, 900, steered_comment)
            + mos("Mspb", "pfet_01v8_lvt", 1200, 900, 23, 4.18, "vst", "fold_pb", "vdda")
            + mos("Mswfp", "pfet_01v8", 1500, 0, 10, 0.35, "rng_n", "fold_pb", "fold_p")
            + comment(1500, 0, "8.7 uA at 10 mV drop")
            + mos("Mswtp", "nfet_01v8", 1500, 300, 1, 0.15, "rng", "src_pb", "tail_pbs")
            + mos("Mswkp", "nfet_01v8", 1500, 600, 1, 0.15, "rng", "sink_p", "sink_pb")
            + comment(1500, 600, "3.7 uA at 4 mV drop"))
    for number in range(stripes):
        text += res(f"Rda{number + 1}", -900 + 60 * number, -230, 0.35, 47.5, "src_pa", "src_na")
    return text + comment(-900, -230, "9.6 kOhm in 5 parallel stripes, a quarter of gm fed back")


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "bias.sch").write_text(
        HEADER
        + mos("Mtn", "nfet_01v8", 0, 0, 8, 4, "vtn", "vtn", "vssa")
        + mos("Msn", "nfet_01v8", 300, 0, 24, 17.3, "vsn", "vsn", "vssa", fingers=4)
        + mos("Msp", "pfet_01v8", 600, 0, 10, 2, "vsp", "vsp", "vdda"))
    (tmp_path / "cmfb.sch").write_text(HEADER + mos("Md", "pfet_01v8_lvt", 0, 0, 41, 4.18, "vst", "vst", "vdda"))
    (tmp_path / "ota.sch").write_text(ota())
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
    text, _ = scale_ota.scale(folder / "ota.sch", folder, "1.414")
    found = sizes(text)
    assert found["Mipa"] == (Decimal("8.71"), Decimal("7.79"))
    assert found["Mtpa"] == (Decimal("14.705"), Decimal("4"))
    assert found["Mkpa"] == (Decimal("8.485"), Decimal("17.3"))
    assert found["Mcnp"] == (Decimal("11.31"), Decimal("1"))
    for name in ("Mipa", "Mcnp"):
        assert (found[name][0] / 2) % scale_ota.GRID == 0


def test_unit_count_and_grid_for_wide_mirrors(folder):
    print("scale_ota: every unit count up to the largest stays on the grid")
    text, _ = scale_ota.scale(folder / "ota.sch", folder, "1.848")
    width = sizes(text)["Mtpa"][0]
    assert "mirrors Mtn of bias.sch: at most 2 units, none under 8 um" in text
    for count in (1, 2):
        assert (width / count) % scale_ota.GRID == 0


def test_mirror_just_under_its_unit_widened(folder):
    print("scale_ota: tails 0.6 % under the 8 um unit of Mtn are widened to it")
    text, report = scale_ota.scale(folder / "ota.sch", folder, "0.765")
    found = sizes(text)
    assert found["Mtpa"] == (Decimal("8"), Decimal("4"))
    assert found["Mtpb"] == (Decimal("8"), Decimal("4"))
    assert "mirrors Mtn of bias.sch: widened from 7.955 um to its 8 um, +0.6 % in current" in text
    assert "Mtpa widened to its unit from 0.6 % under it" in report


def test_sink_branch_held_and_sources_at_the_branch_ratio(folder):
    print("scale_ota: sinks, cascodes and sink switches held, sources at (0.765 x 5 + 3.7) / 8.7")
    text, report = scale_ota.scale(folder / "ota.sch", folder, "0.765")
    found = sizes(text)
    for name, width in (("Mkpa", "6"), ("Mkpb", "6"), ("Mcnp", "8"), ("Mswkp", "1")):
        assert found[name][0] == Decimal(width), name
    assert found["Mipa"][0] == Decimal("4.71")
    assert found["Mswtp"][0] == Decimal("0.77")
    assert found["Mfpa"][0] == Decimal("16.13")
    assert found["Mfpb"][0] == Decimal("16.13")
    assert found["Mswfp"][0] == Decimal("8.65")
    assert "x 0.765 gives 4.59 um, 23.5 % under the 6 um unit of Msn in bias.sch" in text
    assert "Cost: 0.87 uA a side and slice over a plain scaling (1.74 uA in the 2 MHz range)" in text
    assert "x 0.8649 = (0.765 x 5 + 3.7) / (5 + 3.7)" in text
    assert text.count("held at ota's width with the sinks, see Mkpa") == 3
    assert any("sink branch held" in line for line in report)


def test_comments_carry_each_device_factor(folder):
    print("scale_ota: comments marked with the device's own factor, held ones left alone")
    text, _ = scale_ota.scale(folder / "ota.sch", folder, "0.765")
    assert "5 uA x 0.765, gm/Id 8.5, 48 um^2 x 0.765" in text
    assert "fixed part, 4.5 uA x 0.8649, 56 um^2 x 0.8649" in text
    assert "8.7 uA x 0.8649 at 10 mV drop" in text
    assert "{3.7 uA, L 17.3}" in text
    assert "{3.7 uA at 4 mV drop}" in text
    first = [line for line in text.splitlines() if line.startswith("T ")][0]
    assert first.startswith("T {generated from ota.sch by scripts/scale_ota.py, every width x 0.765")


def test_held_branch_without_currents_fails(folder):
    print("scale_ota: a held branch with no sink current written beside the sinks stops the script")
    (folder / "ota.sch").write_text(ota(sink_comment="the replica's W with L 17.3"))
    with pytest.raises(scale_ota.SchematicError, match="no current in uA written beside the sink devices"):
        scale_ota.scale(folder / "ota.sch", folder, "0.765")
    scale_ota.scale(folder / "ota.sch", folder, "1.414")


def test_steered_sources_held_above_the_limit(folder):
    print("scale_ota: over x 1.5 the steered sources keep ota's widths, fixed x (1.848 x 8.7 - 4.2) / 4.5")
    text, report = scale_ota.scale(folder / "ota.sch", folder, "1.848")
    found = sizes(text)
    assert found["Mspa"][0] == Decimal("23")
    assert found["Mspb"][0] == Decimal("23")
    assert found["Mfpa"][0] == Decimal("49.2")
    assert found["Mfpb"][0] == Decimal("49.2")
    assert found["Mswfp"][0] == Decimal("18.48")
    assert found["Mipa"][0] == Decimal("11.38")
    assert "x 2.6395 = (1.848 x 8.7 - 4.2) / 4.5" in text
    assert "fixed part, 4.5 uA x 2.6395, 56 um^2 x 2.6395" in text
    assert "{steered part, 4.2 uA, 96 um^2}" in text
    assert "mirrors Msp of bias.sch: at most 4 units, none under 10 um" in text
    assert "mirrors Md of cmfb.sch: at most 2 units, none under 10.25 um" in text
    assert "steered sources held at ota's widths, fixed sources x 2.6395" in report


def test_steered_sources_scaled_up_to_the_limit(folder):
    print("scale_ota: at x 1.414 the steered and fixed sources both scale")
    found = sizes(scale_ota.scale(folder / "ota.sch", folder, "1.414")[0])
    assert found["Mspa"][0] == Decimal("32.52")
    assert found["Mfpa"][0] == Decimal("26.37")


def test_held_steered_sources_without_currents_fail(folder):
    print("scale_ota: no current written beside the steered sources stops the script over x 1.5")
    (folder / "ota.sch").write_text(ota(steered_comment="steered part, lvt for vst headroom"))
    with pytest.raises(scale_ota.SchematicError, match="no current in uA written beside the steered sources"):
        scale_ota.scale(folder / "ota.sch", folder, "1.848")
    scale_ota.scale(folder / "ota.sch", folder, "1.414")


def test_other_mirror_far_under_its_unit_fails(folder):
    print("scale_ota: tails far under their unit stop the script, as only the sinks can be held")
    with pytest.raises(scale_ota.SchematicError, match="Mtpa Mtpb Mfpa Mfpb fall more than 2.0 % under their unit"):
        scale_ota.scale(folder / "ota.sch", folder, "0.5")


@pytest.mark.parametrize("factor, count, change, length, resistance", [
    ("0.765", 4, "+4.6 %", "49.675", "12.5"), ("1.414", 7, "-1.0 %", "47.5", "6.86"),
    ("1.848", 9, "-2.6 %", "47.5", "5.33")])
def test_stripes_by_count(folder, factor, count, change, length, resistance):
    print(f"scale_ota: 5 stripes x {factor} give {count}, {change} in conductance, L {length}")
    text, _ = scale_ota.scale(folder / "ota.sch", folder, factor)
    found = sizes(text)
    stripes = sorted(name for name in found if name.startswith("Rda"))
    assert stripes == sorted(f"Rda{number + 1}" for number in range(count))
    assert {found[name] for name in stripes} == {(Decimal("0.35"), Decimal(length))}
    assert f"give {Decimal(count) / 5} of ota's conductance, {change} against the factor" in text
    assert ("so every stripe is drawn L 49.675 instead of 47.5" in text) == (length != "47.5")
    assert f"{resistance} kOhm in {count} parallel stripes" in text

    # Check the nets of every stripe, and that dropped stripes leave no labels
    (folder / "out.sch").write_text(text)
    scaled = scale_ota.Schematic(folder / "out.sch")
    for name in stripes:
        stripe = scaled.device(name)
        assert stripe.x == -900 + 60 * (int(name[3:]) - 1)
        assert (scaled.pin_net(stripe, "P"), scaled.pin_net(stripe, "M"), scaled.pin_net(stripe, "B")) == \
            ("src_pa", "src_na", "vssa")
    for position in range(count, 5):
        assert scale_ota.place((0, -30), -900 + 60 * position, -230, 0, 0) not in scaled.nets


def test_mim_capacitor_scaled_at_equal_length(folder):
    print("scale_ota: a MIM capacitor takes the factor on W and keeps L")
    capacitor = ("C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=Cca\nW=10\nL=12\nMF=1\n"
                 "spiceprefix=X\nmodel=cap_mim_m3_1}\n")
    (folder / "ota.sch").write_text(ota() + capacitor + label(2000, -30, "outp") + label(2000, 30, "fold_p")
                                    + comment(2000, 0, "0.25 pF, phase lead"))
    for factor, width in (("1.414", "14.14"), ("0.765", "7.65")):
        text, _ = scale_ota.scale(folder / "ota.sch", folder, factor)
        assert sizes(text)["Cca"] == (Decimal(width), Decimal("12"))
        assert f"0.25 pF x {factor}, phase lead" in text


def test_gate_found_on_a_rotated_device(folder):
    print("scale_ota: gate of a rotated and flipped source found on vsp")
    schematic = scale_ota.Schematic(folder / "ota.sch")
    assert schematic.gate_net(schematic.device("Mfpa")) == "vsp"


def test_unlabelled_gate_fails(folder):
    print("scale_ota: a gate with nothing on it stops the script")
    text = (folder / "ota.sch").read_text()
    gate = label(0, 0, "inp", point=(-20, 0))
    (folder / "ota.sch").write_text(text.replace(gate, "", 1))
    with pytest.raises(scale_ota.SchematicError, match="pin G of Mipa"):
        scale_ota.scale(folder / "ota.sch", folder, "1.414")


def test_committed_variants_match_ota():
    print("scale_ota: the committed variants are what the script types out from ota.sch")
    for name, (text, _) in scale_ota.outputs(ROOT / "xschem").items():
        assert (ROOT / "xschem" / name).read_text() == text, f"{name} is out of date, run make netlists"
