"""The crossings configuration written from the project and limits files."""

import tomllib

import pytest

from ondalo import crossings

BENCHES = [{"name": name, "deck": f"benches/{name}.sp"} for name in crossings.BENCHES + ["compress"]]


def limits():
    return {
        "kind": "models",
        "kit": "ihp-sg13g2",
        "models": {"no_liberty": "no timing view"},
        "corner": [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27, "params": {"vref": 1.2}}],
        "spec": [
            {"name": "range", "figure": "sparam.range_db", "min": 4.0, "unit": "dB"},
            {"name": "range_tt", "figure": "sparam.range_db", "min": 9.0, "unit": "dB", "corners": ["tt"], "reason": "typical"},
            {"name": "rl_min_mismatch", "figure": "sparam.rl_min_db", "min": 10.0, "samples": 20},
            {"name": "p1db", "figure": "compress.p1db_dbm", "min": -3.0},
        ],
    }


def written(project):
    return tomllib.loads(crossings.configuration(project, limits()))


def test_corners_benches_and_rows():
    config = written({"bench": BENCHES, "library": {"cells": ["term"]}})
    assert [corner["name"] for corner in config["corner"]] == ["ss_bcs_hot", "ss_bcs_cold", "ff_wcs_hot", "ff_wcs_cold"]
    assert {(corner["process"], corner["res"]) for corner in config["corner"]} == {("ss", "bcs"), ("ff", "wcs")}
    assert all(corner["params"] == {"vref": 1.2} for corner in config["corner"])
    assert [bench["name"] for bench in config["bench"]] == crossings.BENCHES
    rows = {row["name"]: row for row in config["spec"]}
    assert set(rows) == {"range", "range_tt"}
    assert "stretch" not in rows["range"] and rows["range_tt"]["stretch"] is True
    assert "corners" not in rows["range_tt"]
    assert config["library"] == {"cells": ["term"]}


def test_missing_bench_fails():
    with pytest.raises(ValueError, match="powerup"):
        crossings.configuration({"bench": [bench for bench in BENCHES if bench["name"] != "powerup"]}, limits())


def test_record_marks_a_missing_figure():
    config = written({"bench": BENCHES})
    values = [{"row": "range", "where": "ss_bcs_hot", "value": "13.6"},
              {"row": "range", "where": "ff_wcs_cold", "value": "17.0"},
              {"row": "range_tt", "where": "ss_bcs_cold", "value": "16.9"}]
    lines = crossings.record(config, values).splitlines()
    start = lines.index("   * - range")
    assert lines[start + 1:start + 6] == ["     - at least 4 dB", "     - 13.6", "     - no value", "     - no value", "     - 17.0"]
    start = lines.index("   * - range_tt")
    assert lines[start + 1] == "     - at least 9 dB (typical only)"
    assert lines[start + 3] == "     - 16.9"


@pytest.mark.parametrize("order", [1, -1])
def test_record_takes_the_worst_of_several_figures(order):
    config = written({"bench": BENCHES})
    printed = [("13.6", "ss_bcs_hot"), ("4.5", "ss_bcs_hot"), ("9.9", "ss_bcs_hot")][::order]
    values = [{"row": "range", "where": where, "value": value} for value, where in printed]
    lines = crossings.record(config, values).splitlines()
    start = lines.index("   * - range")
    assert lines[start + 2] == "     - 4.5"


def test_worst_of_a_window_row():
    row = {"min": 0.0, "max": 10.0}
    assert crossings.worst(row, ["0.5", "9.8", "3"]) == "9.8"
    assert crossings.worst(row, ["-0.1", "9.8"]) == "-0.1"
