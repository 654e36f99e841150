"""Compression point from synthetic transient files with known answers."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ondalo import compress
from ondalo.wrdata import DataError

CASES = Path(__file__).parent / "cases"


def waveform(amplitude, harmonic=0.0, periods=27, steps=100):
    time = np.arange(periods * steps + 1) / (steps * compress.FREQUENCY)
    phase = 2 * np.pi * compress.FREQUENCY * time + 0.3
    return time, amplitude * np.sin(phase) + harmonic * np.sin(2 * phase)


def write_sweep(folder, gain_db):
    """compress_pP.txt files whose tone gives gain_db[i] at POWERS_DBM[i]."""
    for power, gain in zip(compress.POWERS_DBM, gain_db):
        amplitude = np.sqrt(2 * compress.LOAD * 1e-3 * 10 ** ((power + gain) / 10))
        time, voltage = waveform(amplitude)
        rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, voltage))
        (Path(folder) / f"compress_p{power}.txt").write_text(" time v(p2)\n" + rows + "\n")


def test_tone_amplitude_ignores_a_harmonic():
    time, voltage = waveform(0.25, harmonic=0.1)
    assert compress.tone(time, voltage) == pytest.approx(0.25, rel=1e-3)


def test_gain_of_a_known_tone():
    # 0 dBm into 50 ohm is 0.316 V peak; half of it is 6 dB down.
    assert compress.gains([0.0], [0.5 * np.sqrt(0.1)])[0] == pytest.approx(-6.02, abs=0.01)


def test_p1db_interpolates_between_points():
    point, reached = compress.p1db([0, 2, 4, 6, 8], np.array([-1.0, -1.0, -1.0, -1.5, -2.5]))
    assert reached
    assert point == pytest.approx(7.0)


def test_p1db_not_reached_is_the_top_of_the_sweep():
    point, reached = compress.p1db([0, 2, 4], np.array([-1.0, -1.2, -1.9]))
    assert not reached
    assert point == 4


def test_p1db_needs_a_rising_sweep():
    with pytest.raises(DataError):
        compress.p1db([4, 2, 0], np.array([-1.0, -1.0, -3.0]))


def test_sweep_from_files(tmp_path, monkeypatch, capsys):
    gain_db = [-1.0] * len(compress.POWERS_DBM)
    gain_db[-2] = -1.5
    gain_db[-1] = -3.0
    write_sweep(tmp_path, gain_db)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    compress.main()
    out = capsys.readouterr().out.splitlines()
    # 1 dB down lies a third of the way from +8 to +10 dBm
    assert "p1db_dbm = 8.67" in out


def test_missing_power_fails(tmp_path):
    write_sweep(tmp_path, [-1.0] * len(compress.POWERS_DBM))
    (tmp_path / "compress_p4.txt").unlink()
    with pytest.raises(DataError):
        compress.load(tmp_path)


def test_short_run_fails(tmp_path):
    write_sweep(tmp_path, [-1.0] * len(compress.POWERS_DBM))
    time, voltage = waveform(0.1, periods=3)
    rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, voltage))
    (tmp_path / "compress_p0.txt").write_text(" time v(p2)\n" + rows + "\n")
    with pytest.raises(DataError):
        compress.load(tmp_path)


def test_garbled_file_fails(tmp_path, monkeypatch):
    write_sweep(tmp_path, [-1.0] * len(compress.POWERS_DBM))
    shutil.copy(CASES / "compress_garbled.txt", tmp_path / "compress_p-6.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        compress.main()
    assert str(stop.value).startswith("error:")
