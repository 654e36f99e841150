"""Long-record readers: the mismatch summary and the characteristics table."""

import pytest

from ondalo import records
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
