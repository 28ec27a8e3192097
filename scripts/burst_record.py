#!/usr/bin/env python3
"""Burst record of wake-up and range cycling."""

import argparse
import csv
import dataclasses
import math
import pathlib
import random
import re
import sys

import numpy as np
import scipy.optimize

PERIOD_NS = 62.5
LIMIT_MV = 10.0
CORNERS = ["tt", "ss_cold", "ff_hot", "xs_cold_low", "xs_hot_high"]

# Longest awake time of a cycle cut short, about as long as a wake-up
SHORT_AWAKE_CYCLES = 42

# Fit settings
# Each fit starts at half the age at which the bench's ready rose after its event, and
# is judged from a little before that age, which is the youngest that the record reads.
# Errors below the floor are numerical noise of a symmetric schematic.
DELAY_FRACTION = 0.5
JUDGED_FRACTION = 0.9
FLOOR_V = 1e-6
WEIGHT_FLOOR_V = 1e-2
RESIDUAL_LIMIT_MV = 0.1
RESIDUAL_FAIL_MV = 1.0
TAU_RANGE_S = (2e-9, 2e-4)

EVENTS = {
    "wake_1m": "wake-up, 1 MHz range",
    "wake_2m": "wake-up, 2 MHz range",
    "down": "range change 2 to 1 MHz",
    "up": "range change 1 to 2 MHz",
}


class RecordError(Exception):
    pass


def say(message):
    print(f"burst_record: {message}", flush=True)


# Stimulus

def edge_time_ns(cycle, offset_ns):
    """Time offset_ns after the rising clock edge of a cycle."""
    return PERIOD_NS / 2 + cycle * PERIOD_NS + offset_ns


def make_stimulus(seed, cycles):
    """Seeded burst as (time_ns, name, value), with every change clear of a rising clock edge."""
    generator = random.Random(seed)
    changes = [(edge_time_ns(3, 20.0), "rst_n", 1)]
    now = 6
    range_request = 0

    def away_from_edge():
        return generator.uniform(8.0, 54.0)

    def toggle_range(cycle):
        nonlocal range_request
        range_request ^= 1
        changes.append((edge_time_ns(cycle, away_from_edge()), "rng_req", range_request))

    for index in range(cycles):

        # Power down, sometimes stopping the clock in the same cycle
        if index > 0:
            changes.append((edge_time_ns(now, away_from_edge()), "pd_req", 1))
        clock_stopped = index > 0 and generator.random() < 0.35
        if clock_stopped:
            changes.append((changes[-1][0], "clock", 0))
        if generator.random() < 0.2:
            length = generator.randint(1, 6)
        else:
            length = generator.randint(8, 120)
        release = now + length

        # Request a range change while powered down
        if generator.random() < 0.25:
            toggle_range(generator.randint(now + 1, release) if length > 1 else now)

        # Restart the clock before or after the release
        # A restart just after a falling edge keeps the rising edges on their grid, and
        # one two cycles on is always later than the stop.
        if clock_stopped:
            if generator.random() < 0.6 and length >= 3:
                restart = generator.randint(now + 2, release - 1)
            else:
                restart = release + generator.randint(1, 20)
            changes.append((restart * PERIOD_NS + generator.uniform(4.0, 26.0), "clock", 1))
        else:
            restart = now
        changes.append((edge_time_ns(release, away_from_edge()), "pd_req", 0))

        # Stay awake, sometimes too briefly for ready
        awake_from = max(release, restart) + 2
        if generator.random() < 0.15:
            awake = generator.randint(3, SHORT_AWAKE_CYCLES)
        else:
            awake = generator.randint(50, 250)
        end = awake_from + awake

        # Change the range at random times, sometimes twice in quick succession
        requests = []
        for _ in range(generator.choice([0, 1, 1, 2, 3])):
            cycle = generator.randint(awake_from, end - 1)
            requests.append(cycle)
            if generator.random() < 0.2 and cycle + 2 < end:
                requests.append(generator.randint(cycle + 1, min(end - 1, cycle + 20)))
        for cycle in sorted(set(requests)):
            toggle_range(cycle)
        now = end + 1

    changes.append((edge_time_ns(now + 10, 20.0), "end", 0))
    changes.sort(key=lambda change: change[0])
    return changes


def write_stimulus(changes, path):
    with open(path, "w") as output:
        for time_ns, name, value in changes:
            output.write(f"{time_ns:.3f} {name} {value}\n")


# Sequencer log

SIGNALS = ("rst_n", "pd_req", "rng_req", "clock", "pd", "pre", "rng", "ready")


