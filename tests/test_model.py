"""Loaded-coupler model against scikit-rf, hand results and made-up terminations."""

from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.network import connect

from ondalo import model
from ondalo.reduction import coupled_line, ideal_coupler, reflection, terminate
from ondalo.wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SWEEP = np.array([85e9, 90e9, 95e9])


def network(s, frequencies=SWEEP):
    s = np.asarray(s, complex)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=50)


def lossy_coupler(frequencies=SWEEP):
    """Coupled line a little off quarter wave, with loss, a leak from I to IV and port mismatch."""
    s = np.stack([0.9 * coupled_line(np.pi / 2 * frequency / 88e9) for frequency in frequencies])
    leak = 0.03 * np.exp(1j * (0.7 + frequencies / 1e11))
    s[:, 0, 3] += leak
    s[:, 3, 0] += leak
    for port, (size, phase) in enumerate([(0.04, 0.3), (0.02, -1.1), (0.03, 2.0), (0.01, -2.6)]):
        s[:, port, port] += size * np.exp(1j * (phase + frequencies / 5e10))
    return s


def loads(frequencies=SWEEP):
    gamma_a = 0.8 * np.exp(1j * (0.4 + frequencies / 1e11))
    gamma_b = 0.35 * np.exp(-1j * (1.2 + 2 * frequencies / 1e11))
    return gamma_a, gamma_b


def close_with_skrf(s, gamma_a, gamma_b):
    # After the load on port II goes, skrf renumbers I, III, IV as 0, 1, 2.
    loaded = connect(network(s), 1, network(gamma_a[:, None, None]), 0)
    return connect(loaded, 1, network(gamma_b[:, None, None]), 0).s


# Reduction against scikit-rf

def test_lossy_coupler_is_reciprocal_and_passive():
    s = lossy_coupler()
    assert np.abs(s - s.transpose(0, 2, 1)).max() == 0
    assert np.linalg.svd(s, compute_uv=False).max() < 1
    assert np.abs(s[:, 0, 3]).min() > 0.01


def test_terminate_agrees_with_skrf_connect():
    s = lossy_coupler()
    gamma_a, gamma_b = loads()
    expected = close_with_skrf(s, gamma_a, gamma_b)
    assert np.abs(terminate(s, gamma_a, gamma_b) - expected).max() < 1e-9
    assert np.abs(model.element(network(s), gamma_a, gamma_b) - expected).max() < 1e-9


def test_swapped_loads_agree_with_skrf_and_differ():
    s = lossy_coupler()
    gamma_a, gamma_b = loads()
    expected = close_with_skrf(s, gamma_b, gamma_a)
    assert np.abs(terminate(s, gamma_b, gamma_a) - expected).max() < 1e-9
    assert np.abs(expected - close_with_skrf(s, gamma_a, gamma_b)).max() > 0.05


# Terminations and the drain inductor

def test_fit_rc_recovers_known_values():
    omega = 2 * np.pi * model.FREQUENCIES
    admittance = 1 / 180.0 + 1j * omega * 12.3e-15
    resistance, capacitance = model.fit_rc(model.FREQUENCIES, admittance)
    assert resistance == pytest.approx(180.0, rel=1e-12)
    assert capacitance == pytest.approx(12.3e-15, rel=1e-12)


def test_fit_rc_takes_the_mean_conductance():
    conductance = np.linspace(1 / 200, 1 / 100, len(model.FREQUENCIES))
    resistance, _ = model.fit_rc(model.FREQUENCIES, conductance + 0j)
    assert resistance == pytest.approx(1 / np.mean(conductance))


def test_port_admittance_inverts_termination_reflection():
    inductor = model.Inductor(l=255e-12, q=15, f0=90e9)
    gamma = model.termination_reflection(model.FREQUENCIES, 120.0, 14e-15, inductor)
    expected = model.termination_admittance(model.FREQUENCIES, 120.0, 14e-15, inductor)
    assert np.abs(model.port_admittance(gamma) - expected).max() < 1e-15
    assert model.port_admittance(reflection(150.0)) == pytest.approx(1 / 150.0)


