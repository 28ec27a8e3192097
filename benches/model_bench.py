#!/usr/bin/env python3
"""Model bench of the snogmc section and of the snogmc4 cascade"""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import snogmc_model as model  # noqa: E402

SPICE = ROOT / "spice"
BIQUAD = SPICE / "snogmc_biquad.spice"

# Each product's core, its section subcircuit, and each stage's GmQ cell and node A and B pairs
PRODUCTS = {
    "snogmc": {"core": SPICE / "snogmc_core.spice", "section": SPICE / "snogmc_section.spice",
               "subckt": "snogmc_section", "stages": [("gmq", ("nap", "nan"), ("outp", "outn"))]},
    "snogmc4": {"core": SPICE / "snogmc4_core.spice", "section": SPICE / "snogmc4_section.spice",
                "subckt": "snogmc4_section",
                "stages": [("gmq1307", ("nap1", "nan1"), ("midp", "midn")),
                           ("gmq541", ("nap2", "nan2"), ("outp", "outn"))]},
}
IREF = ROOT / "benches" / "bench_iref.spice"

# Bench conditions, as the section benches set them
SOURCE_RESISTANCE = 1e3
LOAD = 0.2e-12
VCM_LOAD = 2e-12
VCM_SINK = 10e-9
REFERENCE = 10e3
HD3_TONE = 500e3
HD3_AMPLITUDE = 0.1

# Ranges by the level of rng, and the channels 5 MHz apart in each
RANGES = {"1m": 0, "2m": 1}
CHANNELS = {
    "adjacent_1m_db": ("1m", 5e6),
    "alternate_1m_db": ("1m", 10e6),
    "adjacent_2m_db": ("2m", 10e6),
    "alternate_2m_db": ("2m", 20e6),
}

# Frequencies of the block fits, from below the cutoffs to the alternate channel
FIT_BAND = (0.2e6, 20e6)

# Differential input span of the transfer sweep, and the half-circuit span of its fit
# The degenerated pair compresses hard past about 70 mV a side at -40 C, where a
# fifth-order fit over a wider span no longer gives the cubic of the hd3 tone's swing.
SWEEP = 0.4
DC_SPAN = 0.07

# Copies of a transconductor in its deck: each range, driven at the input or at the output
COPIES = [(name, drive) for name in RANGES for drive in ("in", "out")]


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def simulate(work, name, text):
    """Run one deck in ngspice and return its log."""
    deck = work / f"{name}.cir"
    deck.write_text(text)
    log = work / f"{name}.log"
    print(f"model: running {name}", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=work,
                            capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    text += result.stdout + result.stderr
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|aborted|singular|timestep too small", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name} failed (exit {result.returncode}): " + "; ".join(errors[:5]))
    print(f"model: {name} took {time.monotonic() - start:.1f} s", flush=True)
    return text


def printed(log, names):
    """Return the values that ngspice printed as 'name = value'."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if not found:
            raise BenchError(f"{name} was not printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[-1]}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not finite")
    return values


def table(path, columns):
    """Read a wrdata file with a single scale and named columns."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[1:] != columns:
        raise BenchError(f"{path.name} has columns {header[1:]}, not {columns}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} is short or garbled")
    return data


