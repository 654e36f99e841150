"""Gate excursion, settling and vref current at the code steps of the steps bench."""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from .wrdata import DataError, read

CODES = 16
LEVEL_CODES = tuple(range(CODES))
ONE_CODE = tuple((code, code + 1) for code in range(CODES - 1)) + tuple((code + 1, code) for code in range(CODES - 1))
FULL_SCALE = ((0, 8), (8, 0), (0, 15), (15, 0))
RUNS = tuple(f"steps_one{code}.txt" for code in range(CODES - 1)) + ("steps_full8.txt", "steps_full15.txt")
SETTLE_FRACTION = 0.1
BITS = ("v(b0)", "v(b1)", "v(b2)", "v(b3)")

# A code must hold this long to count as a code of the run, so the few picoseconds
# in which one bit has crossed before the others are not taken for a step.
MIN_HOLD = 20e-9

Step = namedtuple("Step", "old new excursion_v fraction settle_s tolerance_v")


def levels(folder):
    """Gate operating point in volts at each code of LEVEL_CODES."""
    found = {}
    for code in LEVEL_CODES:
        _, vectors = read(Path(folder) / f"steps_level{code}.txt")
        if "v(ga)" not in vectors or len(vectors["v(ga)"]) != 1:
            raise DataError(f"code {code}: no single operating point of v(ga)")
        found[code] = float(vectors["v(ga)"][0])
    return found


def tolerance(level, code):
    """SETTLE_FRACTION of the smaller spacing from code's level to its neighbours'."""
    spacings = []
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < CODES:
            if neighbour not in level or code not in level:
                raise DataError(f"code {code}: no level of code {neighbour} for the spacing")
            spacings.append(abs(level[code] - level[neighbour]))
    spacing = min(spacings)
    if spacing <= 0:
        raise DataError(f"code {code}: its level equals a neighbour's")
    return SETTLE_FRACTION * spacing


def codes(vectors):
    """Code at every time point, each bit read against half the highest bit voltage."""
    if any(bit not in vectors for bit in BITS):
        raise DataError("the run lacks a code bit")
    bits = np.array([vectors[bit] for bit in BITS])
    high = bits.max()
    if high < 1.0:
        raise DataError("no code bit ever rises")
    return ((bits > high / 2) * (2 ** np.arange(4))[:, None]).sum(axis=0)


def holds(time, code):
    """(code, first index, last index) of every stretch that holds for MIN_HOLD or more."""
    edges = np.nonzero(np.diff(code))[0]
    starts = np.concatenate(([0], edges + 1))
    ends = np.concatenate((edges, [len(code) - 1]))
    kept = []
    for start, end in zip(starts, ends):
        if time[end] - time[start] < MIN_HOLD and end < len(code) - 1:
            continue
        if kept and kept[-1][0] == code[start]:
            kept[-1] = (kept[-1][0], kept[-1][1], end)
        else:
            kept.append((int(code[start]), start, end))
    return kept


def excursion(gate, old, new):
    """Largest distance of gate outside the span of the two levels (0 inside it)."""
    low, high = min(old, new), max(old, new)
    return float(max(0.0, np.max(gate) - high, low - np.min(gate)))


def settling(time, gate, target, band):
    """Time from time[0] until gate stays within band of target, interpolated."""
    outside = np.abs(gate - target) > band
    if outside[-1]:
        raise DataError(f"the gate is still {1e3 * abs(gate[-1] - target):.2f} mV from its level "
                        f"{1e6 * (time[-1] - time[0]):.2f} us after the step")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    distance = np.abs(gate[last:last + 2] - target)
    fraction = (distance[0] - band) / (distance[0] - distance[1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - time[0])


def measure(time, vectors, level):
    """Step of every change of code in one run, and the peak vref currents (drawn, returned)."""
    if "v(ga)" not in vectors or "i(vvref)" not in vectors:
        raise DataError("the run lacks v(ga) or i(vvref)")
    gate = vectors["v(ga)"]
    drawn = -vectors["i(vvref)"]
    stretches = holds(time, codes(vectors))
    steps = []
    peaks = []
    for (old, _, before), (new, start, end) in zip(stretches, stretches[1:]):
        for code in (old, new):
            if code not in level:
                raise DataError(f"the run steps through code {code}, which has no level")
        first = before + 1
        window = slice(first, end + 1)
        start_band = tolerance(level, old)
        if abs(gate[before] - level[old]) > start_band:
            raise DataError(f"step {old} to {new} starts {1e3 * abs(gate[before] - level[old]):.2f} mV "
                            f"from code {old}'s level, which is not settled")
        band = tolerance(level, new)
        distance = excursion(gate[window], level[old], level[new])
        span = abs(level[new] - level[old])
        settle = settling(time[before:end + 1], gate[before:end + 1], level[new], band)
        steps.append(Step(old, new, distance, distance / span, settle, band))
        peaks.append((float(drawn[window].max()), float(-drawn[window].min())))
    if not steps:
        raise DataError("the run holds one code throughout")
    return steps, peaks


def load(folder):
    """Every step of the bench's runs, checked against the steps it must make."""
    level = levels(folder)
    steps = []
    peaks = []
    for name in RUNS:
        time, vectors = read(Path(folder) / name, complex_values=False)
        found, currents = measure(time, vectors, level)
        steps += found
        peaks += currents
    made = sorted((step.old, step.new) for step in steps)
    expected = sorted(ONE_CODE + FULL_SCALE)
    if made != expected:
        raise DataError("the runs step " + ", ".join(f"{old} to {new}" for old, new in made)
                        + ", not " + ", ".join(f"{old} to {new}" for old, new in expected))
    drawn = max(peak[0] for peak in peaks)
    returned = max(peak[1] for peak in peaks)
    return steps, drawn, returned


def worst(steps, pairs, field):
    """The step of pairs with the largest field."""
    return max((step for step in steps if (step.old, step.new) in pairs), key=lambda step: getattr(step, field))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set")
    try:
        steps, drawn, returned = load(folder)
    except DataError as error:
        sys.exit(f"error: {error}")

    for step in steps:
        print(f"step {step.old:2d} to {step.new:2d}: excursion {step.fraction:.3f} of the step "
              f"({1e3 * step.excursion_v:.2f} mV), within {1e3 * step.tolerance_v:.2f} mV "
              f"after {1e6 * step.settle_s:.3f} us")
    print(f"vref current during the steps: {1e6 * drawn:.1f} uA drawn, {1e6 * returned:.1f} uA returned at most")

    largest = worst(steps, ONE_CODE + FULL_SCALE, "fraction")
    slowest = worst(steps, ONE_CODE, "settle_s")
    slowest_full = worst(steps, FULL_SCALE, "settle_s")
    print(f"worst excursion: step {largest.old} to {largest.new}, {largest.fraction:.3f} of the step "
          f"({1e3 * largest.excursion_v:.2f} mV)")
    print(f"worst one-code settling: step {slowest.old} to {slowest.new}, {1e6 * slowest.settle_s:.3f} us")
    print(f"worst multi-code settling: step {slowest_full.old} to {slowest_full.new}, "
          f"{1e6 * slowest_full.settle_s:.3f} us")

    print(f"excursion = {largest.fraction:.4f}")
    print(f"excursion_mv = {1e3 * max(step.excursion_v for step in steps):.3f}")
    print(f"settle_one_us = {1e6 * slowest.settle_s:.4f}")
    print(f"settle_full_us = {1e6 * slowest_full.settle_s:.4f}")
    print(f"vref_peak_ua = {1e6 * max(drawn, returned):.2f}")


if __name__ == "__main__":
    main()
