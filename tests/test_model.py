"""Section model tests."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
import snogmc_model as model  # noqa: E402

GM = 2 * math.pi * 1e6 * 5e-12
CAPACITANCE = 5e-12


def ideal(gm, a3=0.0, noise_white=0.0):
    return model.Transconductor(gm=gm, tau=0, g_out=0, c_in=0, c_out=0, c_fb=0, a3=a3,
                                noise_white=noise_white, noise_corner=0)


def section(gm=GM, gmq=math.sqrt(2) * GM, c_a=CAPACITANCE, c_b=CAPACITANCE, **changes):
    transconductors = {"gm1": ideal(gm), "gm3": ideal(gm), "gm4": ideal(gm), "gmq": ideal(gmq)}
    transconductors.update(changes)
    passives = model.Passives(c_a=c_a, c_b=c_b, g_a=0, g_b=0, source_resistance=0, temperature=300)
    return model.Section(transconductors, passives)


# Known answers of the ideal biquad

def test_w0_and_q_of_ideal_transconductors():
    print("model: ideal biquad, w0 = gm / C and Q = gm / gmq")
    for gmq_ratio in (math.sqrt(2), 0.8, 1.2, 3.0):
        w0, q = section(gmq=gmq_ratio * GM).poles()
        assert w0 == pytest.approx(GM / CAPACITANCE, rel=1e-6)
        assert q == pytest.approx(1 / gmq_ratio, rel=1e-6)


def test_butterworth_cutoff_is_w0():
    print("model: Butterworth cutoff at 1 MHz, doubled with gm")
    assert section().cutoff() == pytest.approx(1e6, rel=1e-4)
    assert section(gm=2 * GM, gmq=2 * math.sqrt(2) * GM).cutoff() == pytest.approx(2e6, rel=1e-4)


def test_passband_sign_and_phase():
    print("model: unity passband gain in phase, -90 degrees at w0")
    biquad = section()
    assert biquad.response(1e2)[0] == pytest.approx(1, abs=1e-3)
    assert biquad.gain_db() == pytest.approx(0, abs=1e-9)
    assert math.degrees(np.angle(biquad.response(1e6)[0])) == pytest.approx(-90, abs=1e-3)


def test_series_resistor_cancels_excess_delay():
    print("model: a series resistor of tau C / C_plate^2 on both nodes restores Q 0.707")
    tau = 20e-9
    delayed = {name: model.Transconductor(gm=gm, tau=tau, g_out=0, c_in=0, c_out=0, c_fb=0, a3=0,
                                          noise_white=0, noise_corner=0)
               for name, gm in (("gm1", GM), ("gm3", GM), ("gm4", GM), ("gmq", math.sqrt(2) * GM))}
    plain = model.Passives(c_a=CAPACITANCE, c_b=CAPACITANCE, g_a=0, g_b=0, source_resistance=0, temperature=300)
    assert model.Section(delayed, plain).poles()[1] > 0.77
    resistor = tau / CAPACITANCE
    passives = model.Passives(c_a=CAPACITANCE, c_b=CAPACITANCE, g_a=0, g_b=0, source_resistance=0,
                              temperature=300, capacitor_a=CAPACITANCE, capacitor_b=CAPACITANCE,
                              series_a=resistor, series_b=resistor)
    assert model.Section(delayed, passives).poles()[1] == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_series_capacitor_outside_node_fails():
    print("model: a series capacitor larger than its node is refused")
    with pytest.raises(ValueError):
        model.Passives(c_a=CAPACITANCE, c_b=CAPACITANCE, g_a=0, g_b=0, source_resistance=0, temperature=300,
                       capacitor_a=2 * CAPACITANCE)


def test_attenuation_of_second_order():
    print("model: 40 dB a decade above the cutoff")
    assert section().attenuation_db(100e6) == pytest.approx(80, abs=0.01)


def test_finite_gain_lowers_dc_gain():
    print("model: output conductance gives the finite gain of the nodal equations")
    leaky = model.Transconductor(gm=GM, tau=0, g_out=GM / 100, c_in=0, c_out=0, c_fb=0, a3=0,
                                 noise_white=0, noise_corner=0)
    biquad = section(gm3=leaky)
    expected = GM * GM / ((math.sqrt(2) * GM) * (GM / 100) + GM * GM)
    assert 10 ** (biquad.gain_db() / 20) == pytest.approx(expected, rel=1e-9)


def test_excess_delay_raises_q():
    print("model: excess delay in the loop raises Q")
    delayed = model.Transconductor(gm=GM, tau=5e-9, g_out=0, c_in=0, c_out=0, c_fb=0, a3=0,
                                   noise_white=0, noise_corner=0)
    _, q = section(gm3=delayed, gm4=delayed).poles()
    assert q > 1 / math.sqrt(2) * 1.02


def test_noise_of_gm1_in_band():
    print("model: white noise of Gm1 reaches the output unchanged in band")
    biquad = section(gm1=ideal(GM, noise_white=1e-15))
    assert biquad.noise_rms(10, 1e3) == pytest.approx(math.sqrt(1e-15 * 990), rel=1e-3)


def test_hd3_of_gm1_at_low_frequency():
    print("model: HD3 of Gm1 alone is a3 V^2 / (4 gm) at low frequency")
    a3 = -0.3 * GM
    biquad = section(gm1=ideal(GM, a3=a3))
    expected = 20 * math.log10(abs(a3) * 0.05 ** 2 / (4 * GM))
    assert biquad.hd3_dbc(1e2, 0.1) == pytest.approx(expected, abs=0.01)
    assert biquad.hd3_dbc(1e2, 0.2) - biquad.hd3_dbc(1e2, 0.1) == pytest.approx(12.04, abs=0.01)


# Known answers of the fourth-order cascade

def cascade_section(q, source_resistance=0.0, **changes):
    transconductors = {"gm1": ideal(GM), "gm3": ideal(GM), "gm4": ideal(GM), "gmq": ideal(GM / q)}
    transconductors.update(changes)
    passives = model.Passives(c_a=CAPACITANCE, c_b=CAPACITANCE, g_a=0, g_b=0,
                              source_resistance=source_resistance, temperature=300)
    return model.Section(transconductors, passives)


def test_butterworth_cascade_is_flat_to_its_cutoff():
    print("model: Q 1.307 then Q 0.541 is fourth-order Butterworth, fc = w0, 80 dB a decade")
    cascade = model.Cascade([cascade_section(1.3066), cascade_section(0.5412)])
    assert cascade.cutoff() == pytest.approx(1e6, rel=1e-3)
    assert cascade.peaking_db() < 0.01
    assert cascade.attenuation_db(10e6) == pytest.approx(80, abs=0.05)
    alone = cascade_section(1 / math.sqrt(2))
    assert alone.peaking_db() < 0.01
    assert cascade_section(1.3066).peaking_db() == pytest.approx(20 * math.log10(1.3066 / math.sqrt(1 - 1 / (4 * 1.3066 ** 2))), abs=0.01)


def test_cascade_order_keeps_the_response():
    print("model: either order of linear sections gives one response")
    forward = model.Cascade([cascade_section(1.3066), cascade_section(0.5412)])
    backward = model.Cascade([cascade_section(0.5412), cascade_section(1.3066)])
    frequency = np.array([1e5, 1e6, 3e6])
    assert forward.response(frequency) == pytest.approx(backward.response(frequency), rel=1e-9)


def test_cascade_third_harmonic_of_the_first_section_is_filtered_by_the_second():
    print("model: the first section's third harmonic reaches the output through the second at 3 f")
    first = cascade_section(1.3066, gm1=ideal(GM, a3=-1e-4))
    second = cascade_section(0.5412)
    frequency, amplitude = 250e3, 0.2
    alone = first.hd3_dbc(frequency, amplitude)
    through = 20 * math.log10(abs(second.response(3 * frequency)[0]) / abs(second.response(frequency)[0]))
    cascade = model.Cascade([first, second]).hd3_dbc(frequency, amplitude)
    assert cascade == pytest.approx(alone + through, abs=1e-6)
    swapped = model.Cascade([cascade_section(0.5412), cascade_section(1.3066, gm1=ideal(GM, a3=-1e-4))])
    assert swapped.hd3_dbc(frequency, amplitude) != pytest.approx(cascade, abs=1.0)


def test_cascade_noise_of_the_last_section_alone():
    print("model: noise made in the second section reaches the output unfiltered by the first")
    quiet = cascade_section(1.3066)
    noisy = cascade_section(0.5412, gm1=ideal(GM, noise_white=1e-16))
    frequency = np.array([1e4, 1e5, 1e6])
    assert model.Cascade([quiet, noisy]).noise_density(frequency) == pytest.approx(noisy.noise_density(frequency))


def test_cascade_refuses_bad_sections():
    print("model: a cascade of one section, or a later section with a source resistance, fails")
    with pytest.raises(ValueError):
        model.Cascade([cascade_section(1.3066)])
    with pytest.raises(ValueError):
        model.Cascade([cascade_section(1.3066), cascade_section(0.5412, source_resistance=1e3)])


# Fits of block simulations

def test_admittance_fit_recovers_parameters():
    print("model: fit of the admittances of a known transconductor")
    known = model.Transconductor(gm=GM, tau=3e-9, g_out=1e-8, c_in=0.2e-12, c_out=0.13e-12,
                                 c_fb=0.2e-15, a3=0, noise_white=0, noise_corner=0)
    frequency = np.logspace(4, 8, 81)
    fit = model.fit_admittance(frequency, *known.admittance(2j * np.pi * frequency), (0.2e6, 20e6))
    for name, value in fit.items():
        assert value == pytest.approx(getattr(known, name), rel=1e-6), name


def test_cubic_fit():
    print("model: cubic fit of a DC transfer")
    voltage = np.linspace(-0.2, 0.2, 81)
    a1, a3 = model.fit_cubic(voltage, 3e-5 * voltage - 2e-4 * voltage ** 3 + 1e-3 * voltage ** 5, 0.1)
    assert (a1, a3) == (pytest.approx(3e-5), pytest.approx(-2e-4))


def test_noise_fit():
    print("model: white and flicker fit")
    frequency = np.logspace(4, 7, 61)
    white, corner = model.fit_noise(frequency, np.sqrt(4e-15 * (1 + 2e4 / frequency)))
    assert (white, corner) == (pytest.approx(4e-15), pytest.approx(2e4))


# Worse range

def test_fc_error_takes_the_worse_range():
    print("model: fc error of the worse range, in both orders")
    transistor = {"1m": 1.0e6, "2m": 2.0e6}
    assert model.fc_error_pct({"1m": 1.04e6, "2m": 2.02e6}, transistor) == pytest.approx(4)
    assert model.fc_error_pct({"1m": 1.01e6, "2m": 2.06e6}, transistor) == pytest.approx(3)
    assert model.fc_error_pct({"2m": 2.0e6, "1m": 0.98e6}, transistor) == pytest.approx(2)


def test_fc_error_pairs_ranges_by_name():
    print("model: swapped ranges are caught")
    assert model.fc_error_pct({"1m": 2.0e6, "2m": 1.0e6}, {"1m": 1.0e6, "2m": 2.0e6}) == pytest.approx(100)
    with pytest.raises(ValueError):
        model.fc_error_pct({"1m": 1.0e6}, {"1m": 1.0e6, "2m": 2.0e6})


# Missing and garbled inputs

def test_missing_parameter_fails():
    print("model: missing parameter")
    with pytest.raises(TypeError):
        model.Transconductor(gm=GM, tau=0, g_out=0, c_in=0, c_out=0, c_fb=0, a3=0, noise_white=0)
    with pytest.raises(ValueError):
        model.Section({"gm1": ideal(GM), "gm3": ideal(GM), "gmq": ideal(GM)}, section().passives)


@pytest.mark.parametrize("value", ["33u", float("nan"), None, float("inf")])
def test_garbled_parameter_fails(value):
    print(f"model: garbled parameter {value!r}")
    with pytest.raises(ValueError):
        model.Transconductor(gm=value, tau=0, g_out=0, c_in=0, c_out=0, c_fb=0, a3=0,
                             noise_white=0, noise_corner=0)


def test_garbled_series_fails():
    print("model: garbled simulation series")
    frequency = np.logspace(4, 8, 81)
    admittance = list(ideal(GM).admittance(2j * np.pi * frequency))
    admittance[2] = admittance[2].copy()
    admittance[2][5] = np.nan
    with pytest.raises(ValueError):
        model.fit_admittance(frequency, *admittance, (0.2e6, 20e6))
    with pytest.raises(ValueError):
        model.fit_cubic(np.linspace(-0.1, 0.1, 11), np.zeros(10), 0.1)
    with pytest.raises(ValueError):
        model.fit_noise(np.logspace(4, 7, 5), -np.ones(5))


def test_bench_reads_fail_on_missing_figures(tmp_path):
    print("model: bench fails on a figure that ngspice did not print")
    assert model_bench.printed("transistor_fc_1m_mhz = 9.7e-01\n", ["transistor_fc_1m_mhz"]) == \
        {"transistor_fc_1m_mhz": 0.97}
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("transistor_fc_1m_mhz = 9.7e-01\n", ["transistor_fc_2m_mhz"])
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("transistor_fc_1m_mhz = nan\n", ["transistor_fc_1m_mhz"])

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency h_1m h_1m\n1e4 1.0\n")
    with pytest.raises(Exception):
        model_bench.table(garbled, ["h_1m", "h_1m"])
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path / "missing.txt", ["h_1m"])
