"""snogmc section model"""

import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return float(value)


def _checked(parameters):
    for field in fields(parameters):
        setattr(parameters, field.name, _finite(field.name, getattr(parameters, field.name)))


@dataclass
class Transconductor:
    """One differential transconductor in half-circuit form.

    The ports are the input (1) and the output (2). Currents flow into the
    ports, voltages are half the differential voltage, and s = j 2 pi f:

        y11 = s c_in
        y12 = -s c_fb
        y21 = -gm exp(-s tau) + s c_fb
        y22 = g_out + s c_out

    gm is the transconductance of one input device, so an integrator of this
    transconductor on C a side has its unity gain at gm / C. tau is the excess
    delay of the folded cascode, whose phase lag grows in proportion to
    frequency with a flat magnitude well past the cutoffs. The output current follows
    i(v) = gm v + a3 v^3 for a half-circuit input v, and the input-referred
    noise density of the differential input is
    S(f) = noise_white (1 + noise_corner / f) in V^2/Hz.
    """

    gm: float
    tau: float
    g_out: float
    c_in: float
    c_out: float
    c_fb: float
    a3: float
    noise_white: float
    noise_corner: float

    def __post_init__(self):
        _checked(self)
        if self.gm <= 0:
            raise ValueError(f"gm must be positive: {self.gm}")
        if self.noise_white < 0 or self.noise_corner < 0:
            raise ValueError("noise densities must not be negative")

    def admittance(self, s):
        """Return y11, y12, y21, y22 at the complex frequency s."""
        s = np.asarray(s, dtype=complex)
        y11 = s * self.c_in
        y12 = -s * self.c_fb
        y21 = -self.gm * np.exp(-s * self.tau) + s * self.c_fb
        y22 = self.g_out + s * self.c_out
        return y11, y12, y21, y22

    def noise_density(self, frequency):
        """Return the input-referred noise density in V^2/Hz."""
        frequency = np.asarray(frequency, dtype=float)
        return self.noise_white * (1 + self.noise_corner / frequency)


@dataclass
class Passives:
    """Node loads, source and temperature of one section, a side.

    c_a and c_b are the whole capacitance from node A and node B to ground
    outside the transconductors (capacitor, wire, wake cell and, on node B,
    the next stage). g_a and g_b are the conductances that the wake cell
    leaves on them. The input is driven through source_resistance a side.
    Of c_a, the part capacitor_a sits behind the series resistor series_a,
    and likewise on node B, so that a node's admittance is

        Y = s (c - capacitor) + s capacitor / (1 + s series capacitor)

    whose phase lead of about w series capacitor^2 / c cancels the
    transconductors' excess delay.
    """

    c_a: float
    c_b: float
    g_a: float
    g_b: float
    source_resistance: float
    temperature: float
    capacitor_a: float = 0.0
    capacitor_b: float = 0.0
    series_a: float = 0.0
    series_b: float = 0.0

    def __post_init__(self):
        _checked(self)
        if self.c_a <= 0 or self.c_b <= 0:
            raise ValueError("node capacitances must be positive")
        if self.source_resistance < 0 or self.temperature <= 0:
            raise ValueError("source resistance and temperature out of range")
        if not (0 <= self.capacitor_a <= self.c_a and 0 <= self.capacitor_b <= self.c_b):
            raise ValueError("series capacitors must lie within the node capacitances")
        if self.series_a < 0 or self.series_b < 0:
            raise ValueError("series resistances must not be negative")

    def node_admittance(self, s):
        """Return the admittances of node A and node B at the complex frequencies s."""
        s = np.asarray(s, dtype=complex)
        nodes = []
        for total, capacitor, series, conductance in (
                (self.c_a, self.capacitor_a, self.series_a, self.g_a),
                (self.c_b, self.capacitor_b, self.series_b, self.g_b)):
            nodes.append(conductance + s * (total - capacitor) + s * capacitor / (1 + s * series * capacitor))
        return nodes


