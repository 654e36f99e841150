"""The element as a simulated coupler closed by two fitted terminations."""

import re
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.interpolate import PchipInterpolator

from .reduction import terminate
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


def element(coupler, gamma_a, gamma_b):
    """The element's (n, 2, 2) S-matrix over coupler.f, termination A on port II and B on III."""
    return terminate(coupler.s, gamma_a, gamma_b)


# Terminations

def port_admittance(gamma, reference=REFERENCE):
    return (1 - gamma) / (1 + gamma) / reference


def admittance_reflection(admittance, reference=REFERENCE):
    return (1 - reference * admittance) / (1 + reference * admittance)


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


def termination_admittance(frequency, resistance, capacitance, inductor):
    omega = 2 * np.pi * np.asarray(frequency, float)
    return 1 / resistance + 1j * omega * capacitance + inductor_admittance(frequency, inductor)


def termination_reflection(frequency, resistance, capacitance, inductor, reference=REFERENCE):
    """Gamma of the parallel RC and the drain inductor, against the reference."""
    return admittance_reflection(termination_admittance(frequency, resistance, capacitance, inductor), reference)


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


def subckt_line(path, name):
    """The .subckt line of one subcircuit with its + continuations joined and comments removed."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None

    lines = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return line
    raise DataError(f"{path}: no .subckt {name}")


def read_inductor(path):
    """The default parameters of .subckt ind_drain in a SPICE file."""
    line = subckt_line(path, "ind_drain")
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line)
    parameters = {key.lower(): value for key, value in pairs}

    values = {}
    for key in ("l", "q", "f0"):
        if key not in parameters:
            raise DataError(f"{path}: ind_drain has no default {key}")
        try:
            values[key] = spice_number(parameters[key])
        except ValueError:
            raise DataError(f"{path}: ind_drain {key}={parameters[key]} is not a number") from None
    return Inductor(**values)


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


def s21_against_gate(coupler, interpolation_a, interpolation_b, inductor, gates, frequency=CENTRE):
    """Complex S21 of the element at one frequency with both gates at each voltage in gates."""
    gates = np.asarray(gates, float)
    flat = gates.ravel()

    resistance_a, capacitance_a = interpolation_a(flat)
    resistance_b, capacitance_b = interpolation_b(flat)
    gamma_a = termination_reflection(frequency, resistance_a, capacitance_a, inductor)
    gamma_b = termination_reflection(frequency, resistance_b, capacitance_b, inductor)

    s = np.broadcast_to(coupler_at(coupler, frequency), (len(flat), PORTS, PORTS))
    return terminate(s, gamma_a, gamma_b)[:, 1, 0].reshape(gates.shape)


def am_slope(coupler, interpolation_a, interpolation_b, inductor, gate, frequency=CENTRE, step=1e-3):
    """(1/|S21|) d|S21|/dVg in 1/V at one gate voltage, by a central difference."""
    # The difference turns one-sided at the ends of the span, because the
    # interpolations hold nothing past the outer codes' gate voltages.
    lowest = max(interpolation_a.lowest, interpolation_b.lowest)
    highest = min(interpolation_a.highest, interpolation_b.highest)
    below = max(gate - step, lowest)
    above = min(gate + step, highest)

    s21 = s21_against_gate(coupler, interpolation_a, interpolation_b, inductor, [below, gate, above], frequency)
    magnitude = np.abs(s21)
    return (magnitude[2] - magnitude[0]) / (above - below) / magnitude[1]
