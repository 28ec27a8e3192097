"""Burst record script tests."""

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import burst_record  # noqa: E402
from burst_record import Cycle, Fit, Ready, RecordError  # noqa: E402

PERIOD = burst_record.PERIOD_NS * 1e-9


def ages(stop=5e-6, step=5e-9):
    return np.arange(0.0, stop, step)


# Settling fit

def test_fit_recovers_one_exponential():
    age = ages()
    error = 8e-3 * np.exp(-(age - 0.5e-6) / 300e-9)
    fit = burst_record.fit_settling(age, error, 0.5e-6, 1e-6)
    print(fit.describe(), f"residual {fit.residual_mv:.2e} mV")
    assert fit.kind == "one"
    assert fit.taus[0] == pytest.approx(300e-9, rel=0.01)
    assert fit.amplitudes[0] == pytest.approx(8e-3, rel=0.01)
    assert float(fit.error(1e-6)) == pytest.approx(8e-3 * np.exp(-0.5e-6 / 300e-9), rel=0.01)
    assert fit.residual_mv < 0.01


def test_fit_keeps_the_sign():
    age = ages()
    error = -5e-3 * np.exp(-(age - 0.5e-6) / 200e-9)
    fit = burst_record.fit_settling(age, error, 0.5e-6, 1e-6)
    assert fit.amplitudes[0] < 0
    assert float(fit.error(1e-6)) == pytest.approx(-5e-3 * np.exp(-2.5), rel=0.01)


def test_fit_takes_two_exponentials_where_one_misses():
    age = ages(8e-6)
    error = 20e-3 * np.exp(-(age - 0.5e-6) / 100e-9) + 3e-3 * np.exp(-(age - 0.5e-6) / 1e-6)
    fit = burst_record.fit_settling(age, error, 0.5e-6, 1e-6)
    print(fit.describe(), f"residual {fit.residual_mv:.2e} mV")
    assert fit.kind == "two"
    assert sorted(fit.taus) == pytest.approx([100e-9, 1e-6], rel=0.05)
    assert fit.residual_mv <= burst_record.RESIDUAL_LIMIT_MV


def test_fit_holds_the_delay_value_before_the_delay():
    age = ages()
    error = 4e-3 * np.exp(-(age - 1e-6) / 250e-9)
    fit = burst_record.fit_settling(age, error, 1e-6, 2e-6)
    assert float(fit.error(0.2e-6)) == pytest.approx(float(fit.error(1e-6)))


def test_fit_of_a_flat_error_is_none():
    age = ages()
    fit = burst_record.fit_settling(age, np.full_like(age, 1e-9), 0.5e-6, 1e-6)
    assert fit.kind == "none"
    assert float(fit.error(2e-6)) == 0.0


def test_fit_refuses_bad_input():
    age = ages()
    with pytest.raises(RecordError):
        burst_record.fit_settling(age, np.zeros(len(age) - 1), 0.5e-6, 1e-6)
    error = 1e-3 * np.exp(-age / 1e-7)
    error[10] = np.nan
    with pytest.raises(RecordError):
        burst_record.fit_settling(age, error, 0.5e-6, 1e-6)
    with pytest.raises(RecordError):
        burst_record.fit_settling(age, 1e-3 * np.exp(-age / 1e-7), 0.5e-6, 9e-6)


# Waveform files

def write_wave(path, columns, rows):
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_wave_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [(index * 1e-9, 0.9, 0.0, 1.8, 0.0, 1.8) for index in range(200)]
    write_wave(path, burst_record.RANGE_COLUMNS, rows)
    wave = burst_record.read_wave(path, burst_record.RANGE_COLUMNS)
    assert wave["time"][-1] == pytest.approx(199e-9)
    assert wave["v(xdut.pd)"][0] == pytest.approx(1.8)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        burst_record.read_wave(tmp_path / "none.txt", burst_record.RANGE_COLUMNS)


