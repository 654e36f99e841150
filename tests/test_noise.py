"""Gate noise readers, per-device contributions and the AM noise conversion."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ondalo import noise
from ondalo.wrdata import DataError

CASES = Path(__file__).parent / "cases"


def gate_folder(folder, case="noise_gate.txt", codes=noise.CODES):
    for code in codes:
        shutil.copy(CASES / case, Path(folder) / f"noise_code{code}.txt")
    return folder


def device_folder(folder, code=8):
    shutil.copy(CASES / "noise_devices_raw.txt", Path(folder) / f"noise_devices_code{code}.raw")
    return folder


# gate noise

def test_reads_every_code(tmp_path):
    spectra = noise.read_gate_noise(gate_folder(tmp_path))
    assert sorted(spectra) == [1, 8, 14]
    frequency, density = spectra[8]
    assert frequency[0] == 10.0 and frequency[-1] == 1e7
    assert noise.spot(frequency, density, 1e3) == pytest.approx(4.1e-7)
    assert noise.spot(frequency, density, 1e6) == pytest.approx(9.5e-8)


def test_missing_code_is_an_error(tmp_path):
    gate_folder(tmp_path, codes=(1, 8))
    with pytest.raises(DataError, match="noise_code14"):
        noise.read_gate_noise(tmp_path)


def test_short_sweep_is_an_error(tmp_path):
    gate_folder(tmp_path, case="noise_gate_short.txt")
    with pytest.raises(DataError, match="does not cover"):
        noise.read_gate_noise(tmp_path)


def test_header_only_is_an_error(tmp_path):
    (tmp_path / "noise_code1.txt").write_text(" frequency       onoise_spectrum\n")
    with pytest.raises(DataError, match="no data rows"):
        noise.read_gate_noise(tmp_path, codes=(1,))


def test_other_vector_is_an_error(tmp_path):
    text = (CASES / "noise_gate.txt").read_text().replace("onoise_spectrum", "inoise_spectrum")
    (tmp_path / "noise_code1.txt").write_text(text)
    with pytest.raises(DataError, match="onoise_spectrum"):
        noise.read_gate_noise(tmp_path, codes=(1,))


def test_integrated_noise_of_known_shapes():
    frequency = np.logspace(1, 7, 61)
    flat = noise.integrated_noise(frequency, np.full(61, 20e-9))
    assert flat == pytest.approx(20e-9 * np.sqrt(1e7 - 10))

    # 1/f power: 1 uV/rtHz at 1 Hz gives 1e-12 ln(1e6) V^2
    flicker = noise.integrated_noise(frequency, 1e-6 / np.sqrt(frequency))
    assert flicker == pytest.approx(1e-6 * np.sqrt(np.log(1e6)))


# per-device contributions

def test_contributions_list_every_noisy_element(tmp_path):
    rows = noise.contributions(device_folder(tmp_path), CASES / "noise_netlist.spice", 8)
    assert rows == [
        ("xbuf.x1", "sg13_hv_nmos", pytest.approx(2.0e-7)),
        ("xgn.x0", "rhigh", pytest.approx(2.7e-8)),
        ("xbuf.rfloat0", "resistor", pytest.approx(3.0e-9)),
        ("xgn.x2", "cap_cmim", pytest.approx(1.0e-12)),
        ("xdac.x3", "rhigh", 0.0),
        ("xdac.x4", "rhigh", 0.0),
        ("xbuf.x10", "sg13_hv_pmos", 0.0),
    ]


def test_silent_resistor_is_counted(tmp_path):
    rows = noise.contributions(device_folder(tmp_path), CASES / "noise_netlist.spice", 8)
    rhigh = [row for row in rows if row[1] == "rhigh"]
    assert len(rhigh) == 3
    assert sum(1 for row in rhigh if row[2] == 0.0) == 2


def test_rhigh_share(tmp_path):
    rows = noise.contributions(device_folder(tmp_path), CASES / "noise_netlist.spice", 8)
    total = 2.0e-7 ** 2 + 2.7e-8 ** 2 + 3.0e-9 ** 2 + 1.0e-12 ** 2
    assert noise.share(rows) == pytest.approx(2.7e-8 ** 2 / total)


def test_contributions_at_another_frequency(tmp_path):
    rows = noise.contributions(device_folder(tmp_path), CASES / "noise_netlist.spice", 8, at=1e4)
    assert dict((row[0], row[2]) for row in rows)["xbuf.x1"] == pytest.approx(7.0e-8)


def test_device_totals_leave_out_sources():
    names, _ = noise.read_raw(CASES / "noise_devices_raw.txt")
    paths = set(noise.device_totals(names).values())
    assert "xgn.x0.nr1" in paths and "xbuf.x1.nsg13_hv_nmos" in paths and "rb0" in paths
    assert not any(" " in path or path.endswith(("_flicker", "_thermal")) for path in paths)


def test_missing_device_file_is_an_error(tmp_path):
    with pytest.raises(DataError, match="noise_devices_code8"):
        noise.contributions(tmp_path, CASES / "noise_netlist.spice", 8)


def test_cut_raw_file_is_an_error(tmp_path):
    text = (CASES / "noise_devices_raw.txt").read_text()
    (tmp_path / "noise_devices_code8.raw").write_text(text[:-200])
    with pytest.raises(DataError, match="values for 3 points"):
        noise.contributions(tmp_path, CASES / "noise_netlist.spice", 8)


# conversion

def test_am_noise_worked_example():
    # 100 nV/rtHz at 2 /V: S_a = (2e-7)^2 = 4e-14 /Hz, L_AM = 10 log10(2e-14) = -136.99 dBc/Hz
    assert noise.am_noise_dbc(100e-9, 2.0) == pytest.approx(-136.9897, abs=1e-4)
    assert noise.am_noise_dbc(100e-9, -2.0) == pytest.approx(-136.9897, abs=1e-4)


def test_am_noise_follows_the_density():
    dbc = noise.am_noise_dbc(np.array([100e-9, 1e-6]), 2.0)
    assert dbc[1] - dbc[0] == pytest.approx(20.0)


def test_noise_figure_is_the_loss():
    assert noise.passive_noise_figure_db(0.5) == pytest.approx(6.0206, abs=1e-4)
    assert noise.passive_noise_figure_db(-0.5j) == pytest.approx(6.0206, abs=1e-4)
    assert noise.passive_noise_figure_db(10 ** (-1.5 / 20)) == pytest.approx(1.5)