def test_project_inductor_is_read_from_its_subcircuit():
    inductor = model.read_inductor(ROOT / "spice" / "ind_drain.sp")
    assert inductor.l == pytest.approx(255e-12, rel=1e-12)
    assert inductor.q == pytest.approx(15)
    assert inductor.f0 == pytest.approx(90e9)


def test_project_inductor_has_its_quality_factor_at_f0():
    inductor = model.read_inductor(ROOT / "spice" / "ind_drain.sp")
    impedance = 1 / model.inductor_admittance(inductor.f0, inductor)
    assert impedance.imag / impedance.real == pytest.approx(15, rel=1e-12)
    assert impedance.imag / (2 * np.pi * inductor.f0) == pytest.approx(255e-12, rel=1e-12)


def test_inductor_series_resistance_is_fixed_with_frequency():
    inductor = model.Inductor(l=255e-12, q=15, f0=90e9)
    impedance = 1 / model.inductor_admittance(model.FREQUENCIES, inductor)
    assert np.ptp(impedance.real) < 1e-9


def test_inductor_on_continuation_lines():
    inductor = model.read_inductor(CASES / "model_inductor_continued.sp")
    assert inductor == model.Inductor(l=pytest.approx(0.3e-9), q=12.0, f0=pytest.approx(90e9))


def test_inductor_without_q_is_refused():
    with pytest.raises(DataError, match="no default q"):
        model.read_inductor(CASES / "model_inductor_no_q.sp")


def test_missing_inductor_file_is_refused(tmp_path):
    with pytest.raises(DataError):
        model.read_inductor(tmp_path / "absent.sp")


@pytest.mark.parametrize("text, value", [
    ("255p", 255e-12), ("90e9", 90e9), ("1.5meg", 1.5e6), ("2m", 2e-3), ("2M", 2e-3),
    ("3k", 3e3), ("4u", 4e-6), ("0.3nH", 0.3e-9), ("5f", 5e-15), ("90g", 90e9), ("15", 15.0),
])
def test_spice_number_suffixes(text, value):
    assert model.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_expression_is_not_a_number():
    with pytest.raises(ValueError):
        model.spice_number("{2*l}")


# Ideal coupler and the coupler file

def test_ideal_coupler_with_equal_terminations_gives_minus_j_gamma():
    gamma = np.array([0.3 - 0.4j, -0.2 + 0.1j, 0.9j])
    s = model.element(network(np.broadcast_to(ideal_coupler(), (3, 4, 4))), gamma, gamma)
    assert np.abs(s[:, 0, 0]).max() < 1e-12
    assert np.abs(s[:, 1, 1]).max() < 1e-12
    assert np.abs(s[:, 1, 0] - (-1j * gamma)).max() < 1e-12


def test_coupler_file_is_read_in_order():
    frequencies = np.array([89e9, 90e9, 91e9])
    coupler = model.coupler_network(CASES / "model_coupler.txt", frequencies=frequencies)
    assert coupler.nports == 4
    assert np.allclose(coupler.f, frequencies)
    assert np.all(coupler.z0 == 50)
    for row in range(4):
        for column in range(4):
            expected = 0.1 * (row + 1) + 0.01 * (column + 1) + 0.001j * np.arange(1, 4)
            assert coupler.s[:, row, column] == pytest.approx(expected, abs=1e-12)


def test_coupler_file_off_the_bench_sweep_is_refused():
    with pytest.raises(DataError, match="sweep"):
        model.coupler_network(CASES / "model_coupler.txt")