@pytest.mark.parametrize("damage", ["word", "short_row", "header", "empty", "truncated", "backwards"])
def test_garbled_wave_fails(tmp_path, damage):
    path = tmp_path / "wave.txt"
    columns = burst_record.RANGE_COLUMNS
    rows = [[index * 1e-9, 0.9, 0.0, 1.8, 0.0, 1.8] for index in range(200)]
    write_wave(path, columns, rows)
    text = path.read_text()
    if damage == "word":
        text = text.replace("9.000000000e-01", "nan-ish", 1)
    elif damage == "short_row":
        lines = text.splitlines()
        lines[50] = " ".join(lines[50].split()[:3])
        text = "\n".join(lines)
    elif damage == "header":
        text = text.replace("ocm", "vcm", 1)
    elif damage == "empty":
        text = ""
    elif damage == "truncated":
        text = "\n".join(text.splitlines()[:20])
    elif damage == "backwards":
        lines = text.splitlines()
        lines[30], lines[31] = lines[31], lines[30]
        text = "\n".join(lines)
    path.write_text(text)
    with pytest.raises(RecordError):
        burst_record.read_wave(path, columns)


def test_crossings_find_both_edges():
    time = np.arange(0, 10e-6, 1e-9)
    signal = np.where((time > 2e-6) & (time < 5e-6), 1.8, 0.0)
    rises = burst_record.crossings(time, signal, rising=True)
    falls = burst_record.crossings(time, signal, rising=False)
    assert rises == [pytest.approx(2e-6, abs=2e-9)]
    assert falls == [pytest.approx(5e-6, abs=2e-9)]


def test_system_events_remove_the_tone(tmp_path):
    # Build a wake-up with a known common-mode tail under a tone and its second harmonic
    time = np.arange(0, 14e-6, 2e-9)
    wake, ready = 1.125e-6, 3.625e-6
    tone = 2 * np.pi * 250e3 * time
    tail = np.where(time > wake, -6e-3 * np.exp(-(time - wake - 1.25e-6) / 400e-9), -0.9)
    ocm = 0.93 + tail + 0.5e-3 * np.sin(2 * tone)
    od = 0.1 * np.sin(tone) * (time > wake)
    ready_pin = np.where(time > ready, 1.8, 0.0)
    pd = np.where(time < wake, 1.8, 0.0)
    rows = np.column_stack([time, ocm, od, ready_pin, np.zeros_like(time), pd])
    folder = tmp_path / "system"
    folder.mkdir()
    write_wave(folder / "system_wave.txt", burst_record.SYSTEM_COLUMNS, rows)
    (folder / "run.sp").write_text("system\n.param ftone=250k twake=1u\n.end\n")
    event = burst_record.system_events(folder)["wake_1m"]
    print(event.cm.describe())
    assert event.cm.taus[0] == pytest.approx(400e-9, rel=0.03)
    assert float(event.cm.error(2.5e-6)) == pytest.approx(-6e-3 * np.exp(-1.25e-6 / 400e-9), rel=0.05)


def range_wave(folder, name, stop, edges, readies, falls=None):
    """Write a range bench waveform with a known kick after every rng edge."""
    falls = falls or [edge for edge, _ in edges]
    time = np.arange(0, stop, 5e-9)
    rng = np.ones_like(time)
    ocm = np.full_like(time, 0.9)
    for edge, value in edges:
        rng[time >= edge] = value
        ocm += np.where(time >= edge, (20e-3 if value == 0 else -20e-3) * np.exp(-(time - edge) / 300e-9), 0)
    ready = np.zeros_like(time)
    for rise, fall in zip(readies, falls + [1.0]):
        ready[(time > rise) & (time < fall)] = 1.8
    pd = np.where(time < 1e-6, 1.8, 0.0)
    rows = np.column_stack([time, ocm, np.zeros_like(time), ready, 1.8 * rng, pd])
    folder.mkdir()
    write_wave(folder / name, burst_record.RANGE_COLUMNS, rows)


def test_range_events_fit_each_change(tmp_path):
    edges = [(6.6875e-6, 0), (10.1875e-6, 1)]
    readies = [3.5e-6] + [edge + 1e-6 for edge, _ in edges]
    range_wave(tmp_path / "range", "range_wave.txt", 13.5e-6, edges, readies)
    fits = burst_record.range_events(tmp_path / "range")
    print(fits["down"].cm.describe(), fits["up"].cm.describe())
    assert sorted(fits) == ["down", "up", "wake_2m"]
    assert fits["down"].cm.taus[0] == pytest.approx(300e-9, rel=0.02)
    assert fits["up"].cm.taus[0] == pytest.approx(300e-9, rel=0.02)
    assert float(fits["up"].cm.error(0.0)) < 0 < float(fits["down"].cm.error(0.0))


