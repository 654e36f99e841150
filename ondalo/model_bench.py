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
    "noise": ROOT / "benches/model/noise.sp",
}
CODES = range(16)
LOW_CODES = range(0, 13)
HIGH_CODES = range(13, 16)
NOISE_REPORT_HZ = (1e3, 1e6)

# headers of the tables that the bench leaves in its run folder, for the datasheet figures
CODE_COLUMNS = ["code", "gate_a_v", "gate_b_v", "resistance_a_ohm", "capacitance_a_ff",
                "resistance_b_ohm", "capacitance_b_ff", "model_s21_db", "simulated_s21_db"]
NOISE_COLUMNS = ["frequency_hz", "code", "gate_noise_v_rthz", "am_noise_dbc_hz"]

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


class BenchError(RuntimeError):
    """A block run that failed or left no result."""


class Fit(NamedTuple):
    """One code's gate voltages and the parallel RC fitted to each termination."""
    gate_a: float
    gate_b: float
    resistance_a: float
    capacitance_a: float
    resistance_b: float
    capacitance_b: float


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


def read_terminations(folder):
    """{code: (gate_a, gate_b, S11 over the band, S22 over the band)} of the termination run."""
    terminations = {}
    for code in CODES:
        _, gates = read(folder / f"gates_code{code}.txt", complex_values=False)
        frequency, vectors = read(folder / f"termination_code{code}.txt")
        check_sweep(f"termination code {code}", frequency, model.FREQUENCIES)
        try:
            terminations[code] = (float(gates["v(xcore.ga)"][0]), float(gates["v(xcore.gb)"][0]),
                                  vectors["s_1_1"], vectors["s_2_2"])
        except KeyError as missing:
            raise DataError(f"termination code {code}: no vector {missing}") from None
    return terminations


def fit_terminations(terminations):
    """{code: Fit}, each termination a parallel RC over the band."""
    fits = {}
    for code, (gate_a, gate_b, s11, s22) in terminations.items():
        resistance_a, capacitance_a = model.fit_rc(model.FREQUENCIES, model.port_admittance(s11))
        resistance_b, capacitance_b = model.fit_rc(model.FREQUENCIES, model.port_admittance(s22))
        fits[code] = Fit(gate_a, gate_b, resistance_a, capacitance_a, resistance_b, capacitance_b)
    return fits


def model_s21(coupler, fits, inductor):
    """{code: complex S21 over the band} of the model."""
    frequency = coupler.f
    through = {}
    for code, (_, _, resistance_a, capacitance_a, resistance_b, capacitance_b) in fits.items():
        gamma_a = model.termination_reflection(frequency, resistance_a, capacitance_a, inductor)
        gamma_b = model.termination_reflection(frequency, resistance_b, capacitance_b, inductor)
        through[code] = model.element(coupler, gamma_a, gamma_b)[:, 1, 0]
    return through


def coupler_passes(coupler):
    """|S21| in dB at 90 GHz of the coupler with ports II and III open, shorted and matched,
    and the loss of one matched pass from port I into ports II and III."""
    centre = sparam.centre_index(coupler.f)
    s = coupler.s[centre]
    figures = {}
    for name, gamma in (("open", 1.0), ("short", -1.0), ("matched", 0.0)):
        figures[f"coupler_{name}_s21_db"] = sparam.db(model.element(coupler, np.full(len(coupler.f), gamma),
                                                                   np.full(len(coupler.f), gamma))[centre, 1, 0])
    figures["coupler_pass_loss_db"] = -10 * np.log10(abs(s[1, 0]) ** 2 + abs(s[2, 0]) ** 2)
    return figures


def interpolations(fits):
    """Gate interpolations of terminations A and B over the codes, each against its own gate."""
    codes = sorted(fits)
    termination_a = model.GateInterpolation([fits[code].gate_a for code in codes],
                                            [fits[code].resistance_a for code in codes],
                                            [fits[code].capacitance_a for code in codes])
    termination_b = model.GateInterpolation([fits[code].gate_b for code in codes],
                                            [fits[code].resistance_b for code in codes],
                                            [fits[code].capacitance_b for code in codes])
    return termination_a, termination_b


