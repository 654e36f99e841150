"""Resistance of the term cell's access from made-up extracted networks with known answers."""

import sys
from pathlib import Path

import pytest

from ondalo import access_check
from ondalo.model import Access
from ondalo.wrdata import DataError

CASES = Path(__file__).parent / "cases"
TERM = CASES / "access_term.spice"


def write_variant(tmp_path, old, new):
    text = TERM.read_text()
    assert old in text
    path = tmp_path / "term_flat.spice"
    path.write_text(text.replace(old, new))
    return path


# Solving

def test_series():
    resistors = [("a", "b", 2.0), ("b", "c", 3.0)]
    assert access_check.resistance(resistors, ["a"], ["c"]) == pytest.approx(5.0)


def test_parallel():
    resistors = [("a", "b", 2.0), ("b", "a", 3.0)]
    assert access_check.resistance(resistors, ["a"], ["b"]) == pytest.approx(1.2)


def test_tied_terminals_and_a_bridge():
    # t0 and t1 tied, so 2 || 6 then 0.5; the 100 ohm between them carries nothing
    resistors = [("t0", "n", 2.0), ("t1", "n", 6.0), ("n", "pin", 0.5), ("t0", "t1", 100.0)]
    assert access_check.resistance(resistors, ["t0", "t1"], ["pin"]) == pytest.approx(2.0)
    assert access_check.resistance(resistors, ["t0"], ["pin"]) == pytest.approx(1.0 / (1 / 2 + 1 / 106) + 0.5)


def test_zero_ohm_resistor_joins_its_nodes():
    resistors = [("a", "b", 0.0), ("b", "c", 4.0), ("a", "c", 4.0)]
    assert access_check.resistance(resistors, ["a"], ["c"]) == pytest.approx(2.0)


def test_no_path_is_refused():
    resistors = [("a", "b", 1.0), ("c", "d", 1.0)]
    with pytest.raises(DataError, match="no resistive path"):
        access_check.resistance(resistors, ["a"], ["d"])


def test_missing_node_is_refused():
    with pytest.raises(DataError, match="no node e"):
        access_check.resistance([("a", "b", 1.0)], ["a"], ["e"])


def test_head_contacts_follow_the_width():
    assert access_check.head_contacts(5.0) == pytest.approx(20 / 14)
    assert access_check.head_contacts(10.0) == pytest.approx(20 / 29)


# The term cell

def test_terminations_of_the_made_up_cell():
    network = access_check.read_network(TERM)
    a = access_check.termination(network, "da")
    b = access_check.termination(network, "db")
    assert a == pytest.approx((2.0, 1.7, 0.5), abs=1e-6)
    assert b == pytest.approx((4.0, 0.5, 0.3), abs=1e-6)


def test_rows_beside_the_access_file():
    network = access_check.read_network(TERM)
    access = Access(r_da=5.0, r_db=4.0, r_return=0.6, l_return=10e-12)
    rows = access_check.compare(network, access)
    assert ("A", "drain and source", pytest.approx(3.7), "r_da", 5.0) in rows
    assert ("B", "drain and source", pytest.approx(4.5), "r_db", 4.0) in rows
    assert rows[-1] == ("larger", "return", pytest.approx(0.5), "r_return", 0.6)


def test_larger_return_in_the_other_order(tmp_path):
    path = write_variant(tmp_path, "R10 vss.t2 vss.n0 0.7896552", "R10 vss.t2 vss.n0 1.6896552")
    rows = access_check.compare(access_check.read_network(path), Access(5.0, 4.0, 0.6, 10e-12))
    assert rows[-1][2] == pytest.approx(1.2)


def test_missing_pin_node_is_refused(tmp_path):
    path = write_variant(tmp_path, "R7 db.n0 db 3", "R7 db.n0 db.n1 3")
    network = access_check.read_network(path)
    with pytest.raises(DataError, match="no node db"):
        access_check.termination(network, "db")


def test_pin_without_devices_is_refused():
    with pytest.raises(DataError, match="no sg13_lv_nmos terminal on dc"):
        access_check.termination(access_check.read_network(TERM), "dc")


def test_head_below_its_contacts_is_refused(tmp_path):
    path = write_variant(tmp_path, "R8 sb.t0 sb.t1 1.1896552", "R8 sb.t0 sb.t1 0.5")
    with pytest.raises(DataError, match="less than its"):
        access_check.termination(access_check.read_network(path), "db")


@pytest.mark.parametrize("old, new", [("R2 da.n0 da 0.5", "R2 da.n0 da"),
                                      ("R2 da.n0 da 0.5", "R2 da.n0 da half"),
                                      ("R2 da.n0 da 0.5", "R2 da.n0 da -0.5"),
                                      ("C0 da sa 2.87f", "Q0 da sa 2.87f")])
def test_garbled_line_is_refused(tmp_path, old, new):
    path = write_variant(tmp_path, old, new)
    with pytest.raises(DataError, match=r"term_flat.spice:\d+"):
        access_check.read_network(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(DataError, match="term_flat.spice"):
        access_check.read_network(tmp_path / "term_flat.spice")


def test_command_fails_on_a_garbled_netlist(tmp_path, monkeypatch):
    path = write_variant(tmp_path, "R2 da.n0 da 0.5", "R2 da.n0 da")
    monkeypatch.setattr(sys, "argv", ["access_check", str(path)])
    with pytest.raises(SystemExit) as exit_info:
        access_check.main()
    assert exit_info.value.code != 0 and "error:" in str(exit_info.value.code)


def test_command_prints_the_table(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["access_check", str(TERM), str(CASES / "model_access.sp")])
    access_check.main()
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:5] == ["A", "drain", "and", "source", "3.700"] and line.endswith("r_da 2.500")
               for line in lines)
