"""The model bench's deck assembly and its figures from made-up block results."""

import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from ondalo import model, model_bench, noise, sparam
from ondalo.reduction import coupled_line, ideal_coupler
from ondalo.wrdata import DataError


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


# Made-up block results. The coupler is lossy, leaks and has unequal ports, and the
# two terminations differ, so that a swap of A and B or a transposed load shows.

CASES = Path(__file__).parent / "cases"
ACCESS_FILE = CASES / "model_access.sp"
INDUCTOR_FILE = CASES / "model_inductor_continued.sp"
FREQUENCIES = model.FREQUENCIES
NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def asymmetric_coupler(frequencies=FREQUENCIES):
    s = np.stack([0.9 * coupled_line(np.pi / 2 * frequency / 88e9) for frequency in frequencies])
    leak = 0.05 * np.exp(1j * (0.7 + frequencies / 1e11))
    s[:, 0, 3] += leak
    s[:, 3, 0] += leak
    for port, (size, phase) in enumerate([(0.04, 0.3), (0.12, -1.1), (0.02, 2.0), (0.01, -2.6)]):
        s[:, port, port] += size * np.exp(1j * (phase + frequencies / 5e10))
    return s


def made_up_pair(code):
    resistance_a = 3000.0 * np.exp(-0.26 * code)
    return model.Pair(resistance_a, 12e-15 + 0.1e-15 * code, 0.6 * resistance_a + 20.0, 9e-15, 0.8e-15)


def gates(code):
    return 0.04 + 0.07 * code, 0.053 + 0.07 * code


def write_columns(path, scale, vectors):
    header = ["frequency"] + [name for name, value in vectors for _ in range(1 + np.iscomplexobj(value))]
    rows = []
    for index, point in enumerate(scale):
        values = [point]
        for _, value in vectors:
            values += [value[index].real, value[index].imag] if np.iscomplexobj(value) else [value[index]]
        rows.append(" ".join(f"{value:.15e}" for value in values))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def write_two_port(path, s, frequencies=FREQUENCIES):
    write_columns(path, frequencies, [(name, s[:, int(name[2]) - 1, int(name[4]) - 1]) for name in NAMES])


def write_gates(path, gate_a, gate_b, prefix="xcore"):
    path.write_text(f" vdd v({prefix}.ga) v({prefix}.gb)\n 3.3 {gate_a:.12e} {gate_b:.12e}\n")


def made_up_model(folder):
    """The model bench's parts and complex S21 over the band of each code, from the files it writes."""
    write_columns(folder / "coupler.txt", FREQUENCIES,
                  [(f"s_{row + 1}_{column + 1}", asymmetric_coupler()[:, row, column])
                   for row in range(4) for column in range(4)])
    access = model.read_access(ACCESS_FILE)
    inductor = model.read_inductor(INDUCTOR_FILE)
    coupler = model.coupler_network(folder / "coupler.txt")
    through = {}
    for code in model_bench.CODES:
        bare = model.pair_admittance(FREQUENCIES, made_up_pair(code))
        run = model.admittance_to_reflection(np.linalg.inv(np.linalg.inv(bare) + model.access_impedance(FREQUENCIES, access)))
        write_two_port(folder / f"termination_code{code}.txt", run)
        write_gates(folder / f"gates_code{code}.txt", *gates(code))
        load = model.load_reflection(FREQUENCIES, bare, inductor, access)
        through[code] = model.element(coupler, load)[:, 1, 0]
    return through


def offset_scale(frequencies=FREQUENCIES):
    # 1 at 90 GHz and nowhere else in the sweep, and lopsided about it. A row read at
    # another frequency, or averaged over the band, then misses the stated offset.
    detuning = (frequencies - sparam.CENTRE) / 10e9
    return 1 + 0.4 * detuning + 0.3 * detuning**2


def write_element(folder, through, offsets_db):
    """sparam_codeK.txt with |S21| off the model by offsets_db[code] at 90 GHz (times offset_scale
    over the sweep), and S11 and S22 unlike S21."""
    for code in model_bench.CODES:
        s21 = through[code] * 10 ** (offsets_db[code] * offset_scale() / 20)
        s = np.empty((len(FREQUENCIES), 2, 2), complex)
        s[:, 0, 0] = 0.2 * np.exp(1j * (0.3 + 0.1 * code))
        s[:, 1, 1] = 0.15 * np.exp(-1j * (0.8 + 0.1 * code))
        s[:, 1, 0] = s[:, 0, 1] = s21
        write_two_port(folder / f"sparam_code{code}.txt", s)


def rows_of(folder):
    parts = model_bench.load_model(folder, ACCESS_FILE, INDUCTOR_FILE)
    return model_bench.model_rows(*model_bench.centre_levels(parts, sparam.load(folder)))


