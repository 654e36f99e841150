"""The element as a simulated coupler closed by two fitted terminations behind the RF access."""

import re
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
import skrf
from scipy.interpolate import PchipInterpolator

from .reduction import close
from .sparam import CENTRE, FREQUENCIES
from .wrdata import DataError, check_sweep, read

REFERENCE = 50.0
PORTS = 4


# Coupler

def coupler_network(path, frequencies=FREQUENCIES):
    """The coupler's 4-port from a wrdata file with s_1_1 to s_4_4 over frequencies."""
    frequency, vectors = read(path)
    check_sweep(path, frequency, frequencies)

    s = np.zeros((len(frequency), PORTS, PORTS), complex)
    for row in range(PORTS):
        for column in range(PORTS):
            name = f"s_{row + 1}_{column + 1}"
            if name not in vectors:
                raise DataError(f"{path}: no vector {name}")
            if not np.iscomplexobj(vectors[name]):
                raise DataError(f"{path}: {name} has one column, not a real and an imaginary part")
            s[:, row, column] = vectors[name]

    sweep = skrf.Frequency.from_f(frequency, unit="hz")
    return skrf.Network(frequency=sweep, s=s, z0=REFERENCE)


def coupler_at(coupler, frequency):
    """The coupler's (4, 4) S-matrix at one frequency, linear in real and imaginary parts."""
    sweep = coupler.f
    if not sweep[0] <= frequency <= sweep[-1]:
        raise ValueError(f"{frequency / 1e9:g} GHz is outside the coupler's sweep")
    flat = coupler.s.reshape(len(sweep), -1)
    real = [np.interp(frequency, sweep, entry.real) for entry in flat.T]
    imaginary = [np.interp(frequency, sweep, entry.imag) for entry in flat.T]
    return (np.array(real) + 1j * np.array(imaginary)).reshape(PORTS, PORTS)


def element(coupler, load):
    """The element's (n, 2, 2) S-matrix over coupler.f, with the load's reflection matrix on ports II and III."""
    return close(coupler.s, load)


# Terminations

def fit_rc(frequency, admittance):
    """(resistance in ohm, capacitance in F) of the parallel RC nearest to the admittance.

    Least squares over the band: G is the mean of Re(Y) and C minimises the
    squared error of w*C against Im(Y).
    """
    omega = 2 * np.pi * np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    conductance = np.mean(admittance.real)
    if conductance <= 0:
        raise ValueError("the fitted conductance is not positive")
    capacitance = np.sum(omega * admittance.imag) / np.sum(omega**2)
    return 1 / conductance, capacitance


class Pair(NamedTuple):
    """Each bare termination as a parallel RC, and the capacitance between the two drains."""
    resistance_a: float
    capacitance_a: float
    resistance_b: float
    capacitance_b: float
    capacitance_mutual: float


def fit_pair(frequency, admittance):
    """The Pair nearest to an (n, 2, 2) admittance matrix of the bare terminations over the band.

    The capacitance between the drains comes from the off-diagonal terms and is
    taken out of each diagonal before its RC is fitted.
    """
    omega = 2 * np.pi * np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    across = -0.5 * (admittance[:, 0, 1] + admittance[:, 1, 0]).imag
    mutual = np.sum(omega * across) / np.sum(omega**2)
    resistance_a, capacitance_a = fit_rc(frequency, admittance[:, 0, 0] - 1j * omega * mutual)
    resistance_b, capacitance_b = fit_rc(frequency, admittance[:, 1, 1] - 1j * omega * mutual)
    return Pair(resistance_a, capacitance_a, resistance_b, capacitance_b, mutual)


def pair_admittance(frequency, pair):
    """(n, 2, 2) admittance matrix of the bare terminations at da and db against the core's vss.

    The frequency or the fields of pair may be arrays of one length, for a sweep
    over the band or over the gate voltage.
    """
    omega = 2 * np.pi * np.asarray(frequency, float)
    omega, *fields = np.broadcast_arrays(omega, *(np.asarray(value, float) for value in pair))
    resistance_a, capacitance_a, resistance_b, capacitance_b, mutual = (field.ravel() for field in fields)
    omega = omega.ravel()
    admittance = np.empty((len(omega), 2, 2), complex)
    admittance[:, 0, 0] = 1 / resistance_a + 1j * omega * (capacitance_a + mutual)
    admittance[:, 1, 1] = 1 / resistance_b + 1j * omega * (capacitance_b + mutual)
    admittance[:, 0, 1] = admittance[:, 1, 0] = -1j * omega * mutual
    return admittance


