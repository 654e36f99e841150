"""The model bench: block runs at one corner, then the loaded-coupler model against the element."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import model, noise, sparam
from .wrdata import DataError, check_sweep, read

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "coupler": ROOT / "benches/model/coupler.sp",
    "termination": ROOT / "benches/model/termination.sp",
    "element": ROOT / "benches/sparam.sp",
    "slope": ROOT / "benches/model/slope.sp",
    "noise": ROOT / "benches/model/noise.sp",
}
ACCESS = ROOT / "spice/access.sp"
INDUCTOR = ROOT / "spice/ind_drain.sp"
CODES = range(16)
LOW_CODES = range(0, 13)
HIGH_CODES = range(13, 16)
NOISE_REPORT_HZ = (1e3, 1e6)
DECIMALS = {"v": 4, "nv": 3, "dbc": 2}

# headers of the tables that the bench leaves in its run folder, for the datasheet figures
CODE_COLUMNS = ["code", "gate_a_v", "gate_b_v", "resistance_a_ohm", "capacitance_a_ff",
                "resistance_b_ohm", "capacitance_b_ff", "capacitance_mutual_ff", "model_s21_db", "simulated_s21_db"]
NOISE_COLUMNS = ["frequency_hz", "code", "gate_noise_v_rthz", "am_noise_dbc_hz"]

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


class BenchError(RuntimeError):
    """A block run that failed or left no result."""


class Fit(NamedTuple):
    """One code's gate voltages, the parallel RC fitted to each termination and the capacitance between the drains."""
    gate_a: float
    gate_b: float
    resistance_a: float
    capacitance_a: float
    resistance_b: float
    capacitance_b: float
    capacitance_mutual: float

    @property
    def pair(self):
        return model.Pair(*self[2:])


class Model(NamedTuple):
    """The model's parts from one run folder and the project's access and inductor files."""
    coupler: object
    fits: dict
    inductor: model.Inductor
    access: model.Access


def expand(path, listed):
    """Deck text with its includes written in, leaving out files that define a listed cell.

    signoff supplies the listed cells (extracted where drawn), so a deck's own copy
    of one must go, as it does for a plain deck.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        included = (Path(path).parent / match.group(1)).resolve()
        defined = set(name.lower() for name in SUBCKT.findall(included.read_text()))
        if defined & listed:
            lines.append(f"* {included.name} left out: signoff supplies {', '.join(sorted(defined & listed))}")
        else:
            lines.extend(expand(included, listed).splitlines())
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    """The kit's ngspice start-up file, which loads its compiled models, with one thread a run."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")