# Nodes of the half circuit: the input gate G, node A and node B (the output)
GATE, NODE_A, NODE_B = 0, 1, 2

# Each transconductor's input node and sign, then its output node and sign
CONNECTIONS = {
    "gm1": (GATE, +1, NODE_A, +1),
    "gmq": (NODE_A, +1, NODE_A, -1),
    "gm4": (NODE_B, +1, NODE_A, -1),
    "gm3": (NODE_A, +1, NODE_B, +1),
}


class Filter:
    """Figures read off a filter's response and output noise density."""

    def response(self, frequency):
        raise NotImplementedError

    def noise_density(self, frequency):
        raise NotImplementedError

    def gain_db(self):
        """Return the DC gain in dB, finite OTA gain included."""
        return float(20 * np.log10(abs(self.response(0.0)[0])))

    def cutoff(self, reference=10e3, low=1e4, high=1e9):
        """Return the frequency where |H| falls 3 dB below |H(reference)|."""
        level = abs(self.response(reference)[0]) / math.sqrt(2)
        grid = np.logspace(math.log10(low), math.log10(high), 2001)
        magnitude = abs(self.response(grid))
        below = np.nonzero(magnitude < level)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("no -3 dB crossing in the searched band")

        # Bisect in log frequency between the last grid point above and the first below
        lower, upper = math.log10(grid[below[0] - 1]), math.log10(grid[below[0]])
        for _ in range(60):
            middle = (lower + upper) / 2
            if abs(self.response(10 ** middle)[0]) >= level:
                lower = middle
            else:
                upper = middle
        return 10 ** ((lower + upper) / 2)

    def peaking_db(self, reference=10e3, low=1e4, high=1e8):
        """Return the largest gain above |H(reference)| in dB, zero for none."""
        grid = np.logspace(math.log10(low), math.log10(high), 4001)
        peak = float(np.max(abs(self.response(grid))))
        return max(0.0, 20 * math.log10(peak / abs(self.response(reference)[0])))

    def noise_rms(self, low, high, points=400):
        """Return the output noise integrated from low to high, in Vrms."""
        if not 0 < low < high:
            raise ValueError("noise band must be increasing and positive")
        frequency = np.logspace(math.log10(low), math.log10(high), points)
        density = self.noise_density(frequency)
        return math.sqrt(float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency))))

    def attenuation_db(self, frequency, reference=10e3):
        """Return the loss at frequency below the in-band gain at reference, in dB."""
        return float(20 * np.log10(abs(self.response(reference)[0]) / abs(self.response(frequency)[0])))