def read_log(path):
    """Edges logged by the burst testbench, as (time_ns, name, value)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"sequencer log missing: {path}")
    edges = []
    finished = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) == 3 and fields[1] == "end":
            finished = True
            break
        if len(fields) != 3 or fields[1] not in SIGNALS or fields[2] not in ("0", "1"):
            raise RecordError(f"{path}:{number}: unreadable or unknown value: {line.strip()}")
        try:
            time_ns = float(fields[0])
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable time: {line.strip()}") from None
        if edges and time_ns < edges[-1][0]:
            raise RecordError(f"{path}:{number}: time goes back")
        edges.append((time_ns, fields[1], int(fields[2])))
    if not finished:
        raise RecordError(f"{path}: no end line, the testbench did not finish")
    return edges


@dataclasses.dataclass
class Cycle:
    index: int
    start_ns: float
    clock_stopped: bool = False
    request_cycles: float = None
    power_down_cycles: float = None
    wake_ns: float = None
    wake_range: int = None
    range_edges: list = dataclasses.field(default_factory=list)
    ready_ns: list = dataclasses.field(default_factory=list)
    end_ns: float = None

    @property
    def short_power_down(self):
        return self.request_cycles is not None and self.request_cycles < 8

    @property
    def wake_cut_short(self):
        return self.wake_ns is not None and not self.ready_ns

    @property
    def range_during_wake(self):
        if self.wake_ns is None:
            return False
        first_ready = self.ready_ns[0] if self.ready_ns else self.end_ns
        return any(self.wake_ns < time_ns < first_ready for time_ns, _ in self.range_edges)


def find_cycles(edges):
    """Split the log into cycles, the first from reset release and each next from a pd_req rise."""
    state = {name: None for name in SIGNALS}
    cycles = []
    current = None
    pd_req_rise = pd_req_fall = pd_rise = None

    for time_ns, name, value in edges:
        previous = state[name]
        state[name] = value
        if value == previous:
            continue

        # Track the power-down request and its effect
        if name == "pd_req" and value == 1:
            pd_req_rise = time_ns
        elif name == "pd_req" and value == 0:
            pd_req_fall = time_ns
        elif name == "pd" and value == 1:
            pd_rise = time_ns

        # Start a cycle
        if name == "rst_n" and value == 1 and current is None:
            current = Cycle(index=0, start_ns=time_ns)
            cycles.append(current)
            continue
        if current is None:
            continue
        if name == "pd_req" and value == 1:
            current.end_ns = time_ns
            current = Cycle(index=len(cycles), start_ns=time_ns)
            cycles.append(current)

        # Record what happened in it
        if name == "clock" and value == 0 and time_ns == pd_req_rise:
            current.clock_stopped = True
        elif name == "pd" and value == 0:
            current.wake_ns = time_ns
            current.wake_range = state["rng"]
            current.power_down_cycles = (time_ns - pd_rise) / PERIOD_NS
            current.request_cycles = (pd_req_fall - pd_req_rise) / PERIOD_NS
        elif name == "rng" and current.wake_ns is not None:
            if time_ns > current.wake_ns:
                current.range_edges.append((time_ns, value))
            else:
                current.wake_range = value
        elif name == "ready" and value == 1:
            if current.wake_ns is None:
                raise RecordError(f"ready rose at {time_ns} ns before the section woke")
            current.ready_ns.append(time_ns)

    if not cycles:
        raise RecordError("no reset release in the sequencer log")
    current.end_ns = edges[-1][0]
    return cycles


# Waveforms

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise RecordError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def read_wave(path, columns):
    """wrdata file with one time column and a header of vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"waveform file missing: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty")
    header = lines[0].split()
    if header[:1] != ["time"] or header[1:] != list(columns):
        raise RecordError(f"{path}: header {header} is not time {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable number") from None
    data = np.array(rows)
    if len(data) < 100:
        raise RecordError(f"{path}: only {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time goes back")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(time, signal, rising):
    """Times where a logic signal crosses half its swing, interpolated."""
    threshold = 0.5 * (np.max(signal) + np.min(signal))
    above = signal > threshold
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        times.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return times


def window_mean(time, values, start, stop):
    """Time-weighted mean over a window."""
    grid = np.linspace(start, stop, 401)
    return float(np.mean(np.interp(grid, time, values)))


# Settling fit

@dataclasses.dataclass
class Fit:
    kind: str
    peak: float = 0.0
    amplitudes: tuple = ()
    taus: tuple = ()
    delay: float = 0.0
    residual_mv: float = 0.0
    rms_mv: float = 0.0

    def curve(self, age):
        age = np.asarray(age, dtype=float)
        total = np.zeros_like(age)
        for amplitude, tau in zip(self.amplitudes, self.taus):
            total = total + amplitude * np.exp(-(age - self.delay) / tau)
        return total

    def error(self, age):
        """Settling error at an age after the event, held at its delay value before it."""
        if self.kind == "none":
            return np.zeros_like(np.asarray(age, dtype=float))
        return self.curve(np.maximum(age, self.delay))

    def describe(self):
        if self.kind == "none":
            return f"no excursion above {FLOOR_V * 1e6:.0f} uV"
        terms = " + ".join(f"{1e3 * amplitude:.3g} mV, {1e9 * tau:.0f} ns"
                           for amplitude, tau in zip(self.amplitudes, self.taus))
        return f"delay {self.delay * 1e9:.0f} ns, {terms}"


def _solve_amplitudes(age, error, weight, taus, delay):
    basis = np.column_stack([np.exp(-(age - delay) / tau) for tau in taus])
    amplitudes, *_ = np.linalg.lstsq(basis * weight[:, None], error * weight, rcond=None)
    misfit = float(np.sum(((basis @ amplitudes - error) * weight) ** 2))
    return amplitudes, misfit