def offset_label(offset):
    return f"{offset / 1e3:g}khz" if offset < 1e6 else f"{offset / 1e6:g}mhz"


def write_codes(path, fits, modelled, simulated):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CODE_COLUMNS)
        for code in CODES:
            gate_a, gate_b, resistance_a, capacitance_a, resistance_b, capacitance_b = fits[code]
            writer.writerow([code, f"{gate_a:.6f}", f"{gate_b:.6f}", f"{resistance_a:.3f}", f"{capacitance_a * 1e15:.4f}",
                             f"{resistance_b:.3f}", f"{capacitance_b * 1e15:.4f}",
                             f"{modelled[code]:.4f}", f"{simulated[code]:.4f}"])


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


def load_model(folder):
    """(coupler, fits, inductor) of the model from the block runs in one run folder."""
    coupler = model.coupler_network(folder / "coupler.txt")
    fits = fit_terminations(read_terminations(folder))
    inductor = model.read_inductor(ROOT / "spice/ind_drain.sp")
    return coupler, fits, inductor


def report(folder, netlist):
    """The model against the element, the noise and the coupler figures, printed."""
    coupler, fits, inductor = load_model(folder)
    element = sparam.load(folder)
    gate_noise = noise.read_gate_noise(folder)

    # model and element at 90 GHz
    centre = sparam.centre_index(coupler.f)
    modelled = {code: sparam.db(value[centre]) for code, value in model_s21(coupler, fits, inductor).items()}
    simulated = {code: sparam.db(element[code][1][centre]) for code in CODES}
    error_db = {code: abs(modelled[code] - simulated[code]) for code in CODES}
    write_codes(folder / "model_codes.csv", fits, modelled, simulated)

    print("code  gate A (V)  R A (ohm)  C A (fF)  R B (ohm)  C B (fF)  model (dB)  element (dB)  error (dB)")
    for code in CODES:
        gate_a, _, resistance_a, capacitance_a, resistance_b, capacitance_b = fits[code]
        print(f"{code:4d}  {gate_a:10.4f}  {resistance_a:9.1f}  {capacitance_a * 1e15:8.2f}  {resistance_b:9.1f}  "
              f"{capacitance_b * 1e15:8.2f}  {modelled[code]:10.2f}  {simulated[code]:12.2f}  {error_db[code]:10.3f}")

    # noise: the passive part is the loss, AM noise comes through the gate
    termination_a, termination_b = interpolations(fits)
    spectra = {}
    for code in noise.CODES:
        gate = 0.5 * (fits[code].gate_a + fits[code].gate_b)
        slope = model.am_slope(coupler, termination_a, termination_b, inductor, gate)
        frequency, density = gate_noise[code]
        spectra[code] = (frequency, density, noise.am_noise_dbc(density, slope))
        print(f"am_slope_code{code}_per_v = {slope:.4f}")
        for offset in NOISE_REPORT_HZ:
            label = offset_label(offset)
            print(f"gate_noise_code{code}_{label}_nv = {noise.spot(frequency, density, offset) * 1e9:.3f}")
            print(f"am_noise_code{code}_{label}_dbc = {noise.spot(frequency, spectra[code][2], offset):.2f}")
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
    for code in CODES:
        print(f"noise_figure_code{code}_db = {noise.passive_noise_figure_db(element[code][1][centre]):.3f}")

    for name, value in coupler_passes(coupler).items():
        print(f"{name} = {value:.4f}")
    print(f"err_low_db = {max(error_db[code] for code in LOW_CODES):.4f}")
    print(f"err_high_db = {max(error_db[code] for code in HIGH_CODES):.4f}")


if __name__ == "__main__":
    main()