class Section(Filter):
    """The four-transconductor biquad with its node loads.

    The nodal equations of the half circuit are Y(s) V = J, with V the
    voltages of G, A and B. A transconductor whose input sits on node i with
    sign a and whose output sits on node o with sign b adds y11 to Y[i, i],
    y22 to Y[o, o], a b y21 to Y[o, i] and a b y12 to Y[i, o]. With ideal
    transconductors this reduces to

        H(s) = gm1 gm3 / ((s C_A + G_A + gmq)(s C_B + G_B) + gm3 gm4)

    where C_A, G_A, C_B and G_B gather each node's capacitors, wake load and
    the transconductors' own port admittances, so w0^2 = gm3 gm4 / (C_A C_B)
    and Q = sqrt(gm3 gm4 C_A / C_B) / gmq.
    """

    def __init__(self, transconductors, passives):
        missing = set(CONNECTIONS) - set(transconductors)
        if missing:
            raise ValueError(f"transconductors missing: {sorted(missing)}")
        for name in CONNECTIONS:
            if not isinstance(transconductors[name], Transconductor):
                raise ValueError(f"{name} is not a Transconductor")
        if not isinstance(passives, Passives):
            raise ValueError("passives missing")
        self.transconductors = {name: transconductors[name] for name in CONNECTIONS}
        self.passives = passives

    def nodal_matrix(self, s):
        """Return Y(s), shape (..., 3, 3), for the complex frequencies s."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        passives = self.passives
        matrix = np.zeros(s.shape + (3, 3), dtype=complex)

        # Add the node loads
        load_a, load_b = passives.node_admittance(s)
        matrix[..., NODE_A, NODE_A] += load_a
        matrix[..., NODE_B, NODE_B] += load_b

        # Add the transconductors
        for name, (node_in, sign_in, node_out, sign_out) in CONNECTIONS.items():
            y11, y12, y21, y22 = self.transconductors[name].admittance(s)
            sign = sign_in * sign_out
            matrix[..., node_in, node_in] += y11
            matrix[..., node_out, node_out] += y22
            matrix[..., node_out, node_in] += sign * y21
            matrix[..., node_in, node_out] += sign * y12

        # Drive the gate through the source resistance
        # An ideal source fixes the gate instead, so its row becomes V_G = source.
        if passives.source_resistance:
            matrix[..., GATE, GATE] += 1 / passives.source_resistance
        else:
            matrix[..., GATE, :] = (1, 0, 0)
        return matrix

    def _solve(self, s, currents):
        matrix = self.nodal_matrix(s)
        return np.linalg.solve(matrix, currents[..., None])[..., 0]

    def node_voltages(self, frequency, source=1.0):
        """Return the phasors of G, A and B for a source phasor a side."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        currents = np.zeros(frequency.shape + (3,), dtype=complex)
        resistance = self.passives.source_resistance
        currents[..., GATE] = source / resistance if resistance else source
        return self._solve(s, currents)

    def response(self, frequency):
        """Return H(j 2 pi f), differential output over differential source."""
        return self.node_voltages(frequency)[..., NODE_B]

    def poles(self):
        """Return w0 and Q of the dominant pole pair.

        The pair solves det Y(p) = 0, found by Newton's method from the ideal
        estimate p = w0 (-1 / (2 Q) + j sqrt(1 - 1 / (4 Q^2))). An overdamped
        section has two real poles instead, the second found from det Y(p) / (p - p1)
        starting at w0^2 / p1, and then w0 = sqrt(p1 p2) and Q = w0 / -(p1 + p2).
        """
        loop = self.transconductors["gm3"].gm * self.transconductors["gm4"].gm
        c_a, c_b = self.passives.c_a, self.passives.c_b
        w0 = math.sqrt(loop / (c_a * c_b))
        q = math.sqrt(loop * c_a * c_b) / (c_b * self.transconductors["gmq"].gm)
        damping = min(1 / (2 * q), 0.99)

        def determinant(s):
            return np.linalg.det(self.nodal_matrix(s))[0]

        pole = self._newton(determinant, w0 * complex(-damping, math.sqrt(1 - damping ** 2)))
        if pole.real >= 0:
            raise ValueError(f"dominant poles not stable: {pole}")
        if abs(pole.imag) > abs(pole) * 1e-6:
            return abs(pole), abs(pole) / (-2 * pole.real)

        # Deflate the first real pole and find its partner
        first = pole.real
        second = self._newton(lambda s: determinant(s) / (s - first), complex(w0 ** 2 / first, 0))
        if second.real >= 0 or abs(second.imag) > abs(second) * 1e-6:
            raise ValueError(f"dominant poles not a stable real pair: {first}, {second}")
        natural = math.sqrt(first * second.real)
        return natural, natural / -(first + second.real)

    @staticmethod
    def _newton(function, start):
        pole = start
        for _ in range(100):
            step = abs(pole) * 1e-6
            slope = (function(pole + step) - function(pole - step)) / (2 * step)
            change = function(pole) / slope
            pole -= change
            if abs(change) < abs(pole) * 1e-12:
                return pole
        raise ValueError("dominant poles did not converge")

    def noise_transfer(self, name, frequency):
        """Return the gain from transconductor name's input-referred noise to the output.

        A noise voltage in series with the input of a transconductor whose
        output sits on node o with sign b draws b y21 v_n from node o.
        """
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        node_in, sign_in, node_out, sign_out = CONNECTIONS[name]
        _, _, y21, _ = self.transconductors[name].admittance(s)
        currents = np.zeros(frequency.shape + (3,), dtype=complex)
        currents[..., node_out] = -sign_out * sign_in * y21
        return self._solve(s, currents)[..., NODE_B]

    def noise_density(self, frequency):
        """Return the differential output noise density in V^2/Hz.

        S_out(f) = sum over k of |H_k(f)|^2 S_k(f), plus the source
        resistors' 4 k T (2 R) carried by H(f).
        """
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        total = np.zeros(frequency.shape)
        for name, transconductor in self.transconductors.items():
            total += abs(self.noise_transfer(name, frequency)) ** 2 * transconductor.noise_density(frequency)
        source = 4 * BOLTZMANN * self.passives.temperature * 2 * self.passives.source_resistance
        total += abs(self.response(frequency)) ** 2 * source
        return total

    def third_harmonic(self, frequency, source):
        """Return the output phasors of the fundamental and of the third harmonic.

        A half-circuit input v1 = V cos(w t) on a transconductor gives a third
        harmonic current of a3 V^3 / 4 at 3 w with the phase of V^3. These
        currents are injected where each output sits and carried to node B.
        source is the half-circuit source phasor, complex where a stage before
        this one sets its phase.
        """
        fundamental = self.node_voltages(frequency, source=source)[0]
        s3 = 2j * np.pi * 3 * frequency
        currents = np.zeros((1, 3), dtype=complex)
        for name, (node_in, sign_in, node_out, sign_out) in CONNECTIONS.items():
            drive = sign_in * fundamental[node_in]
            currents[0, node_out] += sign_out * self.transconductors[name].a3 * drive ** 3 / 4
        third = self._solve(np.array([s3]), currents)[0, NODE_B]
        return fundamental[NODE_B], third

    def hd3_dbc(self, frequency, amplitude):
        """Return HD3 in dBc for a differential source of the given peak amplitude."""
        fundamental, third = self.third_harmonic(frequency, amplitude / 2)
        return float(20 * np.log10(abs(third) / abs(fundamental)))


