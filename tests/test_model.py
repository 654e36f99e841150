"""Loaded-coupler model against scikit-rf, hand results and made-up terminations."""

from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.network import connect

from ondalo import model
from ondalo.reduction import close, coupled_line, ideal_coupler, reflection, terminate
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


def coupled_load(frequencies=SWEEP):
    """A passive two-port load whose ports couple, with S12 and S21 unequal so that a transpose shows."""
    phase = frequencies / 1e11
    s = np.empty((len(frequencies), 2, 2), complex)
    s[:, 0, 0] = 0.6 * np.exp(1j * (0.4 + phase))
    s[:, 1, 1] = 0.3 * np.exp(-1j * (1.2 + 2 * phase))
    s[:, 0, 1] = 0.25 * np.exp(1j * (2.1 - phase))
    s[:, 1, 0] = 0.1 * np.exp(-1j * (0.5 + phase))
    return s


def nodal_network(frequencies, nodes, elements):
    """A network with one port at each node against node 0, from (node, node, admittance over frequencies)."""
    admittance = np.zeros((len(frequencies), nodes, nodes), complex)
    for first, second, value in elements:
        for node in (first, second):
            if node:
                admittance[:, node - 1, node - 1] += value
        if first and second:
            admittance[:, first - 1, second - 1] -= value
            admittance[:, second - 1, first - 1] -= value
    identity = np.eye(nodes)
    return network((identity - 50 * admittance) @ np.linalg.inv(identity + 50 * admittance), frequencies)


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
    diagonal = np.zeros((len(SWEEP), 2, 2), complex)
    diagonal[:, 0, 0], diagonal[:, 1, 1] = gamma_a, gamma_b
    assert np.abs(model.element(network(s), diagonal) - expected).max() < 1e-9


def test_two_port_load_agrees_with_skrf_connect():
    s = lossy_coupler()
    load = coupled_load()
    expected = connect(network(s), 1, network(load), 0, num=2).s
    assert np.abs(close(s, load) - expected).max() < 1e-9
    assert np.abs(close(s, load.transpose(0, 2, 1)) - expected).max() > 1e-3
    assert np.abs(close(s[1], load[1]) - expected[1]).max() < 1e-9


def test_coupling_of_the_load_moves_the_element():
    s = lossy_coupler()
    load = coupled_load()
    apart = load * np.eye(2)
    assert np.abs(close(s, apart) - terminate(s, load[:, 0, 0], load[:, 1, 1])).max() < 1e-12
    assert np.abs(close(s, apart) - close(s, load)).max() > 0.05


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


NO_ACCESS = model.Access(r_da=0.0, r_db=0.0, r_return=0.0, l_return=0.0)
ACCESS = model.Access(r_da=3.0, r_db=4.5, r_return=1.0, l_return=10e-12)
PAIR = model.Pair(resistance_a=120.0, capacitance_a=14e-15, resistance_b=75.0, capacitance_b=11e-15,
                  capacitance_mutual=0.8e-15)


def test_load_without_access_or_coupling_is_two_one_ports():
    inductor = model.Inductor(l=255e-12, q=15, f0=90e9)
    pair = PAIR._replace(capacitance_mutual=0.0)
    load = model.load_reflection(model.FREQUENCIES, model.pair_admittance(model.FREQUENCIES, pair), inductor, NO_ACCESS)
    omega = 2 * np.pi * model.FREQUENCIES
    shunt = model.inductor_admittance(model.FREQUENCIES, inductor)
    for port, (resistance, capacitance) in enumerate([(120.0, 14e-15), (75.0, 11e-15)]):
        admittance = 1 / resistance + 1j * omega * capacitance + shunt
        assert np.abs(load[:, port, port] - (1 - 50 * admittance) / (1 + 50 * admittance)).max() < 1e-12
    assert np.abs(load[:, 0, 1]).max() < 1e-15


def test_load_agrees_with_a_nodal_network_in_skrf():
    # access nodes: 1 da, 2 db, 3 core_da, 4 core_db, 5 core_vss; core nodes 1 to 3 the same pins
    inductor = model.Inductor(l=255e-12, q=15, f0=90e9)
    frequencies = model.FREQUENCIES
    omega = 2 * np.pi * frequencies
    shunt = model.inductor_admittance(frequencies, inductor)
    ones = np.ones(len(frequencies))
    access = nodal_network(frequencies, 5, [
        (1, 3, ones / ACCESS.r_da), (2, 4, ones / ACCESS.r_db),
        (5, 0, 1 / (ACCESS.r_return + 1j * omega * ACCESS.l_return)), (1, 0, shunt), (2, 0, shunt)])
    core = nodal_network(frequencies, 3, [
        (1, 3, 1 / PAIR.resistance_a + 1j * omega * PAIR.capacitance_a),
        (2, 3, 1 / PAIR.resistance_b + 1j * omega * PAIR.capacitance_b),
        (1, 2, 1j * omega * PAIR.capacitance_mutual)])
    expected = connect(access, 2, core, 0, num=3).s
    load = model.load_reflection(frequencies, model.pair_admittance(frequencies, PAIR), inductor, ACCESS)
    assert np.abs(load - expected).max() < 1e-9
    assert np.abs(expected[:, 0, 1]).max() > 0.005


