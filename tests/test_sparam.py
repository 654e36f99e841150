"""Figures of the sparam bench from synthetic sweeps with known answers."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ondalo import sparam
from ondalo.reduction import ideal_coupler, terminate
from ondalo.wrdata import DataError

CASES = Path(__file__).parent / "cases"
NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def write_code(folder, code, s11, s21, s22, frequencies=sparam.FREQUENCIES):
    """One wrdata file as the deck writes it, each vector a constant or a per-frequency array."""
    columns = [np.broadcast_to(np.asarray(value, complex), frequencies.shape) for value in (s11, s21, s21, s22)]
    header = "frequency " + " ".join(f"{name} {name}" for name in NAMES)
    rows = []
    for index, frequency in enumerate(frequencies):
        values = [frequency] + [part for column in columns for part in (column[index].real, column[index].imag)]
        rows.append(" ".join(f"{value:.10e}" for value in values))
    (Path(folder) / f"sparam_code{code}.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def write_levels(folder, levels_db, s11=0.01, s22=0.02):
    for code, level in enumerate(levels_db):
        write_code(folder, code, s11, 10 ** (level / 20) * np.exp(-1j * np.pi / 2), s22)


def staircase(rises=()):
    """|S21| in dB falling 1 dB a code from -1 dB, with (code, rise) pairs put in."""
    levels = [-1.0 - code for code in range(16)]
    for code, rise in rises:
        levels[code] = levels[code - 1] + rise
        for later in range(code + 1, 16):
            levels[later] = levels[later - 1] - 1.0
    return levels


def test_even_staircase(tmp_path):
    write_levels(tmp_path, staircase())
    values = sparam.figures(sparam.load(tmp_path))
    assert values["range_db"] == pytest.approx(15.0)
    assert values["il_code0_db"] == pytest.approx(1.0)
    assert values["s21_code15_db"] == pytest.approx(-16.0)
    assert values["s21_code15_90_db"] == pytest.approx(-16.0)
    assert values["rl_min_db"] == pytest.approx(-20 * np.log10(0.02))
    assert values["rise_max_db"] == pytest.approx(-1.0)
    assert values["fall_min_db"] == pytest.approx(1.0)


@pytest.mark.parametrize("rises", [((3, 0.3), (9, 0.1)), ((3, 0.1), (9, 0.3))])
def test_rise_is_caught_in_both_orders(tmp_path, rises):
    write_levels(tmp_path, staircase(rises))
    values = sparam.figures(sparam.load(tmp_path))
    assert values["rise_max_db"] == pytest.approx(0.3)
    assert values["fall_min_db"] == pytest.approx(-0.3)


def test_rise_into_code_12_counts_and_past_it_does_not(tmp_path):
    write_levels(tmp_path, staircase([(12, 0.2)]))
    assert sparam.figures(sparam.load(tmp_path))["rise_max_db"] == pytest.approx(0.2)
    write_levels(tmp_path, staircase([(13, 0.2)]))
    values = sparam.figures(sparam.load(tmp_path))
    assert values["rise_max_db"] == pytest.approx(-1.0)
    assert values["fall_min_db"] == pytest.approx(-0.2)


@pytest.mark.parametrize("s11, s22", [(0.1, 0.01), (0.01, 0.1)])
def test_worse_port_sets_return_loss_in_both_orders(tmp_path, s11, s22):
    write_levels(tmp_path, staircase(), s11=s11, s22=s22)
    assert sparam.figures(sparam.load(tmp_path))["rl_min_db"] == pytest.approx(20.0)


def test_code15_row_takes_the_band_edge(tmp_path):
    write_levels(tmp_path, staircase())
    s21 = np.full(sparam.FREQUENCIES.shape, 10 ** (-20 / 20), complex)
    s21[-1] = 10 ** (-8 / 20)
    write_code(tmp_path, 15, 0.01, s21, 0.02)
    values = sparam.figures(sparam.load(tmp_path))
    assert values["s21_code15_db"] == pytest.approx(-8.0)
    assert values["s21_code15_90_db"] == pytest.approx(-20.0)


def test_loaded_ideal_coupler_from_through_to_load(tmp_path):
    # Equal real terminations from an open to a match: S21 = -j gamma, S11 = 0.
    gammas = np.linspace(1.0, 0.1, 16)
    for code, gamma in enumerate(gammas):
        s = terminate(ideal_coupler(), gamma, gamma)
        write_code(tmp_path, code, s[0, 0] + 1e-3, s[1, 0], s[1, 1] + 1e-3)
    values = sparam.figures(sparam.load(tmp_path))
    assert values["il_code0_db"] == pytest.approx(0.0, abs=1e-9)
    assert values["range_db"] == pytest.approx(20.0)
    assert values["rl_min_db"] == pytest.approx(60.0)


def test_missing_code_fails(tmp_path):
    write_levels(tmp_path, staircase())
    (tmp_path / "sparam_code7.txt").unlink()
    with pytest.raises(DataError):
        sparam.load(tmp_path)


def test_missing_frequency_fails(tmp_path):
    write_levels(tmp_path, staircase())
    write_code(tmp_path, 4, 0.01, 0.5, 0.02, frequencies=np.delete(sparam.FREQUENCIES, 10))
    with pytest.raises(DataError):
        sparam.load(tmp_path)


def test_missing_vector_fails(tmp_path):
    write_levels(tmp_path, staircase())
    path = tmp_path / "sparam_code2.txt"
    path.write_text(path.read_text().replace("s_2_2 s_2_2", "s_3_3 s_3_3"))
    with pytest.raises(DataError):
        sparam.load(tmp_path)


@pytest.mark.parametrize("case", ["sparam_garbled.txt", "sparam_error_text.txt"])
def test_garbled_file_fails(tmp_path, case):
    write_levels(tmp_path, staircase())
    shutil.copy(CASES / case, tmp_path / "sparam_code9.txt")
    with pytest.raises(DataError):
        sparam.load(tmp_path)


def test_main_fails_on_a_missing_sweep(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path, staircase())
    (tmp_path / "sparam_code0.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        sparam.main()
    assert str(stop.value).startswith("error:")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path, staircase())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sparam.main()
    lines = capsys.readouterr().out.splitlines()
    assert "range_db = 15.0000" in lines
    assert "fall_min_db = 1.0000" in lines
