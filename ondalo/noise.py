"""Gate noise of the control path from the noise deck, and its conversion to AM noise."""

import re
from pathlib import Path

import numpy as np

from .wrdata import DataError, read

CODES = (1, 8, 14)
BAND = (10.0, 10e6)
SPOT = 1e3

# deck instance of each control-path cell
INSTANCES = {"dac": "xdac", "buffer": "xbuf", "gatenet": "xgn"}

# Kit devices are subcircuits, and the extraction adds plain resistors (Rfloat).
NOISY = "xr"
RESISTOR = "resistor"


# Gate noise

def read_gate_noise(folder, codes=CODES):
    """{code: (frequency, density at the gate in V/rtHz)} from noise_codeK.txt."""
    spectra = {}
    for code in codes:
        path = Path(folder) / f"noise_code{code}.txt"
        frequency, vectors = read(path, complex_values=False)
        if "onoise_spectrum" not in vectors:
            raise DataError(f"{path}: no vector onoise_spectrum")
        if np.any(np.diff(frequency) <= 0):
            raise DataError(f"{path}: the frequencies do not rise")
        if frequency[0] > BAND[0] * (1 + 1e-6) or frequency[-1] < BAND[1] * (1 - 1e-6):
            raise DataError(f"{path}: the sweep does not cover {BAND[0]:g} Hz to {BAND[1]:g} Hz")
        spectra[code] = (frequency, vectors["onoise_spectrum"])
    return spectra


def integrated_noise(frequency, density):
    """RMS voltage over the sweep, each segment integrated as a power law, as ngspice does."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    low, high = power[:-1], power[1:]
    ratio = frequency[1:] / frequency[:-1]
    area = 0.5 * (low + high) * (frequency[1:] - frequency[:-1])

    # power-law segments, where both ends make noise
    law = (low > 0) & (high > 0)
    exponent = np.zeros_like(low)
    exponent[law] = np.log(high[law] / low[law]) / np.log(ratio[law])
    rise = exponent + 1
    sloped = law & (np.abs(rise) > 1e-9)
    flicker = law & ~sloped
    start = low * frequency[:-1]
    area[sloped] = start[sloped] * (ratio[sloped] ** rise[sloped] - 1) / rise[sloped]
    area[flicker] = start[flicker] * np.log(ratio[flicker])
    return float(np.sqrt(np.sum(area)))


def spot(frequency, density, at=SPOT):
    """Density at one frequency, interpolated against log frequency."""
    return float(np.interp(np.log(at), np.log(frequency), density))


# Per-device contributions

def read_raw(path):
    """(names, table) of an ngspice ASCII raw file with real vectors, one column a vector."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None

    head, marker, values = text.partition("\nValues:\n")
    if not marker:
        raise DataError(f"{path}: no values")
    counts = dict(re.findall(r"^No\. (Variables|Points): *(\d+)", head, re.MULTILINE))
    if len(counts) != 2:
        raise DataError(f"{path}: no counts of variables and points")
    variables, points = int(counts["Variables"]), int(counts["Points"])

    # The names may hold spaces, so each is read up to its tab.
    names = []
    for line in head.partition("\nVariables:\n")[2].splitlines():
        fields = line.split("\t")
        if len(fields) >= 3:
            names.append(fields[2].lower())
    if len(names) != variables:
        raise DataError(f"{path}: {len(names)} names for {variables} variables")

    try:
        numbers = np.array(values.split(), float)
    except ValueError:
        raise DataError(f"{path}: a value is not a number") from None
    if points == 0 or numbers.size != points * (variables + 1):
        raise DataError(f"{path}: {numbers.size} values for {points} points of {variables} variables")
    table = numbers.reshape(points, variables + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value is not finite")
    return names, table


def netlist_elements(netlist_path, cells=INSTANCES):
    """[(cell, element, model)] of the elements that can make noise in the listed subcircuits."""
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise DataError(f"{netlist_path}: {error.strerror}") from None
    text = re.sub(r"\n\s*\+", " ", text)

    elements = []
    cell = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower() if words[1].lower() in cells else None
        elif keyword == ".ends":
            cell = None
        elif cell and keyword[0] in NOISY:
            bare = [word for word in words[1:] if "=" not in word]
            model = RESISTOR if keyword[0] == "r" else bare[-1].lower()
            elements.append((cell, keyword, model))
    return elements


def device_totals(names):
    """{index: dotted path} of the per-device density vectors, leaving out each device's own sources.

    ngspice names a device's total onoise_<letter>.<path> and each of its sources
    onoise_<letter>.<path>_<source>, so a vector that extends another by an underscore
    is a source.
    """
    paths = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            paths[index] = name[len("onoise_"):]
    known = set(paths.values())
    totals = {}
    for index, path in paths.items():
        cuts = [position for position, character in enumerate(path) if character == "_"]
        if not any(path[:position] in known for position in cuts):
            totals[index] = path.split(".", 1)[1] if "." in path else path
    return totals


def contributions(folder, netlist_path, code, at=SPOT):
    """Rows of (instance, model, density at the gate in V/rtHz at `at`), largest first.

    Every element of the netlist that can make noise has a row, and one that the
    simulation gave no noise vector stands at zero.
    """
    names, table = read_raw(Path(folder) / f"noise_devices_code{code}.raw")
    frequency = table[:, 0]
    totals = device_totals(names)

    rows = []
    for cell, element, model in netlist_elements(netlist_path):
        instance = f"{INSTANCES[cell]}.{element}"
        power = 0.0
        for index, path in totals.items():
            if path == instance or path.startswith(instance + "."):
                power += spot(frequency, table[:, index], at) ** 2
        rows.append((instance, model, float(np.sqrt(power))))
    return sorted(rows, key=lambda row: -row[2])


def share(rows, model="rhigh"):
    """Fraction of the noise power in the rows that comes from one model."""
    total = sum(density ** 2 for _, _, density in rows)
    part = sum(density ** 2 for _, name, density in rows if name == model)
    return part / total if total > 0 else 0.0


# Conversion

def am_noise_dbc(density, slope):
    """Single-sideband AM noise in dBc/Hz from the gate density (V/rtHz) and the
    fractional slope (1/|S21|) d|S21|/dVg (1/V).

    S_a = (slope * density)^2 is the one-sided PSD of the fractional amplitude, and
    L_AM = 10 log10(S_a / 2).
    """
    s_a = (slope * np.asarray(density, float)) ** 2
    return 10 * np.log10(s_a / 2)


def passive_noise_figure_db(s21):
    """Noise figure of a passive element at the ambient temperature, its loss -20 log10|S21|."""
    return -20 * np.log10(np.abs(s21))
