"""Loaded-coupler reduction against results known by hand."""

import numpy as np
import pytest

from ondalo.reduction import coupled_line, ideal_coupler, reflection, terminate


def test_unit_reflection_is_a_through_at_quarter_wave():
    s = terminate(ideal_coupler(), 1.0, 1.0)
    assert abs(s[0, 0]) < 1e-12
    assert abs(s[1, 1]) < 1e-12
    assert s[1, 0] == pytest.approx(-1j, abs=1e-12)


def test_unit_reflection_off_quarter_wave_is_not_a_through():
    s = terminate(coupled_line(np.pi / 4), 1.0, 1.0)
    assert abs(s[0, 0]) > 0.1
    assert abs(s[0, 0]) ** 2 + abs(s[1, 0]) ** 2 == pytest.approx(1.0, abs=1e-12)


def test_matched_loads_give_no_reflection_and_no_through():
    s = terminate(ideal_coupler(), 0.0, 0.0)
    assert np.abs(s).max() < 1e-12


def test_open_and_short_cancel():
    # Equal and opposite reflections leave port 2 dark and send all back to port 1.
    s = terminate(ideal_coupler(), 1.0, -1.0)
    assert abs(s[1, 0]) < 1e-12
    assert abs(s[0, 0]) == pytest.approx(1.0, abs=1e-12)


def test_unequal_terminations_tell_the_ports_apart():
    # S11 = (ga - gb)/2 and S22 = (gb - ga)/2 for the ideal coupler, so a swap of
    # the external ports or of the terminations flips the sign of S11.
    s = terminate(ideal_coupler(), 0.6, 0.2)
    assert s[0, 0] == pytest.approx(0.2, abs=1e-12)
    assert s[1, 1] == pytest.approx(-0.2, abs=1e-12)
    assert s[1, 0] == pytest.approx(-0.4j, abs=1e-12)
    swapped = terminate(ideal_coupler(), 0.2, 0.6)
    assert swapped[0, 0] == pytest.approx(-0.2, abs=1e-12)


def test_a_stack_of_couplers_reduces_one_by_one():
    couplers = np.stack([ideal_coupler(), coupled_line(np.pi / 3)])
    stacked = terminate(couplers, np.array([0.5, 0.9]), np.array([0.1, 0.9]))
    assert stacked[0] == pytest.approx(terminate(couplers[0], 0.5, 0.1))
    assert stacked[1] == pytest.approx(terminate(couplers[1], 0.9, 0.9))


def test_reflection_of_known_loads():
    assert reflection(50.0) == pytest.approx(0.0)
    assert reflection(150.0) == pytest.approx(0.5)
    assert reflection(50.0 / 3) == pytest.approx(-0.5)