def run_deck(name, folder, header, netlist, listed):
    """Write NAME.sp in the run folder from its template and run ngspice on it."""
    template = DECKS[name]
    title, body = expand(template, listed).split("\n", 1)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    errors = [line for line in log.read_text().splitlines() if SPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        shown = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{name} run failed ({shown}); see {log}")


def read_two_port(path, what):
    """(n, 2, 2) S-matrix over the bench sweep from a file with s_1_1, s_2_1, s_1_2 and s_2_2."""
    frequency, vectors = read(path)
    check_sweep(what, frequency, model.FREQUENCIES)
    s = np.empty((len(frequency), 2, 2), complex)
    for row in range(2):
        for column in range(2):
            name = f"s_{row + 1}_{column + 1}"
            if name not in vectors:
                raise DataError(f"{what}: no vector {name}")
            s[:, row, column] = vectors[name]
    return s


def read_gates(path, what, prefix="xcore"):
    """(ga, gb) in V from a file of the operating point."""
    _, gates = read(path, complex_values=False)
    try:
        return float(gates[f"v({prefix}.ga)"][0]), float(gates[f"v({prefix}.gb)"][0])
    except KeyError as missing:
        raise DataError(f"{what}: no vector {missing}") from None


def read_terminations(folder):
    """{code: (gate_a, gate_b, S-matrix at da and db over the band)} of the termination run."""
    terminations = {}
    for code in CODES:
        what = f"termination code {code}"
        gate_a, gate_b = read_gates(folder / f"gates_code{code}.txt", what)
        terminations[code] = (gate_a, gate_b, read_two_port(folder / f"termination_code{code}.txt", what))
    return terminations


def fit_terminations(terminations, access):
    """{code: Fit}, the access taken out and each bare termination a parallel RC over the band."""
    fits = {}
    for code, (gate_a, gate_b, s) in terminations.items():
        bare = model.bare_admittance(model.FREQUENCIES, s, access)
        fits[code] = Fit(gate_a, gate_b, *model.fit_pair(model.FREQUENCIES, bare))
    return fits


def model_s21(parts):
    """{code: complex S21 over the band} of the model."""
    frequency = parts.coupler.f
    through = {}
    for code, fit in parts.fits.items():
        admittance = model.pair_admittance(frequency, fit.pair)
        load = model.load_reflection(frequency, admittance, parts.inductor, parts.access)
        through[code] = model.element(parts.coupler, load)[:, 1, 0]
    return through


def centre_levels(parts, element):
    """({code: model |S21| in dB}, {code: element |S21| in dB}) at 90 GHz."""
    centre = sparam.centre_index(parts.coupler.f)
    modelled = {code: sparam.db(value[centre]) for code, value in model_s21(parts).items()}
    simulated = {code: sparam.db(element[code][1][centre]) for code in CODES}
    return modelled, simulated


def model_rows(modelled, simulated):
    """The figures of the rows model_low and model_high: the worst |model - element| of each code group."""
    error_db = {code: abs(modelled[code] - simulated[code]) for code in CODES}
    return {"err_low_db": max(error_db[code] for code in LOW_CODES),
            "err_high_db": max(error_db[code] for code in HIGH_CODES)}


def coupler_passes(coupler):
    """|S21| in dB at 90 GHz of the coupler with ports II and III open, shorted and matched,
    and the loss of one matched pass from port I into ports II and III."""
    centre = sparam.centre_index(coupler.f)
    s = coupler.s[centre]
    figures = {}
    for name, gamma in (("open", 1.0), ("short", -1.0), ("matched", 0.0)):
        load = np.broadcast_to(gamma * np.eye(2), (len(coupler.f), 2, 2))
        figures[f"coupler_{name}_s21_db"] = sparam.db(model.element(coupler, load)[centre, 1, 0])
    figures["coupler_pass_loss_db"] = -10 * np.log10(abs(s[1, 0]) ** 2 + abs(s[2, 0]) ** 2)
    return figures


def interpolations(fits):
    """The pair's interpolation over the codes, each termination against its own gate."""
    codes = sorted(fits)
    return model.PairInterpolation([fits[code].gate_a for code in codes], [fits[code].gate_b for code in codes],
                                   [fits[code].pair for code in codes])


def read_slopes(folder, codes=noise.CODES):
    """{code: (1/|S21|) d|S21|/dVg in 1/V at 90 GHz} of the element from the slope run.

    The run steps vref a little each side of its value, which moves the code's
    tap in proportion, and reads S21 and both gates at each step. The slope is
    the difference of ln|S21| over that of the mean gate voltage.
    """
    slopes = {}
    for code in codes:
        levels, gates = [], []
        for side in ("low", "high"):
            what = f"slope run code {code}, {side} step"
            frequency, vectors = read(folder / f"slope_code{code}_{side}.txt")
            if len(frequency) != 1 or abs(frequency[0] - sparam.CENTRE) > 1e6:
                raise DataError(f"{what}: the run is not one point at 90 GHz")
            if "s_2_1" not in vectors:
                raise DataError(f"{what}: no vector s_2_1")
            levels.append(np.log(abs(vectors["s_2_1"][0])))
            gates.append(np.mean(read_gates(folder / f"slope_gates_code{code}_{side}.txt", what, "xdut.xcore")))
        if gates[1] - gates[0] < 1e-4:
            raise DataError(f"slope run code {code}: the gate moved {1e3 * (gates[1] - gates[0]):.3f} mV, "
                            f"not up by 0.1 mV or more")
        slopes[code] = (levels[1] - levels[0]) / (gates[1] - gates[0])
    return slopes


def am_noise(gate_noise, slopes, modelled_slopes):
    """({code: (frequency, gate density, AM noise in dBc/Hz)}, {printed name: value}) of the noise codes.

    The AM noise takes the element's slope, and the model's is printed beside it.
    """
    spectra, figures = {}, {}
    for code, (frequency, density) in gate_noise.items():
        spectra[code] = (frequency, density, noise.am_noise_dbc(density, slopes[code]))
        figures[f"am_slope_code{code}_per_v"] = slopes[code]
        figures[f"am_slope_model_code{code}_per_v"] = modelled_slopes[code]
        for offset in NOISE_REPORT_HZ:
            label = offset_label(offset)
            figures[f"gate_noise_code{code}_{label}_nv"] = noise.spot(frequency, density, offset) * 1e9
            figures[f"am_noise_code{code}_{label}_dbc"] = noise.spot(frequency, spectra[code][2], offset)
    return spectra, figures


def noise_figures(folder, parts):
    """am_noise of the run folder's gate noise and slope runs, with the model's slope at each code's gate."""
    interpolation = interpolations(parts.fits)
    modelled_slopes = {}
    for code in noise.CODES:
        gate = 0.5 * (parts.fits[code].gate_a + parts.fits[code].gate_b)
        modelled_slopes[code] = model.am_slope(parts.coupler, interpolation, parts.inductor, parts.access, gate)
    return am_noise(noise.read_gate_noise(folder), read_slopes(folder), modelled_slopes)


def offset_label(offset):
    return f"{offset / 1e3:g}khz" if offset < 1e6 else f"{offset / 1e6:g}mhz"


def write_codes(path, fits, modelled, simulated):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CODE_COLUMNS)
        for code in CODES:
            fit = fits[code]
            writer.writerow([code, f"{fit.gate_a:.6f}", f"{fit.gate_b:.6f}", f"{fit.resistance_a:.3f}",
                             f"{fit.capacitance_a * 1e15:.4f}", f"{fit.resistance_b:.3f}", f"{fit.capacitance_b * 1e15:.4f}",
                             f"{fit.capacitance_mutual * 1e15:.4f}", f"{modelled[code]:.4f}", f"{simulated[code]:.4f}"])