def fit_exponentials(age, error, delay, count):
    """Weighted fit of count exponentials to the error from the delay on."""
    selected = age >= delay
    if np.count_nonzero(selected) < 10:
        raise RecordError(f"too few points after {delay * 1e9:.0f} ns to fit")
    fit_age = age[selected]
    fit_error = error[selected]
    weight = 1.0 / (np.abs(fit_error) + WEIGHT_FLOOR_V)
    low, high = (math.log(limit) for limit in TAU_RANGE_S)

    # Keep each tau inside its range and the two apart
    def misfit(log_taus):
        if np.any(log_taus < low) or np.any(log_taus > high):
            return math.inf
        if count == 2 and log_taus[1] - log_taus[0] < 0.2:
            return math.inf
        return _solve_amplitudes(fit_age, fit_error, weight, np.exp(log_taus), delay)[1]

    # Start from the best of a coarse grid
    grid = np.linspace(low, high, 60)
    if count == 1:
        candidates = [np.array([value]) for value in grid]
    else:
        candidates = [np.array([a, b]) for a in grid for b in grid if b - a >= 0.2]

    # Refine the five best starts, since two exponentials have local minima
    # Each simplex steps 0.3 in log tau from its start, and the search stops on the
    # simplex size alone, because the misfit is infinite outside the allowed taus.
    ranked = sorted(candidates, key=misfit)[:5]
    refined = []
    for candidate in ranked:
        simplex = np.vstack([candidate, candidate + 0.3 * np.eye(count)])
        result = scipy.optimize.minimize(
            misfit, candidate, method="Nelder-Mead",
            options={"initial_simplex": simplex, "xatol": 1e-6, "fatol": math.inf, "maxiter": 400})
        refined.append(result)
    best = min(refined, key=lambda result: result.fun)
    taus = np.exp(best.x)
    amplitudes, _ = _solve_amplitudes(fit_age, fit_error, weight, taus, delay)
    return amplitudes, taus


def fit_settling(age, error, delay, judged_from):
    """Delay plus one exponential, or two where one misses by more than the residual limit.

    The fit starts at the delay, and its residual is judged from the shortest age at which
    the record reads it.
    """
    age = np.asarray(age, dtype=float)
    error = np.asarray(error, dtype=float)
    if age.ndim != 1 or len(age) != len(error) or len(age) < 10:
        raise RecordError("settling fit needs matching age and error arrays")
    if not np.all(np.isfinite(error)):
        raise RecordError("settling fit given a value that is not finite")
    if age[-1] < judged_from:
        raise RecordError(f"waveform ends {age[-1] * 1e9:.0f} ns after the event, "
                          f"before {judged_from * 1e9:.0f} ns")
    peak = float(error[np.argmax(np.abs(error))])
    if abs(peak) < FLOOR_V:
        return Fit("none", delay=delay)

    judged = age >= judged_from
    chosen = None
    for count in (1, 2):
        amplitudes, taus = fit_exponentials(age, error, delay, count)
        fit = Fit("one" if count == 1 else "two", peak=peak, delay=delay,
                  amplitudes=tuple(float(a) for a in amplitudes), taus=tuple(float(t) for t in taus))
        residual = fit.error(age[judged]) - error[judged]
        fit.residual_mv = 1e3 * float(np.max(np.abs(residual)))
        fit.rms_mv = 1e3 * float(np.sqrt(np.mean(residual ** 2)))
        if chosen is None or fit.residual_mv < chosen.residual_mv:
            chosen = fit
        if fit.residual_mv <= RESIDUAL_LIMIT_MV:
            break
    return chosen


# Events of the transistor benches

SYSTEM_COLUMNS = ("ocm", "v(od)", "v(ready)", "v(xdut.rng)", "v(xdut.pd)")
RANGE_COLUMNS = ("ocm", "od", "v(ready)", "v(xdut.rng)", "v(xdut.pd)")


@dataclasses.dataclass
class BenchEvent:
    name: str
    time: float
    ready_age: float
    cm: Fit
    od: Fit
    cm_at_ready_mv: float
    od_at_ready_mv: float

    def model_at_ready_mv(self):
        return (1e3 * abs(float(self.cm.error(self.ready_age))),
                1e3 * abs(float(self.od.error(self.ready_age))))


