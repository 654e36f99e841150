"""Coupler and drain inductor models, each simulated alone in ngspice."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ondalo import wrdata  # noqa: E402

SPICE = ROOT / "spice"
F0 = 90e9
EXCESS_LOSS_F0 = 0.6


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no result file."""


def simulate(folder, name, netlist, vectors):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    deck = folder / f"{name}.sp"
    result = folder / f"{name}.txt"
    deck.write_text(
        f"* {name}\n{netlist}\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "sp lin 21 80e9 100e9\n"
        f"wrdata {result.name} {' '.join(vectors)}\n"
        ".endc\n"
        ".end\n"
    )
    run = subprocess.run(
        [ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60
    )

    # ngspice can exit with 0 after an error in the control section, so the result file is checked too
    if run.returncode != 0 or not result.exists():
        log = (run.stdout + run.stderr)[-2000:]
        raise SimulationError(f"{deck}: ngspice exit {run.returncode}, no usable result\n{log}")
    return wrdata.read(result)


def at(frequency, values, target):
    return values[np.argmin(np.abs(frequency - target))]


def db(value):
    return 20 * np.log10(np.abs(value))


def degrees(value):
    return np.degrees(np.angle(value))


COUPLER_BENCH = f"""\
.include "{SPICE / 'coupler.sp'}"
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
vp3 p3 0 dc 0 ac 0 portnum 3 z0 50
vp4 p4 0 dc 0 ac 0 portnum 4 z0 50
x1 p1 p2 p3 p4 coupler"""

# Two inductors on separate one-ports, the second with its own value to show that l is passed on
DRAIN_VALUES = (320e-12, 120e-12)
DRAIN_BENCH = f"""\
.include "{SPICE / 'ind_drain.sp'}"
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
x1 p1 0 ind_drain
x2 p2 0 ind_drain l=120p"""


@pytest.fixture(scope="module")
def coupler(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupler")
    frequency, vectors = simulate(
        folder, "coupler", COUPLER_BENCH, ["s_1_1", "s_2_1", "s_3_1", "s_4_1"]
    )
    return frequency, {port: vectors[f"s_{port}_1"] for port in (1, 2, 3, 4)}


@pytest.fixture(scope="module")
def drain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drain")
    return simulate(folder, "drain", DRAIN_BENCH, ["s_1_1", "s_2_2"])


def excess_loss(s):
    return -10 * np.log10(np.abs(s[2]) ** 2 + np.abs(s[3]) ** 2)


# coupler

def test_excess_loss_follows_square_root(coupler):
    frequency, s = coupler
    loss = excess_loss(s)
    target = EXCESS_LOSS_F0 * np.sqrt(frequency / F0)
    for point in (80e9, 90e9, 100e9):
        assert abs(at(frequency, loss, point) - at(frequency, target, point)) <= 0.03, point
    assert np.max(np.abs(loss - target)) <= 0.03


def test_isolation(coupler):
    frequency, s = coupler
    assert abs(-at(frequency, db(s[4]), F0) - 25.0) <= 0.5


def test_split_and_quadrature(coupler):
    frequency, s = coupler

    # each output sits the whole excess loss below an even split
    expected = 10 * np.log10(2) + at(frequency, excess_loss(s), F0)
    assert abs(-at(frequency, db(s[2]), F0) - expected) <= 0.5
    assert abs(-at(frequency, db(s[3]), F0) - expected) <= 0.5

    # the coupled port leads the direct port
    assert abs(at(frequency, degrees(s[2] / s[3]), F0) - 90.0) <= 10.0


def test_quarter_wave(coupler):
    frequency, s = coupler

    # Within 5 degrees, because the line loss moves the through phase about 2 degrees past -90
    assert abs(at(frequency, degrees(s[3]), F0) + 90.0) <= 5.0


def test_return_loss(coupler):
    frequency, s = coupler
    assert np.min(-db(s[1])) >= 20.0


# drain inductor

def test_drain_inductor(drain):
    frequency, vectors = drain
    for reflection, inductance in zip((vectors["s_1_1"], vectors["s_2_2"]), DRAIN_VALUES):
        impedance = at(frequency, 50 * (1 + reflection) / (1 - reflection), F0)
        assert impedance.imag / impedance.real == pytest.approx(15, rel=0.01)
        assert impedance.imag / (2 * np.pi * F0) == pytest.approx(inductance, rel=0.01)


# failed runs

@pytest.mark.parametrize(
    "netlist, vectors",
    [
        ("vp1 p1 0 dc 0 ac 1 portnum 1 z0 50\nx1 p1 0 no_such_model", ["s_1_1"]),
        ("vp1 p1 0 dc 0 ac 1 portnum 1 z0 50\nr1 p1 0 50", ["s_9_9"]),
    ],
    ids=["unknown_subcircuit", "unknown_vector"],
)
def test_failed_run_raises(tmp_path, netlist, vectors):
    with pytest.raises((SimulationError, wrdata.DataError)):
        simulate(tmp_path, "broken", netlist, vectors)
