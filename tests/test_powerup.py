"""Code 0 gate against code 1's level on made-up power-up runs."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ondalo import powerup
from ondalo.wrdata import DataError

CASES = Path(__file__).parent / "cases"
LEVEL = 0.5
TIME = np.linspace(0.0, 20e-3, 20001)


def ramp(start, length, top):
    return np.clip((TIME - start) / length, 0.0, 1.0) * top


def pulse(start, stop, height=0.9):
    """Gate at height from start to stop with 1 us edges, elsewhere at 0.1 V, so that it
    crosses the 0.5 V level at start and at stop."""
    rise = np.clip((TIME - start) / 1e-6 + 0.5, 0.0, 1.0)
    fall = np.clip((stop - TIME) / 1e-6 + 0.5, 0.0, 1.0)
    return 0.1 + (height - 0.1) * np.minimum(rise, fall)


def write(path, gate, supply):
    rows = np.column_stack([TIME, gate, supply])
    body = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    Path(path).write_text(" time v(xcore.ga) v(vdd)\n" + body + "\n")


def write_bench(folder, gates=None, supply=None, level=LEVEL):
    Path(folder, powerup.LEVEL_RUN).write_text(f" time v(xcore.ga)\n 0 0\n 6e-05 {level:.6e}\n")
    supply = ramp(1e-3, 11e-3, 3.3) if supply is None else supply
    gates = gates or {}
    for name in powerup.RUNS:
        write(Path(folder, name), gates.get(name, np.full(len(TIME), 0.05)), supply)


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    powerup.main()
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found.setdefault(name, []).append(float(value))
    return found


def test_one_stretch_before_the_supply_is_ready():
    # vdd reaches 3.0 V at 1 ms + 11 ms * 3.0 / 3.3 = 11 ms
    found = powerup.stay(TIME, pulse(2e-3, 3.2e-3), ramp(1e-3, 11e-3, 3.3), LEVEL)
    assert found.above_s == pytest.approx(1.2e-3, rel=1e-6)
    assert found.last_s == pytest.approx(3.2e-3, rel=1e-6)
    assert found.ready_s == pytest.approx(11e-3, rel=1e-6)
    assert powerup.clear_after_ready(found) == 0.0


def test_gate_that_clears_after_the_supply_counts_from_it():
    found = powerup.stay(TIME, pulse(10e-3, 11.005e-3), ramp(1e-3, 11e-3, 3.3), LEVEL)
    assert powerup.clear_after_ready(found) == pytest.approx(5e-6, rel=1e-3)


def test_two_stretches_add_and_the_later_one_is_last():
    gate = np.maximum(pulse(2e-3, 3e-3), pulse(5e-3, 5.5e-3))
    found = powerup.stay(TIME, gate, ramp(1e-3, 11e-3, 3.3), LEVEL)
    assert found.above_s == pytest.approx(1.5e-3, rel=1e-6)
    assert found.last_s == pytest.approx(5.5e-3, rel=1e-6)


def test_gate_above_from_the_start():
    gate = np.where(TIME < 4e-3, 0.7, 0.1)
    found = powerup.stay(TIME, gate, ramp(1e-3, 11e-3, 3.3), LEVEL)
    assert found.above_s == pytest.approx(4e-3, abs=2e-6)


def test_gate_never_above():
    found = powerup.stay(TIME, np.full(len(TIME), 0.2), ramp(1e-3, 11e-3, 3.3), LEVEL)
    assert found == (0.0, None, pytest.approx(11e-3))
    assert powerup.clear_after_ready(found) == 0.0


def test_supply_of_exactly_three_volts_is_ready_at_the_top_of_its_ramp():
    found = powerup.stay(TIME, pulse(2e-3, 3e-3), ramp(1e-3, 10e-3, 3.0), LEVEL)
    assert found.ready_s == pytest.approx(11e-3, abs=1e-5)


def test_gate_still_above_at_the_end_fails():
    with pytest.raises(DataError):
        powerup.stay(TIME, pulse(19e-3, 21e-3), ramp(1e-3, 11e-3, 3.3), LEVEL)


def test_supply_that_never_rises_fails():
    with pytest.raises(DataError):
        powerup.stay(TIME, pulse(2e-3, 3e-3), ramp(1e-3, 11e-3, 1.0), LEVEL)


@pytest.mark.parametrize("late", ["powerup_code0_slow0.txt", "powerup_code0_slow1.txt"])
def test_each_run_is_printed_and_the_longest_stay_is_the_figure(tmp_path, monkeypatch, capsys, late):
    early = "powerup_code0_slow1.txt" if late == "powerup_code0_slow0.txt" else "powerup_code0_slow0.txt"
    write_bench(tmp_path, {late: pulse(10e-3, 11.02e-3), early: pulse(2e-3, 2.3e-3)})
    found = figures(tmp_path, monkeypatch, capsys)
    assert found["code0_high_us"] == [pytest.approx(1020.0, rel=1e-4)]
    assert sorted(found["code0_clear_us"]) == [0.0, 0.0, 0.0, pytest.approx(20.0, rel=1e-3)]


def test_missing_run_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    Path(tmp_path, "powerup_code0_fast1.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        powerup.main()
    assert str(stop.value).startswith("error:")


def test_garbled_run_fails(tmp_path):
    write_bench(tmp_path)
    shutil.copy(CASES / "powerup_garbled.txt", Path(tmp_path, "powerup_code0_slow0.txt"))
    with pytest.raises(DataError):
        powerup.load(tmp_path)


def test_level_that_is_no_code_1_level_fails(tmp_path):
    write_bench(tmp_path, level=1.2)
    with pytest.raises(DataError):
        powerup.load(tmp_path)