def test_access_comes_out_of_the_termination_run():
    # The run's ports sit on da and db with no inductors: the pair behind the access.
    bare = model.pair_admittance(model.FREQUENCIES, PAIR)
    impedance = np.linalg.inv(bare) + model.access_impedance(model.FREQUENCIES, ACCESS)
    run = model.admittance_to_reflection(np.linalg.inv(impedance))
    fitted = model.fit_pair(model.FREQUENCIES, model.bare_admittance(model.FREQUENCIES, run, ACCESS))
    assert fitted == pytest.approx(PAIR, rel=1e-9)
    kept = model.fit_pair(model.FREQUENCIES, model.bare_admittance(model.FREQUENCIES, run, NO_ACCESS))
    assert abs(kept.resistance_a - PAIR.resistance_a) > 5


def test_project_inductor_is_read_from_its_subcircuit():
    inductor = model.read_inductor(ROOT / "spice" / "ind_drain.sp")
    assert inductor.l == pytest.approx(320e-12, rel=1e-12)
    assert inductor.q == pytest.approx(15)
    assert inductor.f0 == pytest.approx(90e9)


def test_project_inductor_has_its_quality_factor_at_f0():
    inductor = model.read_inductor(ROOT / "spice" / "ind_drain.sp")
    impedance = 1 / model.inductor_admittance(inductor.f0, inductor)
    assert impedance.imag / impedance.real == pytest.approx(15, rel=1e-12)
    assert impedance.imag / (2 * np.pi * inductor.f0) == pytest.approx(320e-12, rel=1e-12)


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


# RF access

def test_access_is_read_from_its_subcircuit():
    access = model.read_access(CASES / "model_access.sp")
    assert access == model.Access(r_da=pytest.approx(2.5), r_db=pytest.approx(2.7), r_return=pytest.approx(0.45),
                                  l_return=pytest.approx(6e-12))


def test_project_access_is_read():
    access = model.read_access(ROOT / "spice" / "access.sp")
    assert all(value >= 0 for value in (access.r_da, access.r_db, access.r_return, access.l_return))
    assert 0 < access.r_da < 100 and 0 < access.l_return < 1e-9


def test_access_without_a_default_is_refused(tmp_path):
    text = (CASES / "model_access.sp").read_text().replace("l_return=6p", "")
    (tmp_path / "access.sp").write_text(text)
    with pytest.raises(DataError, match="no default l_return"):
        model.read_access(tmp_path / "access.sp")


def test_access_with_an_expression_is_refused(tmp_path):
    text = (CASES / "model_access.sp").read_text().replace("r_db=2.7", "r_db={2*r_da}")
    (tmp_path / "access.sp").write_text(text)
    with pytest.raises(DataError, match="r_db"):
        model.read_access(tmp_path / "access.sp")


def test_access_impedance_shares_the_return():
    impedance = model.access_impedance(90e9, ACCESS)
    shared = 1.0 + 2j * np.pi * 90e9 * 10e-12
    assert impedance[0] == pytest.approx(np.array([[3.0 + shared, shared], [shared, 4.5 + shared]]))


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
    load = gamma[:, None, None] * np.eye(2)
    s = model.element(network(np.broadcast_to(ideal_coupler(), (3, 4, 4))), load)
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


def test_pair_follows_each_gate_and_the_mean_for_the_coupling():
    gates_b = [gate + 0.01 for gate in GATES]
    pairs = [model.Pair(resistance, capacitance, 2 * resistance, capacitance / 2, capacitance / 20)
             for resistance, capacitance in zip(RESISTANCES, CAPACITANCES)]
    interpolation = model.PairInterpolation(GATES, gates_b, pairs)
    assert interpolation.lowest == pytest.approx(0.31) and interpolation.highest == pytest.approx(1.0)
    pair = interpolation(0.5)
    assert pair.resistance_a == pytest.approx(800.0)
    assert pair.capacitance_a == pytest.approx(10e-15)
    assert 2 * 800.0 < pair.resistance_b < 2 * 5000.0
    assert interpolation(0.805).capacitance_mutual == pytest.approx(0.75e-15)


# Made-up model. An ideal coupler, R falling as exp(-vg/0.2 V) and C tuned out by a
# lossless inductor give S21 = -j*gamma with gamma real.

DECAY_PER_V = 5.0
CAPACITANCE = 12e-15


def made_up_model():
    gates = np.linspace(0.2, 1.2, 6)
    resistances = 2000.0 * np.exp(-DECAY_PER_V * (gates - 0.2))
    pairs = [model.Pair(resistance, CAPACITANCE, resistance, CAPACITANCE, 0.0) for resistance in resistances]
    interpolation = model.PairInterpolation(gates, gates, pairs)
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
    resistance = interpolation(gates).resistance_a
    s21 = model.s21_against_gate(coupler, interpolation, inductor, NO_ACCESS, gates)
    assert s21 == pytest.approx(-1j * reflection(resistance), abs=1e-9)


@pytest.mark.parametrize("gate, sign", [(0.4, -1), (0.8, -1), (1.1, 1)])
def test_am_slope_of_made_up_model(gate, sign):
    # R crosses 50 ohm near 0.94 V, where |S21| turns from falling to rising.
    coupler, interpolation, inductor = made_up_model()
    slope = model.am_slope(coupler, interpolation, inductor, NO_ACCESS, gate)
    assert np.sign(slope) == sign
    assert slope == pytest.approx(expected_slope(gate), rel=1e-4)


def test_am_slope_at_the_end_of_the_span_is_one_sided():
    coupler, interpolation, inductor = made_up_model()
    slope = model.am_slope(coupler, interpolation, inductor, NO_ACCESS, 0.2)
    assert slope == pytest.approx(expected_slope(0.2), rel=1e-2)