def tone_frequency(deck):
    """Tone frequency from the .param line of the deck that ran."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise RecordError(f"deck missing: {deck}")
    match = re.search(r"^\.param\s.*\bftone\s*=\s*(\S+)", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RecordError(f"{deck}: no ftone parameter")
    return spice_number(match.group(1))


def event_from_wave(name, time, cm, od, event_time, end_time, final_window, ready_time, steady=False):
    """Fit the common mode and differential settling of one event.

    With steady set, the waveforms are already errors against their steady state.
    """
    if steady:
        cm_final = od_final = 0.0
    else:
        cm_final = window_mean(time, cm, *final_window)
        od_final = window_mean(time, od, *final_window)
    selected = (time >= event_time) & (time <= end_time)
    age = time[selected] - event_time
    cm_error = cm[selected] - cm_final
    od_error = od[selected] - od_final
    say(f"  fitting {name}")
    ready_age = ready_time - event_time
    if ready_age <= 0:
        raise RecordError(f"{name}: ready rose before the event")
    delay = DELAY_FRACTION * ready_age
    judged_from = JUDGED_FRACTION * ready_age
    cm_fit = fit_settling(age, cm_error, delay, judged_from)
    od_fit = fit_settling(age, od_error, delay, judged_from)
    return BenchEvent(
        name=name, time=event_time, ready_age=ready_age, cm=cm_fit, od=od_fit,
        cm_at_ready_mv=1e3 * abs(float(np.interp(ready_time, time, cm)) - cm_final),
        od_at_ready_mv=1e3 * abs(float(np.interp(ready_time, time, od)) - od_final))


def single(times, what, path):
    if len(times) < 1:
        raise RecordError(f"{path}: no {what}")
    return times[0]


def system_events(folder):
    """Wake-up in the 1 MHz range from the system bench, with the steady tone taken out."""
    path = folder / "system_wave.txt"
    wave = read_wave(path, SYSTEM_COLUMNS)
    time = wave["time"]
    wake = single(crossings(time, wave["v(xdut.pd)"], rising=False), "pd fall", path)
    ready = single(crossings(time, wave["v(ready)"], rising=True), "ready rise", path)
    end = time[-1]

    # Remove the tone and its harmonics, fitted well after ready
    # The even harmonics reach the common mode, so both outputs lose their steady part.
    frequency = tone_frequency(folder / "run.sp")
    late = time >= ready + 0.25 * (end - ready)
    columns = [np.ones_like(time)]
    for harmonic in (1, 2, 3):
        columns += [np.cos(2 * np.pi * harmonic * frequency * time),
                    np.sin(2 * np.pi * harmonic * frequency * time)]
    basis = np.column_stack(columns)
    transients = {}
    for name in ("ocm", "v(od)"):
        coefficients, *_ = np.linalg.lstsq(basis[late], wave[name][late], rcond=None)
        transients[name] = wave[name] - basis @ coefficients

    return {"wake_1m": event_from_wave("wake_1m", time, transients["ocm"], transients["v(od)"],
                                       wake, end, (ready, end), ready, steady=True)}


@dataclasses.dataclass
class BackToBack:
    wake: float
    changes: list
    ready: float
    cm_mv: float
    od_mv: float

    @property
    def error_mv(self):
        return max(self.cm_mv, self.od_mv)


def range_events(folder):
    """Wake-up in the 2 MHz range and a range change each way from the range bench."""
    path = folder / "range_wave.txt"
    wave = read_wave(path, RANGE_COLUMNS)
    time = wave["time"]
    wake = single(crossings(time, wave["v(xdut.pd)"], rising=False), "pd fall", path)
    falls = [t for t in crossings(time, wave["v(xdut.rng)"], rising=False) if t > wake]
    rises = [t for t in crossings(time, wave["v(xdut.rng)"], rising=True) if t > wake]
    down = single(falls, "rng fall after wake-up", path)
    up = single([t for t in rises if t > down], "rng rise after the change down", path)
    if len(falls) != 1 or len(rises) != 1:
        raise RecordError(f"{path}: {len(falls)} rng falls and {len(rises)} rises, expected one of each")
    readies = crossings(time, wave["v(ready)"], rising=True)
    if len(readies) != 3:
        raise RecordError(f"{path}: {len(readies)} ready rises, expected 3")
    end = time[-1]

    # Take each final value just before the next range request, as the bench does
    # Each fit stops half a cycle before the next rng edge, where the clock edge that
    # moves rng already couples into the output.
    before = 3 * PERIOD_NS * 1e-9
    margin = PERIOD_NS / 2 * 1e-9
    span = 0.2e-6
    return {
        "wake_2m": event_from_wave("wake_2m", time, wave["ocm"], wave["od"], wake, down - margin,
                                   (down - before - span, down - before), readies[0]),
        "down": event_from_wave("down", time, wave["ocm"], wave["od"], down, up - margin,
                                (up - before - span, up - before), readies[1]),
        "up": event_from_wave("up", time, wave["ocm"], wave["od"], up, end,
                              (end - span, end), readies[2]),
    }


def back_to_back_check(folder):
    """Wake-up in the 2 MHz range and the three changes back to back of the range_b2b bench."""
    path = folder / "range_b2b_wave.txt"
    wave = read_wave(path, RANGE_COLUMNS)
    time = wave["time"]
    wake = single(crossings(time, wave["v(xdut.pd)"], rising=False), "pd fall", path)
    changes = sorted([(t, 0) for t in crossings(time, wave["v(xdut.rng)"], rising=False) if t > wake]
                     + [(t, 1) for t in crossings(time, wave["v(xdut.rng)"], rising=True) if t > wake])
    if [value for _, value in changes] != [0, 1, 0]:
        raise RecordError(f"{path}: rng after wake-up is {changes}, expected a fall, a rise and a fall")
    readies = crossings(time, wave["v(ready)"], rising=True)
    if len(readies) != 2:
        raise RecordError(f"{path}: {len(readies)} ready rises, expected 2")
    end = time[-1]

    # Error when ready rises, against the last 200 ns of the run as the bench takes it
    ready = readies[1]
    span = 0.2e-6
    errors = []
    for name in ("ocm", "od"):
        final = window_mean(time, wave[name], end - span, end)
        errors.append(1e3 * abs(float(np.interp(ready, time, wave[name])) - final))
    return BackToBack(wake, changes, ready, *errors)


def check_back_to_back(check, events):
    """Record's error at the range_b2b bench's ready rise, as (record, signed sum, allowance) in mV.

    The allowance is the sum of the residuals of the fits of the three changes back to back.
    """
    cycle = Cycle(index=-1, start_ns=0.0, wake_ns=1e9 * check.wake, wake_range=1,
                  range_edges=[(1e9 * t, value) for t, value in check.changes])
    ready_ns = 1e9 * check.ready
    cm_mv, od_mv, bound_mv = settling_at(cycle, ready_ns, events)
    ready = Ready(cycle.index, ready_ns, ready_kind(cycle, ready_ns), cm_mv, od_mv, bound_mv,
                  crowded(cycle, ready_ns, events))
    names = ["up" if value else "down" for _, value in check.changes[-3:]]
    allowance = sum(max(events[name].cm.residual_mv, events[name].od.residual_mv) for name in names)
    return ready.error_mv, max(cm_mv, od_mv), allowance


def corner_events(runs, corner):
    """Every fitted event of one corner."""
    folder = pathlib.Path(runs) / f"burst_{corner}" / "spec"
    say(f"{corner}: reading {folder}")
    events = system_events(folder / "system" / corner)
    events.update(range_events(folder / "range" / corner))
    check = back_to_back_check(folder / "range_b2b" / corner)
    for event in events.values():
        model_cm, model_od = event.model_at_ready_mv()
        say(f"  {event.name}: cm {event.cm.describe()}, residual {event.cm.residual_mv:.3f} mV; "
            f"at ready bench {event.cm_at_ready_mv:.3f} mV, model {model_cm:.3f} mV")
        say(f"  {event.name}: od {event.od.describe()}; at ready bench {event.od_at_ready_mv:.4f} mV, "
            f"model {model_od:.4f} mV")
    return events, check


# Record

@dataclasses.dataclass
class Ready:
    cycle: int
    time_ns: float
    kind: str
    cm_mv: float
    od_mv: float
    bound_mv: float
    crowded: bool = False

    @property
    def error_mv(self):
        """The bound after back-to-back range changes, where the signed sum is not reliable."""
        if self.crowded:
            return self.bound_mv
        return max(self.cm_mv, self.od_mv)


def ready_kind(cycle, ready_ns):
    """Name of the last event before a ready rise."""
    changes = [value for time_ns, value in cycle.range_edges if time_ns < ready_ns]
    if not changes:
        return "wake_2m" if cycle.wake_range else "wake_1m"
    return "up" if changes[-1] else "down"


def settling_at(cycle, ready_ns, events):
    """Error at a ready rise from the wake-up and every range change since, in mV.

    The parts add with their signs, as for a linear settling, and the bound adds their
    magnitudes. The power-down before the wake-up clears what came before it, since its
    clamps pull every output and bias node down.
    """
    parts = [("wake_2m" if cycle.wake_range else "wake_1m", cycle.wake_ns)]
    parts += [("up" if value else "down", time_ns) for time_ns, value in cycle.range_edges
              if time_ns < ready_ns]
    cm = od = cm_bound = od_bound = 0.0
    for name, time_ns in parts:
        age = (ready_ns - time_ns) * 1e-9
        if age < JUDGED_FRACTION * events[name].ready_age:
            raise RecordError(f"cycle {cycle.index}: ready at {ready_ns} ns reads the {name} fit at "
                              f"{age * 1e9:.0f} ns, younger than the bench's own ready")
        cm_part = float(events[name].cm.error(age))
        od_part = float(events[name].od.error(age))
        cm += cm_part
        od += od_part
        cm_bound += abs(cm_part)
        od_bound += abs(od_part)
    return 1e3 * abs(cm), 1e3 * abs(od), 1e3 * max(cm_bound, od_bound)


def crowded(cycle, ready_ns, events):
    """Whether a range change before a ready rise followed the previous one within its fit's delay."""
    changes = [(time_ns, "up" if value else "down") for time_ns, value in cycle.range_edges
               if time_ns < ready_ns]
    return any((later - earlier) * 1e-9 < events[name].cm.delay
               for (earlier, name), (later, _) in zip(changes, changes[1:]))