def core_passives(product):
    """Read the integrating capacitors, their series resistors and the wire loads.

    Returns the capacitors by group (a0, b0, a1, b1, ... for each stage's node A
    and node B) and the wire loads, which every stage's biquad places alike. A
    pair of capacitors may return to vssa through a common resistor, which only
    common-mode current crosses, so the half circuit sees them to ground.
    """
    core = product["core"]
    text = core.read_text() + BIQUAD.read_text()
    resistors = dict((node, (inner, spec)) for node, inner, spec in re.findall(
        r"^x\w+\s+(\w+)\s+(\w+)\s+vssa\s+(sky130_fd_pr__res_high_po\s.*)$", text, re.M))
    returns = {node for node, (inner, _) in resistors.items() if inner == "vssa"}
    plates, bottoms = {}, {}
    for node, bottom, spec in re.findall(r"^x\w+\s+(\w+)\s+(\w+)\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$",
                                         text, re.M):
        if bottom == "vssa" or bottom in returns:
            plates[node], bottoms[node] = spec, bottom
    wires = dict(re.findall(r"^cw_\w+\s+(nap|nan|outp|outn)\s+vssa\s+(\S+)\s*$", text, re.M))
    groups = {}
    for index, (_, node_a, node_b) in enumerate(product["stages"]):
        groups[f"a{index}"], groups[f"b{index}"] = node_a, node_b
    capacitors = {}
    for group, pair in groups.items():
        sides = []
        for node in pair:
            inner, resistor = resistors.get(node, (node, None))
            if inner not in plates:
                raise BenchError(f"{core.name} and {BIQUAD.name} have no capacitor on {node}")
            sides.append((resistor, plates[inner]))
        if sides[0] != sides[1]:
            raise BenchError(f"the capacitors of {pair[0]} and {pair[1]} differ")
        inners = [resistors.get(node, (node, None))[0] for node in pair]
        if bottoms[inners[0]] != bottoms[inners[1]]:
            raise BenchError(f"the capacitors of {pair[0]} and {pair[1]} return to vssa apart")
        capacitors[group] = sides[0]
    if sorted(wires) != ["nan", "nap", "outn", "outp"]:
        raise BenchError(f"{BIQUAD.name} has wire loads on {sorted(wires)}, not one on each node")
    if wires["nap"] != wires["nan"] or wires["outp"] != wires["outn"]:
        raise BenchError("wire loads differ between the sides")
    return capacitors, {node: spice_number(value) for node, value in wires.items()}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the value {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1}
    return float(match.group(1)) * scale[match.group(2)]


def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n.include {IREF}\n"


