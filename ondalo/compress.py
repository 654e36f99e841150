"""Input 1-dB compression point from the compress bench's transient files."""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from .wrdata import DataError, read

POWERS_DBM = [-20, -10, -6, -4, -2, 0, 2, 4, 6, 8, 10]
FREQUENCY = 90e9
PERIODS = 5
LOAD = 50.0
LIMITS = Path(__file__).resolve().parent.parent / "signoff/ondalo.limits.toml"


def loss_limit(path=LIMITS):
    """The specification's code 0 insertion loss bound in dB (row il_code0)."""
    with open(path, "rb") as stream:
        rows = {row["name"]: row for row in tomllib.load(stream)["spec"]}
    return float(rows["il_code0"]["max"])


def tone(time, voltage, frequency=FREQUENCY, periods=PERIODS):
    """Amplitude of the fundamental over the last whole periods of a waveform."""
    span = periods / frequency
    if time[-1] - time[0] < span:
        raise DataError(f"the run is shorter than {periods} periods")
    grid = np.linspace(time[-1] - span, time[-1], 64 * periods, endpoint=False)
    samples = np.interp(grid, time, voltage)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.mean(samples * phasor))


def gains(powers, amplitudes):
    """Transducer gain in dB at each available input power."""
    output_dbm = 10 * np.log10(np.asarray(amplitudes) ** 2 / (2 * LOAD) / 1e-3)
    return output_dbm - np.asarray(powers, dtype=float)


def p1db(powers, gain_db):
    """(input power where the gain has fallen 1 dB from the lowest power, reached).

    Where the gain never falls by 1 dB the top of the sweep is returned with
    reached False. Powers must rise.
    """
    powers = np.asarray(powers, dtype=float)
    if len(powers) < 2 or np.any(np.diff(powers) <= 0):
        raise DataError("the power sweep must rise")
    drop = gain_db[0] - np.asarray(gain_db)
    past = np.nonzero(drop >= 1.0)[0]
    if len(past) == 0:
        return powers[-1], False
    upper = past[0]
    lower = upper - 1
    fraction = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
    return powers[lower] + fraction * (powers[upper] - powers[lower]), True


def check_small_signal(gain_db, loss_db):
    """Raise DataError unless the gain at the lowest power is that of a passive element at code 0.

    A wrong source amplitude (a factor of 2 is 6 dB) shifts every gain alike and
    the 1-dB point by as much, so it must not pass as a figure.
    """
    gain = float(gain_db[0])
    if not -loss_db <= gain <= 0.0:
        raise DataError(f"the gain at {POWERS_DBM[0]} dBm is {gain:+.2f} dB, outside -{loss_db:g} to 0 dB of a "
                        f"passive element at code 0, so the source amplitude or the load is wrong")


def load(folder):
    """Output tone amplitude at p2 for every power of the sweep."""
    amplitudes = []
    for power in POWERS_DBM:
        time, vectors = read(Path(folder) / f"compress_p{power}.txt", complex_values=False)
        if "v(p2)" not in vectors:
            raise DataError(f"power {power} dBm: no vector v(p2)")
        amplitudes.append(tone(time, vectors["v(p2)"]))
    return amplitudes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set")
    try:
        gain_db = gains(POWERS_DBM, load(folder))
        for power, gain in zip(POWERS_DBM, gain_db):
            print(f"{power:+3d} dBm in: gain {gain:7.3f} dB")
        check_small_signal(gain_db, loss_limit())
        point, reached = p1db(POWERS_DBM, gain_db)
    except DataError as error:
        sys.exit(f"error: {error}")
    if not reached:
        print(f"note: the gain fell less than 1 dB up to {POWERS_DBM[-1]} dBm, so the figure is the top of the sweep")
    print(f"p1db_dbm = {point:.2f}")


if __name__ == "__main__":
    main()