def record_corner(cycles, events):
    readies = []
    for cycle in cycles:
        for ready_ns in cycle.ready_ns:
            cm_mv, od_mv, bound_mv = settling_at(cycle, ready_ns, events)
            readies.append(Ready(cycle.index, ready_ns, ready_kind(cycle, ready_ns), cm_mv, od_mv, bound_mv,
                                 crowded(cycle, ready_ns, events)))
    return readies


def worst(readies, measure=lambda ready: ready.error_mv):
    """Ready rise with the largest error, the earliest of equals."""
    best = None
    for ready in readies:
        if best is None or measure(ready) > measure(best):
            best = ready
    return best


def event_counts(cycles):
    """Events of each kind over the burst."""
    counts = {
        "cycles": len(cycles),
        "wake_1m": sum(1 for cycle in cycles if cycle.wake_ns is not None and not cycle.wake_range),
        "wake_2m": sum(1 for cycle in cycles if cycle.wake_ns is not None and cycle.wake_range),
        "down": sum(1 for cycle in cycles for _, value in cycle.range_edges if not value),
        "up": sum(1 for cycle in cycles for _, value in cycle.range_edges if value),
        "range_during_wake": sum(1 for cycle in cycles if cycle.range_during_wake),
        "short_power_down": sum(1 for cycle in cycles if cycle.wake_ns is not None and cycle.short_power_down),
        "wake_cut_short": sum(1 for cycle in cycles if cycle.wake_cut_short),
        "clock_stopped": sum(1 for cycle in cycles if cycle.clock_stopped),
        "ready": sum(len(cycle.ready_ns) for cycle in cycles),
    }
    return counts


