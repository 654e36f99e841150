"""Tap choice from synthetic gate sweeps with known answers."""

import numpy as np
import pytest

from ondalo import taps
from ondalo.wrdata import DataError


def write_sweep(folder, levels_db):
    for step, level in enumerate(levels_db):
        value = 10 ** (level / 20) * np.exp(-0.3j)
        (folder / f"taps_{step}.txt").write_text(
            "frequency s_2_1 s_2_1\n" f"9.0e10 {value.real:.12e} {value.imag:.12e}\n")


def straight_line():
    """|S21| falling 1 dB every 8 units, from -1 dB at 0 V to -16 dB at vref."""
    return -1.0 - np.arange(taps.UNITS + 1) / 8


def test_equal_steps_on_a_straight_line(tmp_path):
    write_sweep(tmp_path, straight_line())
    levels = taps.load(tmp_path)
    assert levels == pytest.approx(straight_line())
    assert taps.choose(levels) == list(range(0, 121, 8))


def test_steep_start_moves_the_first_tap():
    levels = straight_line()
    levels[:40] = -1.0
    steps = taps.choose(levels)
    assert steps[1] == 40
    assert all(later > earlier for earlier, later in zip(steps, steps[1:]))


@pytest.mark.parametrize("rises", [((24, 0.3), (64, 0.1)), ((24, 0.1), (64, 0.3))])
def test_rise_is_caught_in_both_orders(rises):
    levels = straight_line()
    for step, rise in rises:
        levels[step] = levels[step - 8] + rise
    rise, fall = taps.check(levels, list(range(0, 121, 8)))
    assert rise == pytest.approx(0.3)
    assert fall == pytest.approx(-0.3)


def test_rise_past_code_12_is_not_judged():
    levels = straight_line()
    levels[112] = levels[104] + 0.5
    rise, _ = taps.check(levels, list(range(0, 121, 8)))
    assert rise == pytest.approx(-1.0)


def test_missing_step_fails(tmp_path):
    write_sweep(tmp_path, straight_line())
    (tmp_path / "taps_60.txt").unlink()
    with pytest.raises(DataError):
        taps.load(tmp_path)


def test_flat_sweep_fails():
    with pytest.raises(DataError):
        taps.choose(np.full(taps.UNITS + 1, -1.0))