def test_range_events_refuse_extra_changes(tmp_path):
    edges = [(6.6875e-6, 0), (10.1875e-6, 1), (11.6875e-6, 0)]
    readies = [3.5e-6] + [edge + 1e-6 for edge, _ in edges]
    range_wave(tmp_path / "range", "range_wave.txt", 13.5e-6, edges, readies)
    with pytest.raises(RecordError):
        burst_record.range_events(tmp_path / "range")


def test_back_to_back_check_finds_the_changes(tmp_path):
    edges = [(6.6875e-6, 0), (6.8125e-6, 1), (7.0625e-6, 0)]
    readies = [3.5e-6, edges[-1][0] + 1e-6]
    range_wave(tmp_path / "range_b2b", "range_b2b_wave.txt", 10.4e-6, edges, readies, [edges[0][0]])
    check = burst_record.back_to_back_check(tmp_path / "range_b2b")
    print(check)
    assert [value for _, value in check.changes] == [0, 1, 0]
    assert check.ready == pytest.approx(readies[-1], abs=5e-9)
    age = readies[-1] - np.array([edge for edge, _ in edges])
    expected = np.sum(np.array([20, -20, 20]) * np.exp(-age / 300e-9))
    assert check.cm_mv == pytest.approx(abs(expected), abs=0.01)


def test_back_to_back_check_needs_three_changes(tmp_path):
    edges = [(6.6875e-6, 0), (6.8125e-6, 1)]
    readies = [3.5e-6, edges[-1][0] + 1e-6]
    range_wave(tmp_path / "range_b2b", "range_b2b_wave.txt", 10.4e-6, edges, readies, [edges[0][0]])
    with pytest.raises(RecordError):
        burst_record.back_to_back_check(tmp_path / "range_b2b")


def test_system_events_need_the_tone_frequency(tmp_path):
    folder = tmp_path / "system"
    folder.mkdir()
    (folder / "run.sp").write_text("system\n.param twake=1u\n.end\n")
    with pytest.raises(RecordError, match="ftone"):
        burst_record.tone_frequency(folder / "run.sp")


# Sequencer log

def log_lines(*lines):
    return ["# time_ns signal value", *lines]


def test_missing_or_unfinished_log_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        burst_record.read_log(tmp_path / "none.txt")
    path = tmp_path / "log.txt"
    path.write_text("\n".join(log_lines("1.000 rst_n 0", "100.000 rst_n 1")) + "\n")
    with pytest.raises(RecordError, match="end"):
        burst_record.read_log(path)


@pytest.mark.parametrize("line", ["200.000 pd x", "200.000 foo 1", "abc pd 1", "200.000 pd"])
def test_garbled_log_fails(tmp_path, line):
    path = tmp_path / "log.txt"
    path.write_text("\n".join(log_lines("1.000 rst_n 0", line, "300.000 end 2")) + "\n")
    with pytest.raises(RecordError):
        burst_record.read_log(path)


def test_find_cycles_splits_at_pd_req():
    edges = [
        (1.0, "clock", 1), (1.0, "rst_n", 0), (1.0, "pd_req", 1), (1.0, "rng_req", 0),
        (1.0, "rng", 0), (1.0, "ready", 0), (1.0, "pd", 1), (1.0, "pre", 0),
        (100.0, "rst_n", 1), (150.0, "rng_req", 1), (281.25, "rng", 1), (300.0, "pd_req", 0),
        (406.25, "pd", 0), (2906.25, "ready", 1), (3000.0, "rng_req", 0), (3156.25, "rng", 0),
        (3156.25, "ready", 0),
        (4156.25, "ready", 1), (5000.0, "pd_req", 1), (5000.0, "clock", 0), (5000.0, "ready", 0),
        (5000.0, "pd", 1), (6000.0, "clock", 1), (6100.0, "pd_req", 0), (6218.75, "pd", 0),
        (6218.75, "rng", 1),
        (7000.0, "pd_req", 1), (7000.0, "pd", 1), (9000.0, "end", 0),
    ]
    cycles = burst_record.find_cycles(edges[:-1])
    assert len(cycles) == 3
    first, second, third = cycles
    assert first.wake_ns == 406.25 and first.wake_range == 1
    assert first.ready_ns == [2906.25, 4156.25]
    assert first.range_edges == [(3156.25, 0)]
    assert not first.clock_stopped
    assert second.clock_stopped and second.wake_range == 1 and not second.range_edges
    assert second.request_cycles == pytest.approx(1100 / 62.5)
    assert second.wake_cut_short
    assert third.wake_ns is None and not third.wake_cut_short