COUNT_LABELS = [
    ("cycles", "Cycles"),
    ("wake_1m", "Wake-ups in the 1 MHz range"),
    ("wake_2m", "Wake-ups in the 2 MHz range"),
    ("down", "Range changes 2 to 1 MHz"),
    ("up", "Range changes 1 to 2 MHz"),
    ("range_during_wake", "Wake-ups with a range change before ready"),
    ("short_power_down", "Power-downs with pd_req high for less than 8 cycles"),
    ("wake_cut_short", "Wake-ups cut short by a power-down"),
    ("clock_stopped", "Power-downs with the clock stopped"),
    ("ready", "Ready rises"),
]


def poor_fits(corner_events_):
    """Fits too far from their waveform for the record to decide."""
    found = []
    for corner, events in corner_events_.items():
        for name, event in events.items():
            for output, fit in (("common mode", event.cm), ("differential", event.od)):
                if fit.residual_mv > RESIDUAL_FAIL_MV:
                    found.append(f"{corner} {name} {output}: residual {fit.residual_mv:.3f} mV")
    return found


# Output

DOC_HEADER = """# Burst record

This file is generated by `scripts/burst_record.py` from the output of `make burst-record`,
run on {date}. Edit the script or rerun the target, never this file. The table of every
cycle is in burst_record.csv beside it.

The sequencer raises ready 40 cycles after wake-up and 16 cycles after a range change,
and a later load never shortens the time left. This record checks those counts over a
long burst against the settling of the section. Each cycle powers the section down,
wakes it and changes its range at random times, from seed {seed}. Some power-downs stop
the clock in the same cycle as pd_req rises, as the radio does.

## Method

The times come from the sequencer RTL. The burst testbench (tb/snogmc_seq_burst_tb.sv)
runs rtl/snogmc_seq.sv in Icarus under the seeded stimulus and logs every edge of pd_req,
rng_req, pd, pre, rng and ready, so no count is taken from anywhere else.

The settling comes from the transistor benches system (wake-up in the 1 MHz range),
range (wake-up in the 2 MHz range and a range change each way) and range_b2b (wake-up in
the 2 MHz range, then three changes back to back), run at every corner by

    signoff sim signoff/snogmc.toml system range range_b2b --corner CORNER --out build/records/burst_CORNER

All three simulate the whole IP from the capacitance-extracted layouts of gm, GmQ, the bias and
wake cells and the routed sequencer, without mismatch.
The system bench carries an in-band tone, so its steady response (the tone and its second
and third harmonics) is taken out of both outputs first. Each event's error against its
final value is then fitted, for the output common mode and the differential output, to a
delay plus one exponential, or a sum of two where one misses the waveform by more than
{limit:.1f} mV. The delay is half the age at which the bench's own ready rose after the
event, and each amplitude is the fitted error at the delay. A fit is judged from 0.9 of
that age on, and no ready rise of the burst reads it at a younger age. The errors at ready
below are therefore figures of the model fitted to the transistor benches, not of a
transistor run of the burst.

At every ready rise, the error is the sum of the fitted errors of the wake-up and of every
range change since, each at its own age, with its sign. Range changes are back to back
when one follows the previous one within the delay of that one's fit. The signed sum is
not reliable there (see the limits below), so a ready rise after changes back to back
takes the bound instead, which adds the magnitudes of every part. As in row range_ready,
the error is the larger of the common-mode and differential parts, and it must be at most
{limit_ready:.0f} mV. A fit whose residual is over {fail:.0f} mV leaves the record undecided, and the
target then fails.

The range_b2b bench checks the bound at every corner. Its three changes (down, up two
cycles later and down four cycles after that, as in the burst's worst cycles) are
simulated in transistors, and the error when ready rises must not exceed the record's
figure for the same changes by more than the residuals of their fits. Otherwise the
target fails.

A power-down clears every earlier event from the sum, because its clamps pull the output
and bias nodes to ground within tens of nanoseconds, and pd stays high for at least two
clock edges after the release. The shortest power-down in the burst lasted {shortest:.1f}
cycles from the rise of pd_req to the fall of pd.

"""

DOC_LIMITS = """## Limits of the record

The sum with signs assumes that the settling of the output is linear once it is within
tens of millivolts of its final value. The bound adds the magnitudes instead, which holds
whatever the signs.

Each fit starts from a settled section. A change that the next one follows within its
delay has not settled when the next one switches slice B back, so the section does not
add their fitted responses. The second change takes back part of the kick that the first
put on the bias lines, and the first then settles at the speed of the range that the
second selects. The signed sum can then be too large or too small and even of the wrong
sign, which is why those ready rises take the bound. The transistor check above covers
one pattern at every corner, and a miss of the bound is confirmed with a transistor run
of that cycle.

The benches run without mismatch, so the differential output moves by microvolts only,
except for the wake-up in the 1 MHz range, whose fit carries the transient of the system
bench's tone. The input is otherwise taken at vcm, as in the range benches. Every bench
starts from a power-down that lasts through reset, so the clearing of the history by a
short power-down is taken from the clamps' strength, not simulated.
"""


