"""Compression point from synthetic transient files with known answers."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ondalo import compress
from ondalo.wrdata import DataError

CASES = Path(__file__).parent / "cases"


START_UP_PERIODS = 2.5


def waveform(amplitude, harmonic=0.0, offset=0.0, periods=27, steps=100):
    """A tone that grows as 1 - exp(-t/tau) from zero, as the drain tanks fill, over an offset."""
    time = np.arange(periods * steps + 1) / (steps * compress.FREQUENCY)
    phase = 2 * np.pi * compress.FREQUENCY * time + 0.3
    envelope = 1 - np.exp(-time * compress.FREQUENCY / START_UP_PERIODS)
    return time, envelope * amplitude * np.sin(phase) + harmonic * np.sin(2 * phase) + offset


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


def test_tone_reads_the_settled_end_over_whole_periods():
    # The first five periods hold about half the amplitude, and five and a half
    # periods let the offset leak in by about 2 %.
    time, voltage = waveform(0.25, harmonic=0.05, offset=0.05, steps=200)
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


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_source_amplitude_off_by_a_factor_of_two_fails(tmp_path, monkeypatch, capsys, factor):
    # A code 0 loss of 1.3 dB reads as +4.7 or -7.3 dB, outside 0 to -3 dB.
    gain_db = [-1.3 + 20 * np.log10(factor)] * len(compress.POWERS_DBM)
    write_sweep(tmp_path, gain_db)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        compress.main()
    assert str(stop.value).startswith("error: the gain at -20 dBm")
    assert "p1db_dbm" not in capsys.readouterr().out


@pytest.mark.parametrize("gain, passes", [(-0.01, True), (-2.99, True), (0.01, False), (-3.01, False)])
def test_small_signal_bound_is_the_passive_range(gain, passes):
    gain_db = np.array([gain, gain - 0.5])
    if passes:
        compress.check_small_signal(gain_db, 3.0)
    else:
        with pytest.raises(DataError):
            compress.check_small_signal(gain_db, 3.0)


def test_small_signal_bound_is_the_specification_code0_loss():
    assert compress.loss_limit() == 3.0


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
