"""Readers for the column files that ngspice's wrdata writes."""

import numpy as np


class DataError(ValueError):
    """A result file that is missing, cut short or garbled."""


def check_sweep(what, frequency, expected):
    """Raise DataError unless frequency is the expected sweep, point for point."""
    if len(frequency) != len(expected) or not np.allclose(frequency, expected, rtol=1e-6):
        raise DataError(f"{what}: the sweep is not {len(expected)} points from "
                        f"{expected[0] / 1e9:g} to {expected[-1] / 1e9:g} GHz")


def read(path, complex_values=True):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale, {name: array}). A complex vector takes two columns of
    the same name, real part first.
    """
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names = lines[0]
    width = len(names)
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise DataError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != width:
        raise DataError(f"{path}: rows do not have {width} columns")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value is not finite")

    scale = table[:, 0]
    vectors = {}
    column = 1
    while column < width:
        name = names[column].lower()
        paired = complex_values and column + 1 < width and names[column + 1].lower() == name
        if paired:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return scale, vectors