def test_coupler_file_without_a_vector_is_refused(tmp_path):
    lines = (CASES / "model_coupler.txt").read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "s_3_2"]
    rows = [" ".join(line.split()[index] for index in keep) for line in lines]
    (tmp_path / "coupler.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(DataError, match="s_3_2"):
        model.coupler_network(tmp_path / "coupler.txt", frequencies=np.array([89e9, 90e9, 91e9]))


def test_coupler_between_sweep_points_is_linear():
    coupler = network(lossy_coupler())
    assert model.coupler_at(coupler, 90e9) == pytest.approx(coupler.s[1])
    assert model.coupler_at(coupler, 87.5e9) == pytest.approx((coupler.s[0] + coupler.s[1]) / 2)
    with pytest.raises(ValueError):
        model.coupler_at(coupler, 100e9)


# Gate voltage

GATES = [0.8, 0.3, 1.0, 0.5, 0.6]
RESISTANCES = [90.0, 5000.0, 40.0, 800.0, 300.0]
CAPACITANCES = [15e-15, 8e-15, 16e-15, 10e-15, 12e-15]


def test_interpolation_passes_through_its_points():
    interpolation = model.GateInterpolation(GATES, RESISTANCES, CAPACITANCES)
    resistance, capacitance = interpolation(GATES)
    assert resistance == pytest.approx(RESISTANCES, rel=1e-12)
    assert capacitance == pytest.approx(CAPACITANCES, rel=1e-12)


def test_interpolation_is_monotone_between_its_points():
    interpolation = model.GateInterpolation(GATES, RESISTANCES, CAPACITANCES)
    resistance, capacitance = interpolation(np.linspace(0.3, 1.0, 701))
    assert np.all(np.diff(resistance) < 0)
    assert np.all(np.diff(capacitance) >= 0)


def test_interpolation_refuses_repeated_gates_and_outside_gates():
    with pytest.raises(ValueError, match="repeated"):
        model.GateInterpolation([0.3, 0.5, 0.5], [500.0, 200.0, 100.0], [8e-15, 9e-15, 10e-15])
    interpolation = model.GateInterpolation(GATES, RESISTANCES, CAPACITANCES)
    with pytest.raises(ValueError):
        interpolation(1.01)


# Made-up model. An ideal coupler, R falling as exp(-vg/0.2 V) and C tuned out by a
# lossless inductor give S21 = -j*gamma with gamma real.

DECAY_PER_V = 5.0
CAPACITANCE = 12e-15


def made_up_model():
    gates = np.linspace(0.2, 1.2, 6)
    resistances = 2000.0 * np.exp(-DECAY_PER_V * (gates - 0.2))
    interpolation = model.GateInterpolation(gates, resistances, np.full(6, CAPACITANCE))
    inductor = model.Inductor(l=1 / ((2 * np.pi * 90e9) ** 2 * CAPACITANCE), q=1e9, f0=90e9)
    coupler = network(np.broadcast_to(ideal_coupler(), (3, 4, 4)))
    return coupler, interpolation, inductor


def expected_slope(gate):
    # x = 50*G, |gamma| = |1 - x|/(1 + x) and dx/dvg = DECAY_PER_V * x
    x = 50.0 / (2000.0 * np.exp(-DECAY_PER_V * (gate - 0.2)))
    return -2 * DECAY_PER_V * x / (1 - x**2)


def test_made_up_s21_is_minus_j_gamma():
    coupler, interpolation, inductor = made_up_model()
    gates = np.array([0.3, 0.7, 1.1])
    resistance, _ = interpolation(gates)
    s21 = model.s21_against_gate(coupler, interpolation, interpolation, inductor, gates)
    assert s21 == pytest.approx(-1j * reflection(resistance), abs=1e-9)


@pytest.mark.parametrize("gate, sign", [(0.4, -1), (0.8, -1), (1.1, 1)])
def test_am_slope_of_made_up_model(gate, sign):
    # R crosses 50 ohm near 0.94 V, where |S21| turns from falling to rising.
    coupler, interpolation, inductor = made_up_model()
    slope = model.am_slope(coupler, interpolation, interpolation, inductor, gate)
    assert np.sign(slope) == sign
    assert slope == pytest.approx(expected_slope(gate), rel=1e-4)


def test_am_slope_at_the_end_of_the_span_is_one_sided():
    coupler, interpolation, inductor = made_up_model()
    slope = model.am_slope(coupler, interpolation, interpolation, inductor, 0.2)
    assert slope == pytest.approx(expected_slope(0.2), rel=1e-2)