def transconductor_deck(cell, header, netlist):
    """Deck of one transconductor on its own bias cell, four copies."""
    lines = [f"model: {cell} alone in both ranges, outputs held at vcm", includes(header, netlist),
             "* Supplies, range lines and drive",
             f"vsig sig 0 dc 0 ac 1 pwl(0 0 10u 0 110u {-SWEEP} 310u {SWEEP})"]
    for name, level in RANGES.items():
        lines.append(f"vrng_{name} rng_{name} 0 {{{level}*vdd}}")
        lines.append(f"vrngn_{name} rngn_{name} 0 {{{1 - level}*vdd}}")

    for name, drive in COPIES:
        tag = f"{name}_{drive}"
        into_input = "+ v(sig)/2" if drive == "in" else ""
        into_output = "+ v(sig)/2" if drive == "out" else ""
        lines += [
            f"\n* {cell}, {name} range, driven at the {'input' if drive == 'in' else 'output'}",
            f"vddb_{tag} vddb_{tag} 0 {{vdd}}",
            f"vddg_{tag} vddg_{tag} 0 {{vdd}}",
            f"xiref_{tag} iref_{tag} bench_iref",
            f"xbias_{tag} iref_{tag} vcm_{tag} vtn_{tag} vsn_{tag} vcn_{tag} vcp_{tag} vsp_{tag} vddb_{tag} 0 bias",
            f"cvcm_{tag} vcm_{tag} 0 {VCM_LOAD}",
            f"xdut_{tag} inp_{tag} inn_{tag} outp_{tag} outn_{tag} outp_{tag} outn_{tag} vcm_{tag} "
            f"vtn_{tag} vsn_{tag} vcn_{tag} vcp_{tag} vsp_{tag} rng_{name} rngn_{name} vddg_{tag} 0 {cell}",
            f"bip_{tag} sip_{tag} 0 v = v(vcm_{tag}) {into_input}",
            f"bin_{tag} sin_{tag} 0 v = v(vcm_{tag}) {into_input.replace('+', '-')}",
            f"vip_{tag} sip_{tag} inp_{tag} 0",
            f"vin_{tag} sin_{tag} inn_{tag} 0",
            f"bop_{tag} sop_{tag} 0 v = v(vcm_{tag}) {into_output}",
            f"bon_{tag} son_{tag} 0 v = v(vcm_{tag}) {into_output.replace('+', '-')}",
            f"vop_{tag} sop_{tag} outp_{tag} 0",
            f"von_{tag} son_{tag} outn_{tag} 0",
        ]
        if drive == "in":
            lines += [f"hnp_{name} noutp_{name} 0 vop_{tag} 1k",
                      f"hnn_{name} noutn_{name} 0 von_{tag} 1k"]

    # Measure the operating point and the admittances
    columns = []
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for name, drive in COPIES:
        tag = f"{name}_{drive}"
        control.append(f"let idd_{tag}_ua = -i(vddg_{tag})*1e6")
        control.append(f"let ibias_{tag}_ua = -i(vddb_{tag})*1e6")
        control.append(f"let vcm_{tag}_v = v(vcm_{tag})")
        control.append(f"print idd_{tag}_ua ibias_{tag}_ua vcm_{tag}_v")
    control.append("ac dec 20 10k 100meg")
    for name in RANGES:
        control += [
            f"let y11_{name} = i(vip_{name}_in) - i(vin_{name}_in)",
            f"let y21_{name} = i(vop_{name}_in) - i(von_{name}_in)",
            f"let y12_{name} = i(vip_{name}_out) - i(vin_{name}_out)",
            f"let y22_{name} = i(vop_{name}_out) - i(von_{name}_out)",
        ]
        columns += [f"y{port}_{name}" for port in ("11", "12", "21", "22")]
    control.append(f"wrdata {cell}_ac.txt {' '.join(columns)}")

    # Sweep the transfer by a slow ramp, since under signoff's ngspice settings
    # every point of a dc sweep of this deck starts over with gmin stepping and
    # takes half a second. The ramp's capacitive currents are below 1 pA.
    control.append("tran 1u 310u 110u 1u")
    for name in RANGES:
        control.append(f"let iout_{name} = -(i(vop_{name}_in) - i(von_{name}_in))/2")
    control.append(f"wrdata {cell}_dc.txt v(sig) {' '.join('iout_' + name for name in RANGES)}")

    # Refer each range's output noise current to the input
    for index, name in enumerate(RANGES):
        control += [f"noise v(noutp_{name},noutn_{name}) vsig dec 20 10k 10meg",
                    f"setplot noise{2 * index + 1}",
                    f"wrdata {cell}_noise_{name}.txt inoise_spectrum"]
    control += [".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(control) + "\n"


def series_lines(node, parts):
    """Lines of one integrating capacitor from c{node} to ground, with its resistor if any."""
    resistor, capacitor = parts
    if resistor is None:
        return [f"xc{node} c{node} 0 {capacitor}"]
    return [f"xr{node} c{node} c{node}_plate 0 {resistor}", f"xc{node} c{node}_plate 0 {capacitor}"]


def passives_deck(capacitors, header, netlist):
    """Deck of the node capacitors and of the wake cell's load on the nodes."""
    lines = ["model: node capacitors and wake cell loads", includes(header, netlist),
             "* Node capacitors and their series resistors as the core places them"]
    for group, parts in capacitors.items():
        lines += [f"vc{group} c{group} 0 dc 0 ac 1", *series_lines(group, parts)]
    lines += [
             "\n* Wake cell awake, nodes held at vcm and driven differentially",
             "vdda vdda 0 {vdd}", "vsig sig 0 dc 0 ac 1"]
    for name, level in RANGES.items():
        lines += [
            f"vrng_{name} rng_{name} 0 {{{level}*vdd}}",
            f"xiref_{name} irefin_{name} bench_iref",
            f"xwake_{name} 0 0 rng_{name} rngn_{name} irefin_{name} iref_{name} vcm_{name} vtn_{name} "
            f"vsn_{name} vcn_{name} vcp_{name} vsp_{name} nap_{name} nan_{name} nbp_{name} nbn_{name} "
            f"vdda 0 wake",
            f"xbias_{name} iref_{name} vcm_{name} vtn_{name} vsn_{name} vcn_{name} vcp_{name} vsp_{name} "
            f"vdda 0 bias",
            f"cvcm_{name} vcm_{name} 0 {VCM_LOAD}",
        ]
        for node, sign in (("nap", "+"), ("nan", "-"), ("nbp", "+"), ("nbn", "-")):
            lines += [f"b{node}_{name} s{node}_{name} 0 v = v(vcm_{name}) {sign} v(sig)/2",
                      f"v{node}_{name} s{node}_{name} {node}_{name} 0"]

    columns = [f"ic{group}" for group in capacitors] + [f"y{node}_{name}" for name in RANGES for node in ("a", "b")]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "ac dec 20 10k 100meg"] + [f"let ic{group} = -i(vc{group})" for group in capacitors]
    for name in RANGES:
        control += [f"let ya_{name} = i(vnap_{name}) - i(vnan_{name})",
                    f"let yb_{name} = i(vnbp_{name}) - i(vnbn_{name})"]
    control += [f"wrdata passives_ac.txt {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(control) + "\n"


def section_deck(product, header, netlist):
    """Deck of the transistor section or cascade in both ranges, as the ac bench runs it."""
    lines = [f"model: transistor {product['subckt']} in both ranges", includes(header, netlist),
             f".include {product['section']}", "vdda vdda 0 {vdd}", "vpd pd 0 0", "vpre pre 0 0"]
    for name, level in RANGES.items():
        lines += [
            f"\n* Section, {name} range",
            f"xiref_{name} iref_{name} bench_iref",
            f"vrng_{name} rng_{name} 0 {{{level}*vdd}}",
            f"ecm_{name} cm_{name} 0 vcm_{name} 0 1",
            f"vsp_{name} sp_{name} cm_{name} dc 0 ac 0.5",
            f"vsn_{name} sn_{name} cm_{name} dc 0 ac -0.5",
            f"rsp_{name} sp_{name} inp_{name} {SOURCE_RESISTANCE:g}",
            f"rsn_{name} sn_{name} inn_{name} {SOURCE_RESISTANCE:g}",
            f"xsec_{name} inp_{name} inn_{name} outp_{name} outn_{name} vcm_{name} iref_{name} pd pre "
            f"rng_{name} vdda 0 {product['subckt']}",
            f"clp_{name} outp_{name} 0 {LOAD}",
            f"cln_{name} outn_{name} 0 {LOAD}",
            f"cvcm_{name} vcm_{name} 0 {VCM_LOAD}",
            f"ivcm_{name} vcm_{name} 0 {VCM_SINK}",
        ]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "ac dec 40 10k 100meg"]
    for name in RANGES:
        control += [
            f"let h_{name} = v(outp_{name}) - v(outn_{name})",
            f"let hdb_{name} = vdb(outp_{name}, outn_{name})",
            f"meas ac ref_{name} find hdb_{name} at={REFERENCE:g}",
            f"let level_{name} = ref_{name} - 3",
            f"meas ac fc_{name} when hdb_{name}=$&level_{name} fall=1",
            f"let transistor_fc_{name}_mhz = fc_{name}/1e6",
            f"print transistor_fc_{name}_mhz",
        ]
    for figure, (name, frequency) in CHANNELS.items():
        control += [f"meas ac at_{figure} find hdb_{name} at={frequency:g}",
                    f"let transistor_{figure} = ref_{name} - at_{figure}",
                    f"print transistor_{figure}"]
    control += [f"wrdata section_ac.txt {' '.join('h_' + name for name in RANGES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(control) + "\n"


def complex_columns(data, count):
    return [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def transconductor_parameters(work, cell):
    """Fit the model's parameters of one transconductor in each range."""
    columns = [f"y{port}_{name}" for name in RANGES for port in ("11", "12", "21", "22")]
    data = table(work / f"{cell}_ac.txt", [c for column in columns for c in (column, column)])
    admittances = complex_columns(data, len(columns))
    frequency = data[:, 0]
    dc = table(work / f"{cell}_dc.txt", ["v(sig)"] + [f"iout_{name}" for name in RANGES])

    parameters = {}
    for index, name in enumerate(RANGES):
        y11, y12, y21, y22 = admittances[4 * index:4 * index + 4]
        fit = model.fit_admittance(frequency, y11, y12, y21, y22, FIT_BAND)
        a1, a3 = model.fit_cubic(dc[:, 1] / 2, dc[:, 2 + index], DC_SPAN)
        if abs(a1 - fit["gm"]) > 0.05 * fit["gm"]:
            raise BenchError(f"{cell} {name}: DC slope {a1:.3e} against small-signal gm {fit['gm']:.3e}")
        noise = table(work / f"{cell}_noise_{name}.txt", ["inoise_spectrum"])
        white, corner = model.fit_noise(noise[:, 0], noise[:, 1])
        parameters[name] = model.Transconductor(a3=a3, noise_white=white, noise_corner=corner, **fit)
    return parameters


def passive_parameters(work, groups, wires):
    """Return each stage's node loads a side in each range, without the load after node B."""
    columns = [f"ic{group}" for group in groups] + [f"y{node}_{name}" for name in RANGES for node in ("a", "b")]
    data = table(work / "passives_ac.txt", [c for column in columns for c in (column, column)])
    frequency = data[:, 0]
    values = dict(zip(columns, complex_columns(data, len(columns))))
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    omega = 2 * np.pi * frequency[inside]

    def capacitance(admittance):
        return float(np.mean(admittance[inside].imag / omega))

    def conductance(admittance):
        return float(np.mean(admittance[inside].real))

    # Split each integrating capacitor's impedance R + 1 / (s C) into its parts
    def series_parts(admittance):
        impedance = 1 / admittance[inside]
        return float(np.mean(-1 / (omega * impedance.imag))), float(np.mean(impedance.real))

    stages = []
    for index in range(len(groups) // 2):
        capacitor_a, series_a = series_parts(values[f"ica{index}"])
        capacitor_b, series_b = series_parts(values[f"icb{index}"])
        loads = {}
        for name in RANGES:
            wake_a, wake_b = values[f"ya_{name}"], values[f"yb_{name}"]
            loads[name] = {
                "capacitor_a": capacitor_a, "capacitor_b": capacitor_b,
                "series_a": series_a, "series_b": series_b,
                "wake_c_a": capacitance(wake_a), "wake_c_b": capacitance(wake_b),
                "wake_g_a": conductance(wake_a), "wake_g_b": conductance(wake_b),
            }
            loads[name]["c_a"] = capacitor_a + wires["nap"] + loads[name]["wake_c_a"]
            loads[name]["c_b"] = capacitor_b + wires["outp"] + loads[name]["wake_c_b"]
        stages.append(loads)
    return stages


def gm_is_extracted(netlist):
    """Tell whether the netlist's gm is a layout extraction."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^(.*)\n\.subckt gm ", text, re.M)
    if not re.search(r"^\.subckt gm ", text, re.M):
        raise BenchError("gm is not in the netlist")
    return bool(match and "extracted" in match.group(1).lower())


def write_response(path, frequency, model_response, transistor_response, corner):
    lines = [f"# snogmc magnitude response at {corner}, generated by benches/model_bench.py",
             "# frequency_hz " + " ".join(f"model_{name}_db transistor_{name}_db" for name in RANGES)]
    for row, f in enumerate(frequency):
        values = []
        for name in RANGES:
            values += [20 * math.log10(abs(model_response[name][row])),
                       20 * math.log10(abs(transistor_response[name][row]))]
        lines.append(f"{f:.6e} " + " ".join(f"{value:.4f}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def write_parameters(path, corner, transconductors, stages):
    lines = [f"# snogmc model parameters at {corner}, half circuit, SI units, "
             f"generated by benches/model_bench.py"]
    for cell, ranges in transconductors.items():
        for name, parameters in ranges.items():
            text = " ".join(f"{key}={value:.5e}" for key, value in vars(parameters).items())
            lines.append(f"{cell} {name} {text}")
    for index, loads in enumerate(stages):
        label = "loads" if len(stages) == 1 else f"loads{index + 1}"
        for name, values in loads.items():
            lines.append(f"{label} {name} " + " ".join(f"{key}={value:.5e}" for key, value in values.items()))
    path.write_text("\n".join(lines) + "\n")


def build(product, transconductors, stages, temperature):
    """Return each range's filter: a Section, or a Cascade of the product's stages."""
    filters = {}
    for name in RANGES:
        gm = transconductors["gm"][name]
        sections = []
        for index, ((cell, _, _), loads) in enumerate(zip(product["stages"], stages)):
            loads = loads[name]
            last = index == len(stages) - 1
            passives = model.Passives(
                c_a=loads["c_a"], c_b=loads["c_b"] + (LOAD if last else gm.c_in),
                g_a=loads["wake_g_a"], g_b=loads["wake_g_b"],
                source_resistance=SOURCE_RESISTANCE if index == 0 else 0.0, temperature=temperature,
                capacitor_a=loads["capacitor_a"], capacitor_b=loads["capacitor_b"],
                series_a=loads["series_a"], series_b=loads["series_b"])
            sections.append(model.Section({"gm1": gm, "gm3": gm, "gm4": gm,
                                           "gmq": transconductors[cell][name]}, passives))
        filters[name] = sections[0] if len(sections) == 1 else model.Cascade(sections)
    return filters


def run(product):
    work = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    temperature = float(environment("SIGNOFF_TEMP")) + 273.15

    # Check which gm the section gets
    extracted = gm_is_extracted(netlist)
    print(f"model: gm is the {'extracted layout' if extracted else 'schematic'}", flush=True)

    # Simulate the blocks and the section
    cells = ["gm"] + [cell for cell, _, _ in product["stages"]]
    capacitors, wires = core_passives(product)
    logs = {cell: simulate(work, cell, transconductor_deck(cell, header, netlist)) for cell in cells}
    simulate(work, "passives", passives_deck(capacitors, header, netlist))
    section_log = simulate(work, "section", section_deck(product, header, netlist))

    # Fit the model
    transconductors = {cell: transconductor_parameters(work, cell) for cell in cells}
    stages = passive_parameters(work, list(capacitors), wires)
    write_parameters(work / "model_parameters.txt", corner, transconductors, stages)
    filters = build(product, transconductors, stages, temperature)

    # Compute the model's figures
    figures = {}
    for cell in cells:
        operating = printed(logs[cell], [f"idd_{name}_in_ua" for name in RANGES])
        for name in RANGES:
            figures[f"{cell}_{name}_us"] = transconductors[cell][name].gm * 1e6
            figures[f"{cell}_idd_{name}_ua"] = operating[f"idd_{name}_in_ua"]
    bias = printed(logs["gm"], ["ibias_1m_in_ua", "vcm_1m_in_v"])
    figures["bias_idd_ua"] = bias["ibias_1m_in_ua"]
    figures["bias_vcm_v"] = bias["vcm_1m_in_v"]
    fc_model = {}
    for name, response in filters.items():
        fc_model[name] = response.cutoff(reference=REFERENCE)
        figures[f"fc_{name}_mhz"] = fc_model[name] / 1e6
        figures[f"peak_{name}_db"] = response.peaking_db(reference=REFERENCE)
        figures[f"gain_{name}_db"] = response.gain_db()
        sections = [response] if isinstance(response, model.Section) else response.sections
        for index, section in enumerate(sections):
            w0, q = section.poles()
            suffix = "" if len(sections) == 1 else str(index + 1)
            figures[f"f0{suffix}_{name}_mhz"] = w0 / (2 * math.pi * 1e6)
            figures[f"q{suffix}_{name}"] = q
    figures["noise_uvrms"] = filters["1m"].noise_rms(REFERENCE, fc_model["1m"]) * 1e6
    figures["hd3_dbc"] = filters["2m"].hd3_dbc(HD3_TONE, HD3_AMPLITUDE)
    for figure, (name, frequency) in CHANNELS.items():
        figures[figure] = filters[name].attenuation_db(frequency, reference=REFERENCE)

    # Compare with the transistors
    transistor = printed(section_log, [f"transistor_fc_{name}_mhz" for name in RANGES]
                         + [f"transistor_{figure}" for figure in CHANNELS])
    fc_transistor = {name: transistor[f"transistor_fc_{name}_mhz"] * 1e6 for name in RANGES}
    figures.update(transistor)
    figures["fc_err_pct"] = model.fc_error_pct(fc_model, fc_transistor)

    # Write the responses for the datasheet
    data = table(work / "section_ac.txt", [f"h_{name}" for name in RANGES for _ in (0, 1)])
    transistor_response = dict(zip(RANGES, complex_columns(data, len(RANGES))))
    model_response = {name: response.response(data[:, 0]) for name, response in filters.items()}
    write_response(work / "model_response.txt", data[:, 0], model_response, transistor_response, corner)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "snogmc"
    if len(sys.argv) > 2 or name not in PRODUCTS:
        print(f"model: FAILED: usage: model_bench.py [{' | '.join(PRODUCTS)}]", file=sys.stderr)
        return 1
    try:
        run(PRODUCTS[name])
    except (BenchError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