def format_fit(fit):
    if fit.kind == "none":
        return f"below {FLOOR_V * 1e6:.0f} uV"
    return ", ".join(f"{1e3 * amplitude:.3g} mV / {1e9 * tau:.0f} ns"
                     for amplitude, tau in zip(fit.amplitudes, fit.taus))


def write_markdown(path, date, seed, corner_events_, corner_readies, corner_checks, counts, shortest, runs):
    lines = [DOC_HEADER.format(date=date, seed=seed, limit=RESIDUAL_LIMIT_MV, fail=RESIDUAL_FAIL_MV,
                               limit_ready=LIMIT_MV, shortest=shortest).rstrip(), ""]

    # Fits
    lines += ["## Fitted settling", "",
              "Each fit lists its terms as the amplitude at the delay and the time constant.",
              "The residual is the largest difference from the transistor waveform at any age",
              "at which the record reads the fit. The last two columns compare the bench's own",
              "error when its ready rose with the fit at the same age, as a check. For the",
              "wake-up in the 1 MHz range, that error is taken after the tone is removed, so it",
              "is smaller than the figure that the system bench prints.", ""]
    for corner, events in corner_events_.items():
        lines += [f"### {corner}", "",
                  "| Event | Output | Delay (ns) | Fit | Residual (mV) | Bench at ready (mV) | Fit at ready (mV) |",
                  "|---|---|---|---|---|---|---|"]
        for name, event in events.items():
            model_cm, model_od = event.model_at_ready_mv()
            for output, fit, bench, model in (("common mode", event.cm, event.cm_at_ready_mv, model_cm),
                                              ("differential", event.od, event.od_at_ready_mv, model_od)):
                delay = f"{1e9 * fit.delay:.0f}" if fit.kind != "none" else "-"
                residual = f"{fit.residual_mv:.3f}" if fit.kind != "none" else "-"
                lines.append(f"| {EVENTS[name]} | {output} | {delay} | {format_fit(fit)} | {residual} | "
                             f"{bench:.3f} | {model:.3f} |")
        lines.append("")

    # Results
    lines += ["## Results", "",
              "The events are the same at every corner, since their times come from the RTL.",
              "A miss is a ready rise whose error is over the limit.", ""]
    for corner, readies in corner_readies.items():
        top = worst(readies)
        top_bound = worst(readies, lambda ready: ready.bound_mv)
        misses = [ready for ready in readies if ready.error_mv > LIMIT_MV]
        lines += [f"### {corner}", "", "| Item | Value |", "|---|---|"]
        for key, label in COUNT_LABELS:
            lines.append(f"| {label} | {counts[key]} |")
        lines += [
            f"| Worst error at ready (mV) | {top.error_mv:.2f} |",
            f"| Its cycle and event | {top.cycle}, {EVENTS[top.kind]} at {top.time_ns / 1e3:.3f} us |",
            f"| Worst bound, magnitudes added (mV) | {top_bound.bound_mv:.2f} (cycle {top_bound.cycle}) |",
            f"| Misses over {LIMIT_MV:.0f} mV | {len(misses)} |",
            f"| Misses after back-to-back range changes | {sum(1 for ready in misses if ready.crowded)} |",
            ""]
        if misses:
            lines += ["| Cycle | Time (us) | Last event | Back-to-back changes | Error (mV) |",
                      "|---|---|---|---|---|"]
            for ready in misses[:20]:
                lines.append(f"| {ready.cycle} | {ready.time_ns / 1e3:.3f} | {EVENTS[ready.kind]} | "
                             f"{'yes' if ready.crowded else 'no'} | {ready.error_mv:.2f} |")
            if len(misses) > 20:
                lines.append(f"| ... | | {len(misses) - 20} more in burst_record.csv | | |")
            lines.append("")

    # Back-to-back check
    lines += ["## Back-to-back changes in transistors", "",
              "The range_b2b bench's error when ready rises after its three changes back to back, against",
              "the record's figure for the same changes (the bound) and the signed sum. The allowance is",
              "the sum of the residuals of the three changes' fits.", "",
              "| Corner | Bench (mV) | Record (mV) | Signed sum (mV) | Allowance (mV) | Check |",
              "|---|---|---|---|---|---|"]
    for corner, (bench, record, signed, allowance) in corner_checks.items():
        verdict = "holds" if bench <= record + allowance and bench <= LIMIT_MV else "fails"
        lines.append(f"| {corner} | {bench:.2f} | {record:.2f} | {signed:.2f} | {allowance:.3f} | {verdict} |")
    lines.append("")

    lines += [DOC_LIMITS.rstrip(), "", "## Runs", "",
              "| Corner | Run folder |", "|---|---|"]
    lines += [f"| {corner} | {runs}/burst_{corner} |" for corner in corner_events_]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_csv(path, date, cycles, corner_readies):
    corners = list(corner_readies)
    crowded_cycles = {ready.cycle for ready in corner_readies[corners[0]] if ready.crowded}
    by_cycle = {corner: {} for corner in corners}
    for corner, readies in corner_readies.items():
        for ready in readies:
            best = by_cycle[corner].get(ready.cycle)
            if best is None or ready.error_mv > best.error_mv:
                by_cycle[corner][ready.cycle] = ready
    with open(path, "w", newline="") as output:
        output.write(f"# Generated by scripts/burst_record.py (make burst-record) on {date}; "
                     "errors in mV at the worst ready rise of each cycle, from the fitted model\n")
        writer = csv.writer(output, lineterminator="\n")
        writer.writerow(["cycle", "start_us", "power_down_cycles", "clock_stopped", "wake_range_mhz",
                         "range_changes", "range_during_wake", "wake_cut_short", "ready_rises", "back_to_back"]
                        + [f"{corner}_mv" for corner in corners] + ["missed_at"])
        for cycle in cycles:
            row = [cycle.index, f"{cycle.start_ns / 1e3:.3f}",
                   "" if cycle.power_down_cycles is None else f"{cycle.power_down_cycles:.1f}",
                   int(cycle.clock_stopped), "" if cycle.wake_ns is None else (2 if cycle.wake_range else 1),
                   len(cycle.range_edges), int(cycle.range_during_wake), int(cycle.wake_cut_short),
                   len(cycle.ready_ns), int(cycle.index in crowded_cycles)]
            missed = []
            for corner in corners:
                ready = by_cycle[corner].get(cycle.index)
                row.append("" if ready is None else f"{ready.error_mv:.3f}")
                if ready is not None and ready.error_mv > LIMIT_MV:
                    missed.append(corner)
            row.append(" ".join(missed))
            writer.writerow(row)


