"""Datasheet figures drawn from a small synthetic sign-off run."""

import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from ondalo import compress, plots, sparam
from ondalo.wrdata import DataError

CASES = Path(__file__).parent / "cases"
NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def write_sparam(folder, spread_db):
    """sparam_codeK.txt for every code, |S21| falling (1 + spread_db) dB a code."""
    folder.mkdir(parents=True)
    header = "frequency " + " ".join(f"{name} {name}" for name in NAMES)
    tilt = (sparam.FREQUENCIES - sparam.CENTRE) / 10e9
    for code in sparam.CODES:
        s21 = 10 ** ((-1.5 - (1 + spread_db) * code - 0.3 * tilt) / 20) * np.exp(-1j * np.pi / 2)
        s11 = 0.03 + 0.01 * tilt + 0.001 * code
        s22 = 0.04 - 0.005 * tilt
        rows = []
        for index, frequency in enumerate(sparam.FREQUENCIES):
            values = [frequency]
            for value in (s11[index], s21[index], s21[index], s22[index]):
                values += [np.real(value), np.imag(value)]
            rows.append(" ".join(f"{value:.10e}" for value in values))
        (folder / f"sparam_code{code}.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def write_compress(folder, p1db_dbm):
    """compress_pP.txt files whose gain falls 1 dB near p1db_dbm."""
    folder.mkdir(parents=True)
    steps = 32
    time = np.arange(8 * steps + 1) / (steps * compress.FREQUENCY)
    for power in compress.POWERS_DBM:
        gain = -1.3 - 10 ** ((power - p1db_dbm) / 10)
        amplitude = np.sqrt(2 * compress.LOAD * 1e-3 * 10 ** ((power + gain) / 10))
        voltage = amplitude * np.sin(2 * np.pi * compress.FREQUENCY * time)
        rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, voltage))
        (folder / f"compress_p{power}.txt").write_text(" time v(p2)\n" + rows + "\n")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spec")
    for index, corner in enumerate(plots.CORNERS):
        write_sparam(folder / "sparam" / corner, 0.05 * (index - 2))
        write_compress(folder / "compress" / corner, 7.0 + 0.3 * index)
        (folder / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_model_codes.csv", folder / "model" / corner / "model_codes.csv")
    shutil.copy(CASES / "plots_am_noise.csv", folder / "model" / plots.TYPICAL / "am_noise.csv")
    return folder


@pytest.fixture
def spare(run, tmp_path):
    """A copy of the run that a test can break."""
    return Path(shutil.copytree(run, tmp_path / "spec"))


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_every_figure_is_written(run, tmp_path, capsys):
    plots.main([str(run), "--doc", str(tmp_path)])
    for name in plots.PLOTS:
        png = tmp_path / f"{name}.png"
        assert png.is_file()
        assert 0 < png.stat().st_size < 100_000
        assert png_size(png) == (600, 350)
    assert len(capsys.readouterr().out.splitlines()) == len(plots.PLOTS)


def test_only_draws_the_named_figures(run, tmp_path):
    plots.main([str(run), "--doc", str(tmp_path), "--only", "s21_vs_code,am_noise"])
    assert sorted(png.name for png in tmp_path.glob("*.png")) == ["am_noise.png", "s21_vs_code.png"]


@pytest.mark.parametrize("bench, name", [("sparam", "s21_vs_code"), ("compress", "compression"),
                                         ("model", "model_vs_extracted")])
def test_missing_corner_fails(spare, tmp_path, bench, name):
    shutil.rmtree(spare / bench / "slow_cold")
    png = tmp_path / f"{name}.png"
    with pytest.raises(DataError, match="slow_cold"):
        plots.PLOTS[name](spare, png)
    assert not png.exists()


def test_missing_file_is_named_in_one_line(spare, tmp_path):
    (spare / "compress" / "fast_cold" / "compress_p8.txt").unlink()
    with pytest.raises(SystemExit) as stop:
        plots.main([str(spare), "--doc", str(tmp_path), "--only", "compression"])
    message = str(stop.value)
    assert message.startswith("error: compression:")
    assert "fast_cold/compress_p8.txt" in message
    assert "\n" not in message
    assert not (tmp_path / "compression.png").exists()


def test_missing_noise_file_fails(spare, tmp_path):
    (spare / "model" / "tt" / "am_noise.csv").unlink()
    with pytest.raises(SystemExit) as stop:
        plots.main([str(spare), "--doc", str(tmp_path), "--only", "am_noise"])
    assert "am_noise.csv" in str(stop.value)


def test_model_header_must_match(spare, tmp_path):
    path = spare / "model" / "fast_hot" / "model_codes.csv"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("model_s21_db", "model_db")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="header"):
        plots.model_vs_extracted(spare, tmp_path / "model.png")


def test_model_needs_every_code(spare, tmp_path):
    path = spare / "model" / "tt" / "model_codes.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DataError, match="codes 0 to 15"):
        plots.model_vs_extracted(spare, tmp_path / "model.png")


def test_noise_needs_each_code_over_the_band(spare, tmp_path):
    path = spare / "model" / "tt" / "am_noise.csv"
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("1e+07,8,")]
    assert len(kept) == len(lines) - 1
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(DataError, match="code 8"):
        plots.am_noise(spare, tmp_path / "noise.png")


def test_unknown_figure_is_refused(run, tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main([str(run), "--doc", str(tmp_path), "--only", "s21_vs_code,noise"])
    assert stop.value.code == 2
