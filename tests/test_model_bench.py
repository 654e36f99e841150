"""The model bench's deck assembly and its figures from made-up block results."""

import numpy as np
import pytest
import skrf

from ondalo import model, model_bench
from ondalo.reduction import ideal_coupler


def test_expand_leaves_out_files_of_listed_cells(tmp_path):
    (tmp_path / "core.sp").write_text(".subckt ondalo_core a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "coupler.sp").write_text(".subckt coupler a b c d\n.ends\n")
    (tmp_path / "top.sp").write_text("title\n.include core.sp\n.INCLUDE coupler.sp\nx1 n1 n2 ondalo_core\n.end\n")
    text = model_bench.expand(tmp_path / "top.sp", {"ondalo_core"})
    assert "r1 a b 1k" not in text
    assert "left out: signoff supplies ondalo_core" in text
    assert ".subckt coupler a b c d" in text
    assert text.splitlines()[0] == "title"


def test_coupler_passes_of_an_ideal_coupler():
    s = np.array(np.broadcast_to(ideal_coupler(), (len(model.FREQUENCIES), 4, 4)))
    coupler = skrf.Network(frequency=skrf.Frequency.from_f(model.FREQUENCIES, unit="hz"), s=s, z0=50)
    with np.errstate(divide="ignore"):
        figures = model_bench.coupler_passes(coupler)
    assert figures["coupler_open_s21_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["coupler_short_s21_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["coupler_matched_s21_db"] < -200
    assert figures["coupler_pass_loss_db"] == pytest.approx(0.0, abs=1e-9)