# Record

def flat_fit(value):
    return Fit("one", peak=value, amplitudes=(value,), taus=(1.0,), delay=0.0)


def events(wake=0.0, down=0.0, up=0.0):
    def event(value):
        return burst_record.BenchEvent("x", 0.0, 0.0, flat_fit(value), Fit("none"), 0.0, 0.0)
    return {"wake_1m": event(wake), "wake_2m": event(wake), "down": event(down), "up": event(up)}


def test_parts_add_with_their_signs():
    cycle = Cycle(index=0, start_ns=0.0, wake_ns=100.0, wake_range=1,
                  range_edges=[(1000.0, 0), (2000.0, 1)])
    cm, od, bound = burst_record.settling_at(cycle, 3000.0, events(wake=1e-3, down=4e-3, up=-2e-3))
    assert cm == pytest.approx(3.0, rel=1e-3)
    assert bound == pytest.approx(7.0, rel=1e-3)
    assert od == 0.0


def test_poor_fits_are_found():
    parts = events(wake=1e-3, down=4e-3, up=-2e-3)
    parts["down"].cm.residual_mv = burst_record.RESIDUAL_FAIL_MV * 1.5
    parts["up"].cm.residual_mv = burst_record.RESIDUAL_FAIL_MV * 0.5
    found = burst_record.poor_fits({"tt": parts})
    assert len(found) == 1 and "down" in found[0]


def test_back_to_back_changes_are_flagged():
    parts = events(wake=1e-3, down=4e-3, up=-2e-3)
    for event in parts.values():
        event.cm.delay = 500e-9
    close = Cycle(index=0, start_ns=0.0, wake_ns=100.0, wake_range=1,
                  range_edges=[(1000.0, 0), (1400.0, 1), (3000.0, 0)])
    apart = Cycle(index=1, start_ns=0.0, wake_ns=100.0, wake_range=1,
                  range_edges=[(1000.0, 0), (1600.0, 1)])
    assert burst_record.crowded(close, 4000.0, parts)
    assert not burst_record.crowded(close, 1200.0, parts)
    assert not burst_record.crowded(apart, 4000.0, parts)


def test_back_to_back_ready_is_judged_by_the_bound():
    parts = events(wake=1e-3, down=4e-3, up=-2e-3)
    for event in parts.values():
        event.cm.delay = 500e-9
    close = Cycle(index=0, start_ns=0.0, wake_ns=100.0, wake_range=1,
                  range_edges=[(1000.0, 0), (1125.0, 1), (1375.0, 0)], ready_ns=[4000.0])
    ready = burst_record.record_corner([close], parts)[0]
    assert ready.crowded
    assert ready.cm_mv == pytest.approx(7.0, rel=1e-3)
    assert ready.error_mv == pytest.approx(11.0, rel=1e-3)
    apart = Cycle(index=1, start_ns=0.0, wake_ns=100.0, wake_range=1, range_edges=[(1000.0, 0)],
                  ready_ns=[4000.0])
    ready = burst_record.record_corner([apart], parts)[0]
    assert not ready.crowded
    assert ready.error_mv == pytest.approx(5.0, rel=1e-3)


def test_back_to_back_check_reads_the_last_three_changes():
    parts = events(wake=1e-3, down=4e-3, up=-2e-3)
    for event in parts.values():
        event.cm.delay = 500e-9
    parts["down"].cm.residual_mv = 0.05
    parts["up"].cm.residual_mv = 0.5
    check = burst_record.BackToBack(wake=1e-6, changes=[(6.5e-6, 0), (10e-6, 1), (13.6e-6, 0),
                                                        (13.725e-6, 1), (13.975e-6, 0)],
                                    ready=15e-6, cm_mv=3.0, od_mv=0.0)
    record, signed, allowance = burst_record.check_back_to_back(check, parts)
    assert record == pytest.approx(1 + 4 + 2 + 4 + 2 + 4, rel=1e-3)
    assert signed == pytest.approx(1 + 4 - 2 + 4 - 2 + 4, rel=1e-3)
    assert allowance == pytest.approx(0.05 + 0.5 + 0.05)


