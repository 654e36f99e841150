"""How long the code 0 gate sits above code 1's level on the power-up bench's ramps."""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from .wrdata import DataError, read

RUNS = {
    "powerup_code0_fast0.txt": "1 us ramps, vdd first",
    "powerup_code0_fast1.txt": "1 us ramps, vref first",
    "powerup_code0_slow0.txt": "10 ms ramps, vdd first",
    "powerup_code0_slow1.txt": "10 ms ramps, vref first",
}
LEVEL_RUN = "powerup_code1.txt"
SUPPLY_READY = 3.0

# The supply is taken as ready at 3.0 V, or at the top of its ramp where the corner's
# own supply is 3.0 V and a float comparison would never see it arrive.
SUPPLY_SLACK = 1e-3

Stay = namedtuple("Stay", "above_s last_s ready_s")


def code1_level(folder):
    """Gate voltage at code 1 at the end of its run, once the control path has settled."""
    _, vectors = read(Path(folder) / LEVEL_RUN, complex_values=False)
    if "v(xcore.ga)" not in vectors:
        raise DataError(f"{LEVEL_RUN}: no v(xcore.ga)")
    level = float(vectors["v(xcore.ga)"][-1])
    if not 0.1 < level < 1.2:
        raise DataError(f"{LEVEL_RUN}: code 1's gate level of {level:.3f} V is not a code 1 level")
    return level


def crossing(time, signal, level, index):
    """Time at which signal crosses level between points index and index + 1."""
    first, second = signal[index], signal[index + 1]
    fraction = (level - first) / (second - first)
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def stay(time, gate, supply, level):
    """Time above level in all, the last time above it, and the time the supply is ready.

    A gate never above level gives zero time and None as its last time.
    """
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DataError("the run's time does not rise")
    ready_level = min(SUPPLY_READY, supply.max() - SUPPLY_SLACK)
    if supply.max() < SUPPLY_READY - 0.5:
        raise DataError(f"the supply reaches only {supply.max():.2f} V")
    ready_index = int(np.argmax(supply >= ready_level))
    ready = float(time[0]) if ready_index == 0 else crossing(time, supply, ready_level, ready_index - 1)

    above = gate > level
    if above[-1]:
        raise DataError(f"the gate is still above code 1's level ({1e3 * level:.1f} mV) at the end of the run")
    if not above.any():
        return Stay(0.0, None, ready)

    # Each stretch above level runs from its up-crossing to its down-crossing.
    total = 0.0
    last = None
    edges = np.nonzero(np.diff(above.astype(int)))[0]
    start = float(time[0]) if above[0] else None
    for index in edges:
        moment = crossing(time, gate, level, index)
        if above[index + 1]:
            start = moment
        else:
            total += moment - start
            last = moment
    return Stay(total, last, ready)


def load(folder):
    """{run description: Stay} for the four code 0 runs, and code 1's level."""
    level = code1_level(folder)
    stays = {}
    for name, description in RUNS.items():
        time, vectors = read(Path(folder) / name, complex_values=False)
        for vector in ("v(xcore.ga)", "v(vdd)"):
            if vector not in vectors:
                raise DataError(f"{name}: no {vector}")
        try:
            stays[description] = stay(time, vectors["v(xcore.ga)"], vectors["v(vdd)"], level)
        except DataError as error:
            raise DataError(f"{name}: {error}") from None
    return stays, level


def clear_after_ready(found):
    """Time from the supply reaching 3.0 V until the gate is below code 1's level for good (0 if before)."""
    if found.last_s is None:
        return 0.0
    return max(0.0, found.last_s - found.ready_s)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set")
    try:
        stays, level = load(folder)
    except DataError as error:
        sys.exit(f"error: {error}")

    print(f"code 1's gate level: {1e3 * level:.1f} mV")
    for description, found in stays.items():
        if found.last_s is None:
            print(f"code 0, {description}: ga never above code 1's level")
        else:
            print(f"code 0, {description}: ga above code 1's level for {1e6 * found.above_s:.2f} us, "
                  f"last at {1e6 * (found.last_s - found.ready_s):+.2f} us from vdd reaching 3.0 V")
    print(f"code0_high_us = {1e6 * max(found.above_s for found in stays.values()):.3f}")
    for found in stays.values():
        print(f"code0_clear_us = {1e6 * clear_after_ready(found):.3f}")


if __name__ == "__main__":
    main()