# Commands

def command_stimulus(arguments):
    changes = make_stimulus(arguments.seed, arguments.cycles)
    write_stimulus(changes, arguments.output)
    say(f"{len(changes)} changes over {arguments.cycles} cycles from seed {arguments.seed} "
        f"written to {arguments.output}")
    return 0


def command_record(arguments):
    say(f"reading the sequencer log {arguments.log}")
    cycles = find_cycles(read_log(arguments.log))
    counts = event_counts(cycles)
    say(f"{counts['cycles']} cycles, {counts['ready']} ready rises")
    if counts["cycles"] < arguments.min_cycles:
        raise RecordError(f"only {counts['cycles']} cycles, at least {arguments.min_cycles} needed")
    shortest = min(cycle.power_down_cycles for cycle in cycles if cycle.wake_ns is not None)

    corner_events_ = {}
    corner_readies = {}
    corner_checks = {}
    for corner in arguments.corners:
        events, check = corner_events(arguments.runs, corner)
        corner_events_[corner] = events
        record, signed, allowance = check_back_to_back(check, events)
        corner_checks[corner] = (check.error_mv, record, signed, allowance)
        say(f"{corner}: back-to-back changes, bench {check.error_mv:.3f} mV, record {record:.3f} mV "
            f"(signed sum {signed:.3f} mV, allowance {allowance:.3f} mV)")
        readies = record_corner(cycles, events)
        corner_readies[corner] = readies
        top = worst(readies)
        misses = sum(1 for ready in readies if ready.error_mv > LIMIT_MV)
        say(f"{corner}: worst error at ready {top.error_mv:.3f} mV in cycle {top.cycle} "
            f"({top.kind}), {misses} misses")

    write_markdown(arguments.output, arguments.date, arguments.seed, corner_events_, corner_readies,
                   corner_checks, counts, shortest, arguments.runs)
    write_csv(arguments.csv, arguments.date, cycles, corner_readies)
    say(f"wrote {arguments.output} and {arguments.csv}")

    status = 0
    for line in poor_fits(corner_events_):
        say(f"FAIL fit residual over {RESIDUAL_FAIL_MV:.0f} mV: {line}")
        status = 1
    for corner, readies in corner_readies.items():
        misses = sum(1 for ready in readies if ready.error_mv > LIMIT_MV)
        if misses:
            say(f"FAIL {corner}: {misses} ready rises over {LIMIT_MV:.0f} mV")
            status = 1
    for corner, (bench, record, _, allowance) in corner_checks.items():
        if bench > LIMIT_MV:
            say(f"FAIL {corner}: back-to-back changes in the range_b2b bench, {bench:.3f} mV at ready")
            status = 1
        if bench > record + allowance:
            say(f"FAIL {corner}: back-to-back changes in the range_b2b bench, {bench:.3f} mV at ready "
                f"against {record:.3f} + {allowance:.3f} mV from the record")
            status = 1
    say("PASS" if status == 0 else "record written with failures")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    stimulus = commands.add_parser("stimulus", help="write the seeded burst for the testbench")
    stimulus.add_argument("--seed", type=int, required=True)
    stimulus.add_argument("--cycles", type=int, required=True)
    stimulus.add_argument("-o", "--output", required=True)

    record = commands.add_parser("record", help="fit the benches and write the record")
    record.add_argument("--log", required=True, help="edge log of the burst testbench")
    record.add_argument("--runs", required=True, help="folder holding burst_CORNER runs")
    record.add_argument("--corners", nargs="+", default=CORNERS)
    record.add_argument("--seed", type=int, required=True)
    record.add_argument("--min-cycles", type=int, default=1000)
    record.add_argument("--date", required=True)
    record.add_argument("-o", "--output", required=True)
    record.add_argument("--csv", required=True)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "stimulus":
            return command_stimulus(arguments)
        return command_record(arguments)
    except RecordError as error:
        print(f"burst_record: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