def test_later_events_are_left_out():
    cycle = Cycle(index=0, start_ns=0.0, wake_ns=100.0, wake_range=0,
                  range_edges=[(1000.0, 1), (5000.0, 0)])
    cm, _, _ = burst_record.settling_at(cycle, 3000.0, events(wake=1e-3, down=4e-3, up=2e-3))
    assert cm == pytest.approx(3.0, rel=1e-3)
    assert burst_record.ready_kind(cycle, 3000.0) == "up"
    assert burst_record.ready_kind(cycle, 900.0) == "wake_1m"


def test_worst_in_both_orders():
    low = Ready(cycle=3, time_ns=1.0, kind="up", cm_mv=2.0, od_mv=0.5, bound_mv=9.0)
    high = Ready(cycle=7, time_ns=2.0, kind="down", cm_mv=1.0, od_mv=6.0, bound_mv=6.0)
    assert burst_record.worst([low, high]) is high
    assert burst_record.worst([high, low]) is high
    by_bound = lambda ready: ready.bound_mv  # noqa: E731
    assert burst_record.worst([low, high], by_bound) is low
    assert burst_record.worst([high, low], by_bound) is low


def test_worst_takes_the_earliest_of_equals():
    first = Ready(cycle=1, time_ns=1.0, kind="up", cm_mv=5.0, od_mv=0.0, bound_mv=5.0)
    second = Ready(cycle=2, time_ns=2.0, kind="up", cm_mv=5.0, od_mv=0.0, bound_mv=5.0)
    assert burst_record.worst([first, second]) is first


# Stimulus

def test_stimulus_is_seeded_and_clear_of_clock_edges():
    first = burst_record.make_stimulus(7, 300)
    assert first == burst_record.make_stimulus(7, 300)
    assert first != burst_record.make_stimulus(8, 300)
    times = [time_ns for time_ns, _, _ in first]
    assert times == sorted(times)
    for signal in ("rng_req", "pd_req", "clock"):
        values = [value for _, name, value in first if name == signal]
        assert all(a != b for a, b in zip(values, values[1:])), signal
    assert sum(1 for _, name, value in first if name == "pd_req" and value == 1) == 299
    assert any(name == "clock" for _, name, _ in first)
    for time_ns, name, _ in first:
        phase = (time_ns - burst_record.PERIOD_NS / 2) % burst_record.PERIOD_NS
        assert 4.0 <= phase <= burst_record.PERIOD_NS - 4.0, (time_ns, name)


# Compile the burst testbench with the kit's cell models, as the Makefile does
def compile_burst_bench(program):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(program),
                    str(ROOT / "tb" / "snogmc_seq_burst_tb.sv"), str(ROOT / "rtl" / "snogmc_seq.sv"),
                    str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")], check=True)


def test_testbench_logs_the_sequencer(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} missing"
    stimulus = tmp_path / "stimulus.txt"
    burst_record.write_stimulus(burst_record.make_stimulus(3, 20), stimulus)
    program = tmp_path / "burst.vvp"
    compile_burst_bench(program)
    log = tmp_path / "log.txt"
    result = subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+log={log}"],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    cycles = burst_record.find_cycles(burst_record.read_log(log))
    assert len(cycles) == 20
    for cycle in cycles:
        if cycle.ready_ns and not cycle.range_during_wake:
            assert cycle.ready_ns[0] - cycle.wake_ns == pytest.approx(40 * burst_record.PERIOD_NS)


def test_testbench_fails_on_a_garbled_stimulus(tmp_path):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("100.000 rst_n 1\n200.000 pd_request 0\n")
    program = tmp_path / "burst.vvp"
    compile_burst_bench(program)
    result = subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus}",
                             f"+log={tmp_path / 'log.txt'}"], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0


def test_record_without_runs_fails(tmp_path, capsys):
    log = tmp_path / "log.txt"
    log.write_text("\n".join(log_lines(
        "1.000 rst_n 0", "1.000 pd_req 1", "1.000 pd 1", "1.000 rng 0", "1.000 ready 0",
        "100.000 rst_n 1", "300.000 pd_req 0", "406.250 pd 0", "2906.250 ready 1", "3000.000 end 0")) + "\n")
    status = burst_record.main(["record", "--log", str(log), "--runs", str(tmp_path / "runs"),
                                "--corners", "tt", "--seed", "1", "--min-cycles", "1", "--date", "today",
                                "-o", str(tmp_path / "record.md"), "--csv", str(tmp_path / "record.csv")])
    assert status != 0
    assert "missing" in capsys.readouterr().err