def write_am_noise(path, spectra):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(NOISE_COLUMNS)
        for code, (frequency, density, dbc) in spectra.items():
            for row in zip(frequency, density, dbc):
                writer.writerow([f"{row[0]:.6g}", code, f"{row[1]:.6e}", f"{row[2]:.3f}"])


def write_contributions(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["instance", "model", "density_v_rthz"])
        for instance, name, density in rows:
            writer.writerow([instance, name, f"{density:.4e}"])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"error: {missing} is not set")
    if "PDK_ROOT" not in os.environ:
        sys.exit("error: PDK_ROOT is not set")
    listed = set(name.lower() for name in SUBCKT.findall(Path(netlist).read_text()))

    try:
        write_spiceinit(folder)
        for name in DECKS:
            run_deck(name, folder, header, netlist, listed)
        report(folder, netlist)
    except (BenchError, DataError, OSError, ValueError) as error:
        sys.exit(f"error: {error}")


def load_model(folder, access_path=ACCESS, inductor_path=INDUCTOR):
    """The Model from the block runs in one run folder and the project's access and inductor."""
    access = model.read_access(access_path)
    return Model(model.coupler_network(folder / "coupler.txt"), fit_terminations(read_terminations(folder), access),
                 model.read_inductor(inductor_path), access)


def report(folder, netlist):
    """The model against the element, the noise and the coupler figures, printed."""
    parts = load_model(folder)
    element = sparam.load(folder)

    # model and element at 90 GHz
    modelled, simulated = centre_levels(parts, element)
    write_codes(folder / "model_codes.csv", parts.fits, modelled, simulated)

    print(f"access: {parts.access.r_da:g} and {parts.access.r_db:g} ohm in the drains, {parts.access.r_return:g} ohm "
          f"and {parts.access.l_return * 1e12:g} pH in the shared return (spice/access.sp)")
    print("code  gate A (V)  R A (ohm)  C A (fF)  R B (ohm)  C B (fF)  C AB (fF)  model (dB)  element (dB)  error (dB)")
    for code in CODES:
        fit = parts.fits[code]
        print(f"{code:4d}  {fit.gate_a:10.4f}  {fit.resistance_a:9.1f}  {fit.capacitance_a * 1e15:8.2f}  "
              f"{fit.resistance_b:9.1f}  {fit.capacitance_b * 1e15:8.2f}  {fit.capacitance_mutual * 1e15:9.3f}  "
              f"{modelled[code]:10.2f}  {simulated[code]:12.2f}  {abs(modelled[code] - simulated[code]):10.3f}")

    # noise: the passive part is the loss, AM noise comes through the gate
    spectra, figures = noise_figures(folder, parts)
    for name, value in figures.items():
        print(f"{name} = {value:.{DECIMALS[name.rsplit('_', 1)[1]]}f}")
    write_am_noise(folder / "am_noise.csv", spectra)

    # rhigh contributions, so that a resistor that makes no noise shows
    for code in noise.CODES:
        for offset in NOISE_REPORT_HZ:
            rows = noise.contributions(folder, netlist, code, at=offset)
            label = offset_label(offset)
            write_contributions(folder / f"noise_contributions_code{code}_{label}.csv", rows)
            resistors = [row for row in rows if row[1] == "rhigh"]
            silent = [row[0] for row in resistors if row[2] == 0]
            print(f"code {code}, {label}: {len(resistors)} rhigh resistors, {len(silent)} silent "
                  f"({' '.join(silent) or 'none'}), largest {resistors[0][0]} {resistors[0][2] * 1e9:.2f} nV/rtHz")
            print(f"rhigh_share_code{code}_{label}_pct = {100 * noise.share(rows):.2f}")
    centre = sparam.centre_index(parts.coupler.f)
    for code in CODES:
        print(f"noise_figure_code{code}_db = {noise.passive_noise_figure_db(element[code][1][centre]):.3f}")

    for name, value in coupler_passes(parts.coupler).items():
        print(f"{name} = {value:.4f}")
    for name, value in model_rows(modelled, simulated).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