class Cascade(Filter):
    """Sections in series, each driving the next one's input gates.

    Each section's passives already carry the load of the next one on its node
    B, and every section after the first is driven from the node B voltage
    before it, so it takes no source resistance. Then

        H(s) = H_1(s) H_2(s) ...

    the noise of each section passes through the sections after it, and the
    third harmonic that a section makes at 3 w is carried to the output by the
    later sections and summed, in phase, with theirs.
    """

    def __init__(self, sections):
        if len(sections) < 2 or not all(isinstance(section, Section) for section in sections):
            raise ValueError("a cascade takes two or more sections")
        if any(section.passives.source_resistance for section in sections[1:]):
            raise ValueError("only the first section takes a source resistance")
        self.sections = list(sections)

    def response(self, frequency):
        """Return H(j 2 pi f), differential output over differential source."""
        total = np.ones(np.atleast_1d(np.asarray(frequency, dtype=float)).shape, dtype=complex)
        for section in self.sections:
            total = total * section.response(frequency)
        return total

    def stage_response(self, index, frequency):
        """Return the response from the source to the output of section index."""
        total = np.ones(np.atleast_1d(np.asarray(frequency, dtype=float)).shape, dtype=complex)
        for section in self.sections[:index + 1]:
            total = total * section.response(frequency)
        return total

    def noise_density(self, frequency):
        """Return the differential output noise density in V^2/Hz."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        total = np.zeros(frequency.shape)
        for index, section in enumerate(self.sections):
            after = np.ones(frequency.shape)
            for later in self.sections[index + 1:]:
                after = after * abs(later.response(frequency)) ** 2
            total += section.noise_density(frequency) * after
        return total

    def hd3_dbc(self, frequency, amplitude):
        """Return HD3 in dBc at the output for a differential source of the given peak amplitude."""
        source, third = amplitude / 2, 0j
        for section in self.sections:
            carried = section.response(3 * frequency)[0] * third
            source, made = section.third_harmonic(frequency, source)
            third = carried + made
        return float(20 * np.log10(abs(third) / abs(source)))


# Fits of block simulations

def _series(name, values, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} is empty or not a series")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def fit_admittance(frequency, y11, y12, y21, y22, band):
    """Fit gm, tau, g_out, c_in, c_out and c_fb to simulated half-circuit Y.

    gm is -Re y21 and g_out is Re y22 at the lowest frequency. Over the band,
    c_in = Im y11 / w, c_fb = -Im y12 / w, c_out = Im y22 / w, and tau is the
    least-squares solution of arg((s c_fb - y21) / gm) = -w tau.
    """
    frequency = _series("frequency", frequency)
    y11, y12, y21, y22 = (_series(name, values, complex) for name, values in
                          (("y11", y11), ("y12", y12), ("y21", y21), ("y22", y22)))
    if not all(len(values) == len(frequency) for values in (y11, y12, y21, y22)):
        raise ValueError("admittance series differ in length from the frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must increase")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise ValueError("fewer than two frequencies in the fitting band")

    gm = -y21[0].real
    if gm <= 0:
        raise ValueError(f"transconductance is not positive: {gm}")
    omega = 2 * np.pi * frequency[inside]
    c_in = float(np.mean(y11[inside].imag / omega))
    c_fb = float(np.mean(-y12[inside].imag / omega))
    c_out = float(np.mean(y22[inside].imag / omega))
    g_out = float(y22[0].real)
    phase = np.unwrap(np.angle((1j * omega * c_fb - y21[inside]) / gm))
    tau = float(-np.sum(omega * phase) / np.sum(omega ** 2))
    return {"gm": float(gm), "tau": tau, "g_out": g_out, "c_in": c_in, "c_out": c_out, "c_fb": c_fb}


def fit_cubic(voltage, current, span):
    """Fit i(v) = a1 v + a3 v^3 + a5 v^5 for |v| <= span, and return a1 and a3."""
    voltage = _series("voltage", voltage)
    current = _series("current", current)
    if len(voltage) != len(current):
        raise ValueError("voltage and current differ in length")
    inside = np.abs(voltage) <= span
    if inside.sum() < 5:
        raise ValueError("fewer than five points inside the fitting span")
    v = voltage[inside]
    basis = np.stack([v, v ** 3, v ** 5], axis=1)
    (a1, a3, _), *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    return float(a1), float(a3)


def fit_noise(frequency, density):
    """Fit S(f) = white (1 + corner / f) to an input-referred density in V/rtHz.

    The fit is least squares on S weighted by 1 / S, so that every decade counts.
    """
    frequency = _series("frequency", frequency)
    density = _series("density", density)
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError("noise series too short or of unequal length")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ValueError("noise series must be positive")
    spectrum = density ** 2
    basis = np.stack([np.ones_like(frequency), 1 / frequency], axis=1) / spectrum[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white <= 0:
        raise ValueError(f"white noise fit is not positive: {white}")
    return float(white), float(max(flicker, 0.0) / white)


def fc_error_pct(model, transistor):
    """Return the worse range's |model - transistor| / transistor in percent.

    Both arguments map a range name to its -3 dB frequency.
    """
    if not model or set(model) != set(transistor):
        raise ValueError(f"ranges differ: {sorted(model)} against {sorted(transistor)}")
    worst = None
    for name in model:
        fc_model = _finite(f"model fc {name}", model[name])
        fc_transistor = _finite(f"transistor fc {name}", transistor[name])
        if fc_model <= 0 or fc_transistor <= 0:
            raise ValueError(f"fc of {name} must be positive")
        error = abs(fc_model - fc_transistor) / fc_transistor * 100
        worst = error if worst is None else max(worst, error)
    return worst