def load_reflection(frequency, admittance, inductor, access, reference=REFERENCE):
    """(n, 2, 2) reflection matrix at da and db of the bare terminations behind the access,
    with a drain inductor from each of da and db to the RF ground."""
    impedance = np.linalg.inv(admittance) + access_impedance(frequency, access)
    total = np.linalg.inv(impedance)
    shunt = np.asarray(inductor_admittance(frequency, inductor))
    total[:, 0, 0] += shunt
    total[:, 1, 1] += shunt
    return admittance_to_reflection(total, reference)


# Two-port conversions, one real reference at both ports

def reflection_to_impedance(s, reference=REFERENCE):
    identity = np.eye(np.shape(s)[-1])
    return reference * (identity + s) @ np.linalg.inv(identity - s)


def admittance_to_reflection(admittance, reference=REFERENCE):
    identity = np.eye(np.shape(admittance)[-1])
    return (identity - reference * admittance) @ np.linalg.inv(identity + reference * admittance)


def bare_admittance(frequency, s, access, reference=REFERENCE):
    """(n, 2, 2) admittance of the bare terminations from the termination run's S-matrix at da and db.

    The run holds the access between its ports and the core, so the access
    impedance is taken out of the run's impedance matrix.
    """
    return np.linalg.inv(reflection_to_impedance(s, reference) - access_impedance(frequency, access))


# RF access

@dataclass(frozen=True)
class Access:
    r_da: float
    r_db: float
    r_return: float
    l_return: float


def access_impedance(frequency, access):
    """(n, 2, 2) impedance that the access adds to the terminations' impedance matrix.

    Each drain has its own series resistor, and the return impedance is common
    to both, so it stands on every entry.
    """
    omega = np.atleast_1d(2 * np.pi * np.asarray(frequency, float))
    shared = access.r_return + 1j * omega * access.l_return
    impedance = np.empty((len(omega), 2, 2), complex)
    impedance[:, 0, 0] = access.r_da + shared
    impedance[:, 1, 1] = access.r_db + shared
    impedance[:, 0, 1] = impedance[:, 1, 0] = shared
    return impedance


# Drain inductor

@dataclass(frozen=True)
class Inductor:
    l: float
    q: float
    f0: float

    @property
    def resistance(self):
        return 2 * np.pi * self.f0 * self.l / self.q


def inductor_admittance(frequency, inductor):
    """The lumped ind_drain model: L in series with a resistance fixed at its f0 value."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    return 1 / (inductor.resistance + 1j * omega * inductor.l)


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


def spice_number(text):
    """A SPICE value such as 255p, 1.5meg or 90e9. Letters after a known suffix are units."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"'{text}' is not a SPICE number")
    mantissa, suffix = match.groups()
    return float(mantissa) * SUFFIXES.get((suffix or "").lower(), 1.0)


def logical_lines(path, inline_comments=False):
    """(line number, text) of a SPICE file with + continuations joined and comment lines dropped.

    With inline_comments, whatever follows ; or $ on a line is dropped as well, as the
    project's hand-written files need. Magic's netlists carry no inline comments.
    """
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if inline_comments:
            line = re.split(r"[;$]", line)[0]
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DataError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def subckt_line(path, name):
    """The .subckt line of one subcircuit with its + continuations joined and comments removed."""
    for _, line in logical_lines(path, inline_comments=True):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return line
    raise DataError(f"{path}: no .subckt {name}")


def subckt_defaults(path, name, keys):
    """{key: value} of the default parameters of one subcircuit, each a SPICE number."""
    line = subckt_line(path, name)
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line)
    parameters = {key.lower(): value for key, value in pairs}

    values = {}
    for key in keys:
        if key not in parameters:
            raise DataError(f"{path}: {name} has no default {key}")
        try:
            values[key] = spice_number(parameters[key])
        except ValueError:
            raise DataError(f"{path}: {name} {key}={parameters[key]} is not a number") from None
    return values


def read_inductor(path):
    """The default parameters of .subckt ind_drain in a SPICE file."""
    return Inductor(**subckt_defaults(path, "ind_drain", ("l", "q", "f0")))


def read_access(path):
    """The default parameters of .subckt access in a SPICE file."""
    values = subckt_defaults(path, "access", ("r_da", "r_db", "r_return", "l_return"))
    negative = [key for key, value in values.items() if value < 0]
    if negative:
        raise DataError(f"{path}: access {', '.join(negative)} is negative")
    return Access(**values)


