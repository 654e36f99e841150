"""Step excursion, settling and vref current from synthetic steps bench files."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ondalo import steps
from ondalo.wrdata import DataError

CASES = Path(__file__).parent / "cases"
VDD = 3.3
LEVELS = {0: 0.0, 1: 0.5, 2: 0.55, 3: 0.6, 4: 0.64, 5: 0.68, 6: 0.74, 7: 0.79, 8: 0.83, 9: 0.88,
          10: 0.93, 11: 0.98, 12: 1.03, 13: 1.09, 14: 1.14, 15: 1.2}


# (first code, [(time, new code), ...], end) of the bench's runs, by file name
def one_code_run(code):
    return (code, [(1e-6, code + 1), (5e-6, code)], 9e-6)


RUNS = {f"steps_one{code}.txt": one_code_run(code) for code in range(15)}
RUNS["steps_full8.txt"] = (0, [(1e-6, 8), (13e-6, 0)], 25e-6)
RUNS["steps_full15.txt"] = (0, [(1e-6, 15), (13e-6, 0)], 25e-6)


def write_levels(folder, levels=LEVELS):
    for code, level in levels.items():
        (Path(folder) / f"steps_level{code}.txt").write_text(f" vdd v(ga)\n {VDD:.10e} {level:.10e}\n")


def write_run(folder, name, run, shapes, levels=LEVELS, skew=3e-12):
    """One run's file. shapes maps (old, new) to (tau, bump volts, bump time, vref draw amps).

    The gate settles exponentially after each step and carries a short bump;
    b3 crosses skew after the other bits, as an extracted tree's would.
    """
    first, changes, end = run
    edges = [when for when, _ in changes]
    near = [edge + offset for edge in edges for offset in (-1e-12, 1e-12, 2e-12, 4e-12, 6e-12)]
    time = np.union1d(np.arange(0.0, end + 0.5e-9, 1e-9), near)

    def code_at(moment):
        code = np.full(len(moment), first)
        for when, new in changes:
            code[moment >= when] = new
        return code

    code = code_at(time)
    bits = [VDD * ((code >> bit) & 1) for bit in range(3)]
    bits.append(VDD * ((code_at(time - skew) >> 3) & 1))

    gate = np.full(len(time), levels[first], dtype=float)
    current = np.full(len(time), -1e-6)
    old = first
    for when, new in changes:
        tau, bump, bump_time, draw = shapes[(old, new)]
        after = time >= when
        elapsed = time[after] - when
        gate[after] = (levels[new] + (levels[old] - levels[new]) * np.exp(-elapsed / tau)
                       + bump * np.exp(-(((elapsed - bump_time) / 2e-9) ** 2)))
        current[after] = -1e-6 - draw * np.exp(-(((elapsed - 1e-9) / 0.5e-9) ** 2))
        old = new

    rows = np.column_stack([time, gate, *bits, current])
    header = " time v(ga) v(b0) v(b1) v(b2) v(b3) i(vvref)\n"
    body = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    (Path(folder) / name).write_text(header + body + "\n")


QUIET = (20e-9, 0.0, 10e-9, 0.0)
SHAPES = {step: QUIET for step in steps.ONE_CODE + steps.FULL_SCALE}
SHAPES.update({
    (7, 8): (100e-9, 0.0, 10e-9, 120e-6),
    (8, 7): (5e-9, -0.010, 60e-9, 0.0),
    (0, 8): (0.5e-6, 0.0, 10e-9, 0.0),
    (0, 15): (1e-6, 0.0, 10e-9, -80e-6),
    (15, 0): (0.5e-6, 0.0, 10e-9, 0.0),
})


def write_bench(folder, shapes=SHAPES, levels=LEVELS):
    write_levels(folder, levels)
    for name, run in RUNS.items():
        write_run(folder, name, run, shapes, levels)


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    steps.main()
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_tolerance_is_a_tenth_of_the_smaller_spacing():
    assert steps.tolerance(LEVELS, 7) == pytest.approx(0.004)
    assert steps.tolerance(LEVELS, 8) == pytest.approx(0.004)
    assert steps.tolerance(LEVELS, 0) == pytest.approx(0.05)
    assert steps.tolerance(LEVELS, 15) == pytest.approx(0.006)


def test_tolerance_needs_the_neighbours():
    levels = dict(LEVELS)
    del levels[3]
    with pytest.raises(DataError):
        steps.tolerance(levels, 2)


def test_settling_of_an_exponential():
    time = np.arange(0, 2e-6, 1e-9)
    gate = 0.83 - 0.04 * np.exp(-time / 100e-9)
    assert steps.settling(time, gate, 0.83, 0.004) == pytest.approx(100e-9 * np.log(10), rel=1e-3)


def test_settling_fails_when_the_run_ends_outside_the_band():
    time = np.arange(0, 1e-6, 1e-9)
    gate = 0.83 - 0.04 * np.exp(-time / 1e-6)
    with pytest.raises(DataError):
        steps.settling(time, gate, 0.83, 0.004)


def test_excursion_on_either_side_and_none_inside():
    assert steps.excursion(np.array([0.79, 0.833, 0.83]), 0.79, 0.83) == pytest.approx(0.003)
    assert steps.excursion(np.array([0.83, 0.785, 0.79]), 0.83, 0.79) == pytest.approx(0.005)
    assert steps.excursion(np.array([0.79, 0.81, 0.83]), 0.79, 0.83) == 0.0


def test_bench_files_give_known_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    found = figures(tmp_path, monkeypatch, capsys)
    # 10 mV under code 7's level on a 40 mV step
    assert found["excursion"] == pytest.approx(0.25, abs=1e-3)
    assert found["excursion_mv"] == pytest.approx(10.0, abs=0.02)
    # 40 mV into 4 mV takes tau ln 10, 1.2 V into 6 mV tau ln 200
    assert found["settle_one_us"] == pytest.approx(0.1 * np.log(10), rel=2e-3)
    assert found["settle_full_us"] == pytest.approx(1.0 * np.log(200), rel=2e-3)
    assert found["vref_peak_ua"] == pytest.approx(121.0, rel=1e-3)


def test_worst_steps_are_named(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    steps.main()
    out = capsys.readouterr().out
    assert "worst excursion: step 8 to 7, 0.250 of the step" in out
    assert "worst one-code settling: step 7 to 8," in out
    assert "worst multi-code settling: step 0 to 15," in out


@pytest.mark.parametrize("slow", [(2, 3), (3, 2), (14, 15), (1, 0)])
def test_slower_one_code_step_is_the_figure_in_either_order(tmp_path, monkeypatch, capsys, slow):
    shapes = {step: QUIET for step in SHAPES}
    shapes[slow] = (300e-9, 0.0, 10e-9, 0.0)
    write_bench(tmp_path, shapes)
    found = figures(tmp_path, monkeypatch, capsys)
    band = steps.tolerance(LEVELS, slow[1])
    span = abs(LEVELS[slow[1]] - LEVELS[slow[0]])
    assert found["settle_one_us"] == pytest.approx(0.3 * np.log(span / band), rel=2e-3)


@pytest.mark.parametrize("slow", [(0, 15), (15, 0), (0, 8), (8, 0)])
def test_slower_multi_code_step_is_the_figure_in_either_order(tmp_path, monkeypatch, capsys, slow):
    shapes = {step: QUIET for step in SHAPES}
    shapes[slow] = (2e-6, 0.0, 10e-9, 0.0)
    write_bench(tmp_path, shapes)
    found = figures(tmp_path, monkeypatch, capsys)
    # a tenth of the smaller spacing to the new code's neighbours
    band = {15: 0.006, 0: 0.05, 8: 0.004}[slow[1]]
    span = abs(LEVELS[slow[1]] - LEVELS[slow[0]])
    assert found["settle_full_us"] == pytest.approx(2.0 * np.log(span / band), rel=2e-3)


@pytest.mark.parametrize("large", [(7, 8), (15, 0), (2, 3), (3, 2)])
def test_larger_excursion_is_the_figure_in_either_order(tmp_path, monkeypatch, capsys, large):
    shapes = {step: (10e-9, 0.002, 200e-9, 0.0) for step in SHAPES}
    for step in SHAPES:
        if step[1] < step[0]:
            shapes[step] = (10e-9, -0.002, 200e-9, 0.0)
    # half of each step, over the new level going up and under it going down
    span = LEVELS[large[1]] - LEVELS[large[0]]
    shapes[large] = (10e-9, 0.5 * span, 200e-9, 0.0)
    write_bench(tmp_path, shapes)
    found = figures(tmp_path, monkeypatch, capsys)
    assert found["excursion"] == pytest.approx(0.5, abs=1e-3)


def test_returned_current_counts_by_its_size(tmp_path, monkeypatch, capsys):
    shapes = dict(SHAPES)
    shapes[(7, 8)] = (100e-9, 0.0, 10e-9, 20e-6)
    shapes[(0, 15)] = (1e-6, 0.0, 10e-9, -150e-6)
    write_bench(tmp_path, shapes)
    _, drawn, returned = steps.load(tmp_path)
    assert drawn == pytest.approx(21e-6, rel=1e-3)
    assert returned == pytest.approx(149e-6, rel=1e-3)
    found = figures(tmp_path, monkeypatch, capsys)
    assert found["vref_peak_ua"] == pytest.approx(149.0, rel=1e-3)


def test_a_swapped_edge_fails(tmp_path):
    write_bench(tmp_path)
    write_run(tmp_path, "steps_one7.txt", (7, [(1e-6, 15), (5e-6, 7)], 9e-6), {(7, 15): QUIET, (15, 7): QUIET})
    with pytest.raises(DataError):
        steps.load(tmp_path)


def test_a_step_from_an_unsettled_code_fails(tmp_path):
    write_bench(tmp_path)
    shapes = dict(SHAPES)
    shapes[(0, 15)] = (1e-6, 0.0, 10e-9, 0.0)
    shapes[(15, 0)] = (0.5e-6, 0.0, 10e-9, 0.0)
    run = (0, [(1e-6, 15), (3e-6, 0)], 25e-6)
    write_run(tmp_path, "steps_full15.txt", run, shapes)
    with pytest.raises(DataError):
        steps.load(tmp_path)


def test_missing_level_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    (tmp_path / "steps_level9.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        steps.main()
    assert str(stop.value).startswith("error:")


def test_missing_run_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "steps_full8.txt").unlink()
    with pytest.raises(DataError):
        steps.load(tmp_path)


def test_garbled_run_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    shutil.copy(CASES / "steps_garbled.txt", tmp_path / "steps_one4.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        steps.main()
    assert str(stop.value).startswith("error:")
