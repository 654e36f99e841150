"""Long-record readers: the mismatch summary, the characteristics table and the code tables."""

import numpy as np
import pytest

from ondalo import records, sparam
from ondalo.wrdata import DataError


def write_samples(folder, values):
    for index, figures in enumerate(values, start=1):
        sample = folder / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        lines = ["code  0: |S21|   -1.30 dB at 90 GHz"] + [f"{name} = {value}" for name, value in figures.items()]
        (sample / "post.log").write_text("\n".join(lines) + "\n")


def test_mismatch_summary_over_samples(tmp_path):
    write_samples(tmp_path, [{"range_db": 15.0, "rl_min_db": 23.0}, {"range_db": 15.4, "rl_min_db": 22.5},
                             {"range_db": 15.2, "rl_min_db": 24.0}])
    summary = records.mismatch(tmp_path)
    assert summary["range_db"] == (15.0, 15.2, 15.4, 3)
    assert summary["rl_min_db"][0] == 22.5


def test_mismatch_fails_on_a_sample_without_figures(tmp_path):
    write_samples(tmp_path, [{"range_db": 15.0}, {}])
    with pytest.raises(DataError):
        records.mismatch(tmp_path)


def test_mismatch_fails_without_samples(tmp_path):
    with pytest.raises(DataError):
        records.mismatch(tmp_path)


def test_characteristics_takes_the_worst_value_at_each_place(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "range"\nfigure = "sparam.range_db"\nmin = 4.0\nunit = "dB"\n'
                      '[[spec]]\nname = "rise"\nfigure = "sparam.rise_max_db"\nmax = 0.05\nunit = "dB"\nsamples = 20\n')
    project = tmp_path / "project.toml"
    project.write_text("")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "range,tt,15.2,dB,configured\nrange,tt,14.9,dB,configured\nrange,slow_hot,12.4,dB,configured\n"
                      "rise,tt sample 1,-0.8,dB,configured\nrise,tt sample 2,-0.2,dB,configured\n")
    table = records.characteristics(values, limits, project).splitlines()
    range_row = table[table.index("   * - range"):][:8]
    assert range_row[2:5] == ["     - 14.9", "     - 12.4", "     -"]
    rise_row = table[table.index("   * - rise"):][:8]
    assert rise_row[-1] == "     - -0.2"


# Code tables. |S21| falls 1 dB a code with +0.3 dB at code 5 and -0.3 dB at code 10,
# so the rms deviation from equal steps is 0.3 sqrt(2/16). The phase starts at
# 170 degrees and turns 2.3 degrees a code, past +180 at code 5.

SPREAD_DB = 0.3 * np.sqrt(2 / 16)
NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def code_level(code, slope_db):
    return -1.5 - slope_db * code + {5: 0.3, 10: -0.3}.get(code, 0.0)


def write_sparam(folder, slope_db=1.0, turn_deg=2.3):
    folder.mkdir(parents=True)
    header = "frequency " + " ".join(f"{name} {name}" for name in NAMES)
    for code in sparam.CODES:
        rows = []
        for frequency in sparam.FREQUENCIES:
            tilt = (frequency - sparam.CENTRE) / 10e9
            s21 = 10 ** ((code_level(code, slope_db) - 0.4 * tilt) / 20) * np.exp(1j * np.radians(170 + turn_deg * code - 20 * tilt))
            values = [frequency]
            for value in (0.05 + 0.01j, s21, s21, 0.04 - 0.02j):
                values += [value.real, value.imag]
            rows.append(" ".join(f"{value:.12e}" for value in values))
        (folder / f"sparam_code{code}.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_code_record_of_known_steps_and_phase(tmp_path):
    write_sparam(tmp_path / "tt")
    record = records.code_record(tmp_path / "tt")
    assert record["level_db"] == pytest.approx([code_level(code, 1.0) for code in sparam.CODES], abs=1e-9)
    assert record["step_spread_db"] == pytest.approx(SPREAD_DB, rel=1e-9)
    assert record["phase_deg"] == pytest.approx([170 + 2.3 * code for code in sparam.CODES], abs=1e-9)
    assert record["relative_phase_deg"][15] == pytest.approx(15 * 2.3, abs=1e-9)


def test_step_spread_is_against_the_line_from_code_0_to_15(tmp_path):
    # A steeper line alone changes nothing; only the two bumps count.
    write_sparam(tmp_path / "tt", slope_db=1.4, turn_deg=-3.0)
    record = records.code_record(tmp_path / "tt")
    assert record["step_spread_db"] == pytest.approx(SPREAD_DB, rel=1e-9)
    assert record["relative_phase_deg"][15] == pytest.approx(-45.0, abs=1e-9)


def test_code_tables_at_every_corner(tmp_path):
    for index, corner in enumerate(records.CORNERS):
        write_sparam(tmp_path / corner, slope_db=1.0 + 0.1 * index, turn_deg=2.3 + index)
    lines = records.code_tables(tmp_path).splitlines()
    relative = lines[lines.index("Insertion phase of S21 at 90 GHz relative to code 0 (degrees)"):]
    code15 = next(line for line in relative if line.startswith("  15  "))
    assert [float(word) for word in code15.split()[1:]] == pytest.approx([15 * (2.3 + index) for index in range(5)], abs=0.05)
    level = lines[lines.index("\\|S21\\| at 90 GHz (dB)"):]
    code8 = next(line for line in level if line.startswith("   8  "))
    assert [float(word) for word in code8.split()[1:]] == pytest.approx([-1.5 - 8 * (1.0 + 0.1 * index) for index in range(5)], abs=0.005)
    assert [float(word) for word in lines[-2].split()] == pytest.approx([SPREAD_DB] * 5, abs=5e-4)


def test_code_tables_fail_on_a_missing_corner(tmp_path):
    for corner in records.CORNERS[:-1]:
        write_sparam(tmp_path / corner)
    with pytest.raises(DataError, match=records.CORNERS[-1]):
        records.code_tables(tmp_path)


def test_code_tables_fail_on_a_missing_code(tmp_path):
    for corner in records.CORNERS:
        write_sparam(tmp_path / corner)
    (tmp_path / "slow_cold" / "sparam_code9.txt").unlink()
    with pytest.raises(DataError, match="sparam_code9"):
        records.code_tables(tmp_path)


def test_codes_command_fails_with_one_line(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["records", "codes", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        records.main()
    assert str(stop.value).startswith("error:") and "\n" not in str(stop.value)