# Gate voltage

class GateInterpolation:
    """R and C of one termination between the codes' gate voltages.

    Monotone cubic (PCHIP) in log(R) and in C against the gate voltage, so
    the curve never overshoots the simulated codes.
    """

    def __init__(self, gates, resistances, capacitances):
        gates = np.asarray(gates, float)
        resistances = np.asarray(resistances, float)
        capacitances = np.asarray(capacitances, float)
        if not gates.shape == resistances.shape == capacitances.shape or gates.ndim != 1:
            raise ValueError("gates, resistances and capacitances must be 1-D and of one length")
        if len(gates) < 2:
            raise ValueError("at least two gate voltages are needed")
        if np.any(resistances <= 0):
            raise ValueError("a resistance is not positive")

        order = np.argsort(gates)
        gates = gates[order]
        if np.any(np.diff(gates) == 0):
            raise ValueError("a gate voltage is repeated")
        self.gates = gates
        self.log_resistance = PchipInterpolator(gates, np.log(resistances[order]), extrapolate=False)
        self.capacitance = PchipInterpolator(gates, capacitances[order], extrapolate=False)

    @property
    def lowest(self):
        return self.gates[0]

    @property
    def highest(self):
        return self.gates[-1]

    def __call__(self, gate):
        gate = np.asarray(gate, float)
        if np.any(gate < self.lowest) or np.any(gate > self.highest):
            raise ValueError(f"a gate voltage is outside {self.lowest:g} to {self.highest:g} V")
        return np.exp(self.log_resistance(gate)), self.capacitance(gate)


class PairInterpolation:
    """Both terminations and the capacitance between the drains, between the codes' gate voltages.

    Each termination follows its own gate, and the capacitance between the drains
    the mean of the two. A sweep sets both gates to one voltage.
    """

    def __init__(self, gates_a, gates_b, pairs):
        fields = Pair(*np.asarray(pairs, float).T)
        self.termination_a = GateInterpolation(gates_a, fields.resistance_a, fields.capacitance_a)
        self.termination_b = GateInterpolation(gates_b, fields.resistance_b, fields.capacitance_b)
        mean = 0.5 * (np.asarray(gates_a, float) + np.asarray(gates_b, float))
        order = np.argsort(mean)
        if np.any(np.diff(mean[order]) == 0):
            raise ValueError("a gate voltage is repeated")
        self.mutual = PchipInterpolator(mean[order], fields.capacitance_mutual[order], extrapolate=False)
        self.lowest = max(self.termination_a.lowest, self.termination_b.lowest, mean[order][0])
        self.highest = min(self.termination_a.highest, self.termination_b.highest, mean[order][-1])

    def __call__(self, gate):
        gate = np.asarray(gate, float)
        if np.any(gate < self.lowest) or np.any(gate > self.highest):
            raise ValueError(f"a gate voltage is outside {self.lowest:g} to {self.highest:g} V")
        resistance_a, capacitance_a = self.termination_a(gate)
        resistance_b, capacitance_b = self.termination_b(gate)
        return Pair(resistance_a, capacitance_a, resistance_b, capacitance_b, self.mutual(gate))


def s21_against_gate(coupler, interpolation, inductor, access, gates, frequency=CENTRE):
    """Complex S21 of the element at one frequency with both gates at each voltage in gates."""
    gates = np.asarray(gates, float)
    pair = interpolation(gates.ravel())
    load = load_reflection(frequency, pair_admittance(frequency, pair), inductor, access)
    s = np.broadcast_to(coupler_at(coupler, frequency), (gates.size, PORTS, PORTS))
    return close(s, load)[:, 1, 0].reshape(gates.shape)


def am_slope(coupler, interpolation, inductor, access, gate, frequency=CENTRE, step=1e-3):
    """(1/|S21|) d|S21|/dVg in 1/V at one gate voltage, by a central difference."""
    # The difference turns one-sided at the ends of the span, because the
    # interpolations hold nothing past the outer codes' gate voltages.
    below = max(gate - step, interpolation.lowest)
    above = min(gate + step, interpolation.highest)

    s21 = s21_against_gate(coupler, interpolation, inductor, access, [below, gate, above], frequency)
    magnitude = np.abs(s21)
    return (magnitude[2] - magnitude[0]) / (above - below) / magnitude[1]