# Offsets of the element from the model, dB. In the first, the worst low code is the
# last of its group and negative, the worst high code the first and positive, and code
# 13 is worse than every low code. In the second, the worst low code is the first and
# positive, the worst high code the last and negative, and code 12 is worse than every
# high code. The smaller rival of each group has the other sign. Each offset is the
# stated one at 90 GHz only.
OFFSETS = {
    "late low, early high": ({0: 0.25, 5: -0.02, 12: -0.40, 13: 1.10, 14: 0.05, 15: -0.60}, 0.40, 1.10),
    "early low, late high": ({0: 0.45, 7: 0.03, 12: -0.35, 13: 0.20, 14: -0.05, 15: -0.30}, 0.45, 0.30),
}


@pytest.mark.parametrize("case", OFFSETS)
def test_model_rows_take_the_worst_code_of_each_group(tmp_path, case):
    offsets, low, high = OFFSETS[case]
    through = made_up_model(tmp_path)
    write_element(tmp_path, through, {code: offsets.get(code, 0.01) for code in model_bench.CODES})
    rows = rows_of(tmp_path)
    assert rows["err_low_db"] == pytest.approx(low, abs=1e-6)
    assert rows["err_high_db"] == pytest.approx(high, abs=1e-6)


def test_model_rows_are_zero_on_the_model_itself(tmp_path):
    through = made_up_model(tmp_path)
    write_element(tmp_path, through, {code: 0.0 for code in model_bench.CODES})
    rows = rows_of(tmp_path)
    assert rows["err_low_db"] < 1e-9 and rows["err_high_db"] < 1e-9


def test_made_up_terminations_tell_a_from_b(tmp_path):
    # A and B swapped must move S21 well past the tolerance of the row tests.
    made_up_model(tmp_path)
    parts = model_bench.load_model(tmp_path, ACCESS_FILE, INDUCTOR_FILE)
    swapped = {code: fit._replace(gate_a=fit.gate_b, gate_b=fit.gate_a, resistance_a=fit.resistance_b,
                                  capacitance_a=fit.capacitance_b, resistance_b=fit.resistance_a,
                                  capacitance_b=fit.capacitance_a) for code, fit in parts.fits.items()}
    centre = sparam.centre_index()
    normal = model_bench.model_s21(parts)
    other = model_bench.model_s21(parts._replace(fits=swapped))
    assert min(abs(sparam.db(normal[code][centre]) - sparam.db(other[code][centre])) for code in model_bench.CODES) > 1e-3


def test_fits_recover_each_termination_and_its_own_gate(tmp_path):
    made_up_model(tmp_path)
    fits = model_bench.load_model(tmp_path, ACCESS_FILE, INDUCTOR_FILE).fits
    for code in (0, 7, 15):
        assert (fits[code].gate_a, fits[code].gate_b) == pytest.approx(gates(code), abs=1e-12)
        assert fits[code].pair == pytest.approx(made_up_pair(code), rel=1e-9)


def test_missing_termination_code_fails(tmp_path):
    made_up_model(tmp_path)
    (tmp_path / "termination_code13.txt").unlink()
    with pytest.raises(DataError, match="termination_code13"):
        model_bench.load_model(tmp_path, ACCESS_FILE, INDUCTOR_FILE)


def test_gates_file_without_gb_fails(tmp_path):
    made_up_model(tmp_path)
    (tmp_path / "gates_code4.txt").write_text(" vdd v(xcore.ga)\n 3.3 0.3\n")
    with pytest.raises(DataError, match="gb"):
        model_bench.load_model(tmp_path, ACCESS_FILE, INDUCTOR_FILE)


# AM slope. A termination whose channel turns on at 0.5 V with a subthreshold swing
# of 40 mV and then grows linearly to 60 ohm at 1.2 V, behind a fixed loss in
# cutoff. The codes' gates leave a gap of 0.5 V below code 1, as the taps do.

GAP_GATES = np.concatenate([[0.0], np.linspace(0.5, 1.2, 15)])
GAP_CAPACITANCE = 12e-15
THRESHOLD_V = 0.5
SWING_V = 0.04
CHANNEL_PER_V = 1 / (60.0 * 0.7)
CUTOFF_OHM = 3500.0
STEP_V = 2e-3


def gap_conductance(gate):
    overdrive = (np.asarray(gate, float) - THRESHOLD_V) / SWING_V
    return 1 / CUTOFF_OHM + CHANNEL_PER_V * SWING_V * np.logaddexp(0, overdrive)


def gap_s21(gate):
    # ideal coupler and a lossless inductor that tunes out C: S21 = -j gamma
    x = 50 * gap_conductance(gate)
    return -1j * (1 - x) / (1 + x)


def gap_slope(gate):
    # x = 50 G stays under 1, so |S21| = (1 - x)/(1 + x) and d ln|S21|/dVg = -2 x'/(1 - x^2)
    overdrive = (np.asarray(gate, float) - THRESHOLD_V) / SWING_V
    derivative = 50 * CHANNEL_PER_V / (1 + np.exp(-overdrive))
    x = 50 * gap_conductance(gate)
    return -2 * derivative / (1 - x**2)


