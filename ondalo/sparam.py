"""Figures of the sparam bench, from the files that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from .wrdata import DataError, check_sweep, read

CODES = range(16)
FREQUENCIES = np.linspace(80e9, 100e9, 21)
CENTRE = 90e9
MONOTONE_TOP = 12


def db(value):
    return 20 * np.log10(np.abs(value))


def centre_index(frequency=FREQUENCIES):
    """The index of the 90 GHz point of a sweep."""
    frequency = np.asarray(frequency)
    index = int(np.argmin(np.abs(frequency - CENTRE)))
    if abs(frequency[index] - CENTRE) > 1e6:
        raise DataError("the sweep has no point at 90 GHz")
    return index


def load(folder):
    """{code: (S11, S21, S12, S22) over FREQUENCIES} from sparam_codeK.txt, all 16 codes."""
    sweeps = {}
    for code in CODES:
        frequency, vectors = read(Path(folder) / f"sparam_code{code}.txt")
        check_sweep(f"code {code}", frequency, FREQUENCIES)
        try:
            sweeps[code] = tuple(vectors[name] for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"))
        except KeyError as missing:
            raise DataError(f"code {code}: no vector {missing}") from None
    return sweeps


def figures(sweeps):
    """The bench's figures, in dB, from {code: (S11, S21, S12, S22)}."""
    missing = [code for code in CODES if code not in sweeps]
    if missing:
        raise DataError(f"codes {missing} were not simulated")
    centre = centre_index()
    through = {code: db(sweeps[code][1]) for code in CODES}
    at_centre = np.array([through[code][centre] for code in CODES])

    steps = np.diff(at_centre)
    return_loss = [-db(sweeps[code][port]) for code in CODES for port in (0, 3)]
    return {
        "range_db": at_centre[0] - at_centre[15],
        "il_code0_db": float(np.max(-through[0])),
        "s21_code15_db": float(np.max(through[15])),
        "s21_code15_90_db": at_centre[15],
        "rl_min_db": float(np.min(return_loss)),
        "rise_max_db": float(np.max(steps[:MONOTONE_TOP])),
        "fall_min_db": float(np.min(-steps)),
    }


def code_table(sweeps):
    """Rows of code, |S21| at 90 GHz, worst S11 and S22 over the band."""
    centre = centre_index()
    return [(code, db(sweeps[code][1][centre]), float(np.max(db(sweeps[code][0]))), float(np.max(db(sweeps[code][3]))))
            for code in CODES]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set")
    try:
        sweeps = load(folder)
        values = figures(sweeps)
    except DataError as error:
        sys.exit(f"error: {error}")
    for code, s21, s11, s22 in code_table(sweeps):
        print(f"code {code:2d}: |S21| {s21:7.2f} dB at 90 GHz, worst S11 {s11:6.1f} dB, S22 {s22:6.1f} dB")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
