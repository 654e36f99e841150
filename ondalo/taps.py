"""DAC tap choice from the taps bench: equal dB steps at tt, checked for rises at every corner."""

import sys
from pathlib import Path

import numpy as np

from .sparam import MONOTONE_TOP, db
from .wrdata import DataError, read

UNITS = 120
CODES = 16
TYPICAL = "tt"
RISE_LIMIT_DB = 0.05
FALL_LIMIT_DB = 0.2
TOLERANCE_DB = 1e-9


def load(folder):
    """|S21| at 90 GHz in dB for every string unit step 0 .. UNITS of one corner's run."""
    levels = []
    for step in range(UNITS + 1):
        _, vectors = read(Path(folder) / f"taps_{step}.txt")
        if "s_2_1" not in vectors or len(vectors["s_2_1"]) != 1:
            raise DataError(f"{folder}: step {step} has no single S21 point")
        levels.append(db(vectors["s_2_1"][0]))
    return np.array(levels)


def choose(typical):
    """Unit step of each code: codes 0 and 15 at the string ends, the rest at equal dB falls at tt.

    Each code takes the first step whose |S21| lies at or below its target, and
    at least one unit above the code before it.
    """
    if len(typical) != UNITS + 1:
        raise DataError(f"the sweep has {len(typical)} steps, not {UNITS + 1}")
    if typical[-1] >= typical[0]:
        raise DataError("|S21| at tt does not fall from 0 V to vref")
    targets = typical[0] + np.arange(CODES) / (CODES - 1) * (typical[-1] - typical[0])
    steps = [0]
    for code in range(1, CODES - 1):
        below = np.nonzero(typical <= targets[code] + TOLERANCE_DB)[0]
        below = below[below > steps[-1]]
        if len(below) == 0:
            raise DataError(f"code {code}: |S21| at tt never falls to {targets[code]:.2f} dB")
        steps.append(int(below[0]))
    if steps[-1] >= UNITS:
        raise DataError("the taps run into vref before code 15")
    return steps + [UNITS]


def check(levels, steps):
    """(largest rise over codes 0 to MONOTONE_TOP, smallest fall over every step) in dB."""
    at_codes = np.asarray(levels)[steps]
    changes = np.diff(at_codes)
    return float(np.max(changes[:MONOTONE_TOP])), float(np.min(-changes))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m ondalo.taps RUN_FOLDER (one folder a corner below it)")
    folder = Path(sys.argv[1])
    corners = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if TYPICAL not in corners:
        sys.exit(f"error: {folder} has no {TYPICAL} run")
    try:
        sweeps = {corner: load(folder / corner) for corner in corners}
        steps = choose(sweeps[TYPICAL])
    except DataError as error:
        sys.exit(f"error: {error}")

    print("code  unit  tap/vref  " + "  ".join(f"{corner:>10}" for corner in corners))
    for code, step in enumerate(steps):
        levels = "  ".join(f"{sweeps[corner][step]:10.2f}" for corner in corners)
        print(f"{code:4d}  {step:4d}  {step / UNITS:8.3f}  {levels}")
    print("segments (units from vss): " + " ".join(str(count) for count in np.diff(steps)))

    failed = False
    for corner in corners:
        rise, fall = check(sweeps[corner], steps)
        verdict = "rise over the limit" if rise > RISE_LIMIT_DB else "ok"
        if corner == TYPICAL and fall < FALL_LIMIT_DB:
            verdict = "fall under the limit"
        failed |= verdict != "ok"
        print(f"{corner}: largest rise over codes 0 to {MONOTONE_TOP} {rise:.3f} dB, smallest fall {fall:.3f} dB, {verdict}")
    if failed:
        sys.exit("error: the chosen taps miss a step row at some corner")


if __name__ == "__main__":
    main()