def gap_parts():
    s = np.array(np.broadcast_to(ideal_coupler(), (len(FREQUENCIES), 4, 4)))
    coupler = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="hz"), s=s, z0=50)
    fits = {code: model_bench.Fit(gate, gate, 1 / gap_conductance(gate), GAP_CAPACITANCE,
                                  1 / gap_conductance(gate), GAP_CAPACITANCE, 0.0)
            for code, gate in enumerate(GAP_GATES)}
    inductor = model.Inductor(l=1 / ((2 * np.pi * 90e9) ** 2 * GAP_CAPACITANCE), q=1e12, f0=90e9)
    return model_bench.Model(coupler, fits, inductor, model.Access(0.0, 0.0, 0.0, 0.0))


def write_slope_run(folder):
    """slope_codeK_SIDE.txt and slope_gates_codeK_SIDE.txt of the noise codes.

    The mean gate steps STEP_V each side, ga 0.1 mV less and gb 0.1 mV more.
    """
    for code in noise.CODES:
        for side, sign in (("low", -1), ("high", 1)):
            gate = GAP_GATES[code] + sign * STEP_V
            write_columns(folder / f"slope_code{code}_{side}.txt", [90e9], [("s_2_1", np.array([gap_s21(gate)]))])
            write_gates(folder / f"slope_gates_code{code}_{side}.txt", gate - 1e-4 * sign, gate + 1e-4 * sign,
                        "xdut.xcore")


def test_model_slope_at_a_node_after_a_long_gap_falls_short():
    # The monotone cubic sets its slope at code 1 from the shallow secant across the
    # gap, so the model gives less than 60 % of the true slope there, and agrees
    # where the codes are evenly spaced.
    parts = gap_parts()
    interpolation = model_bench.interpolations(parts.fits)
    at_code1 = model.am_slope(parts.coupler, interpolation, parts.inductor, parts.access, GAP_GATES[1])
    at_code8 = model.am_slope(parts.coupler, interpolation, parts.inductor, parts.access, GAP_GATES[8])
    assert gap_slope(GAP_GATES[1]) < -1.0
    assert 0 < at_code1 / gap_slope(GAP_GATES[1]) < 0.6
    assert at_code8 == pytest.approx(gap_slope(GAP_GATES[8]), rel=0.03)


def test_slope_run_gives_the_true_slope_after_the_gap(tmp_path):
    write_slope_run(tmp_path)
    slopes = model_bench.read_slopes(tmp_path)
    for code in noise.CODES:
        expected = gap_slope(GAP_GATES[code])
        assert slopes[code] == pytest.approx(expected, rel=0.01)


def test_slope_takes_the_mean_of_both_gates(tmp_path):
    write_slope_run(tmp_path)
    (tmp_path / "slope_gates_code1_high.txt").write_text(
        f" vdd v(xdut.xcore.ga) v(xdut.xcore.gb)\n 3.3 {GAP_GATES[1] + STEP_V:.12e} {GAP_GATES[1] + 3 * STEP_V:.12e}\n")
    slopes = model_bench.read_slopes(tmp_path)
    level = [np.log(abs(gap_s21(GAP_GATES[1] + sign * STEP_V))) for sign in (-1, 1)]
    assert slopes[1] == pytest.approx((level[1] - level[0]) / (3 * STEP_V), rel=1e-9)


def test_printed_am_noise_takes_the_simulated_slope(tmp_path):
    write_slope_run(tmp_path)
    for code in noise.CODES:
        shutil.copy(CASES / "noise_gate.txt", tmp_path / f"noise_code{code}.txt")
    spectra, figures = model_bench.noise_figures(tmp_path, gap_parts())

    frequency, density = noise.read_gate_noise(tmp_path)[1]
    simulated = figures["am_slope_code1_per_v"]
    modelled = figures["am_slope_model_code1_per_v"]
    assert simulated == pytest.approx(gap_slope(GAP_GATES[1]), rel=0.01)
    assert 0 < modelled / simulated < 0.6
    assert spectra[1][2] == pytest.approx(noise.am_noise_dbc(density, simulated))
    assert figures["am_noise_code1_1khz_dbc"] == pytest.approx(
        noise.am_noise_dbc(noise.spot(frequency, density, 1e3), simulated), abs=1e-9)
    assert figures["am_noise_code1_1khz_dbc"] - noise.am_noise_dbc(noise.spot(frequency, density, 1e3), modelled) > 4


def test_missing_slope_step_fails(tmp_path):
    write_slope_run(tmp_path)
    (tmp_path / "slope_code8_high.txt").unlink()
    with pytest.raises(DataError, match="slope_code8_high"):
        model_bench.read_slopes(tmp_path)


def test_slope_step_that_does_not_move_the_gate_fails(tmp_path):
    write_slope_run(tmp_path)
    shutil.copy(tmp_path / "slope_gates_code14_low.txt", tmp_path / "slope_gates_code14_high.txt")
    with pytest.raises(DataError, match="code 14"):
        model_bench.read_slopes(tmp_path)


def test_slope_run_off_90_ghz_fails(tmp_path):
    write_slope_run(tmp_path)
    write_columns(tmp_path / "slope_code1_low.txt", [80e9], [("s_2_1", np.array([0.5j]))])
    with pytest.raises(DataError, match="90 GHz"):
        model_bench.read_slopes(tmp_path)
