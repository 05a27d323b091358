"""Tests of the wiring-capacitance reader."""
import pytest

from phoslice.bench.netcap import couplings, value


def test_values():
    assert value("1.5e-15") == pytest.approx(1.5e-15)
    assert value("2f") == pytest.approx(2e-15)
    assert value("3p") == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        value("abc")


def test_sums_both_ends(tmp_path):
    n = tmp_path / "a.spice"
    n.write_text(".subckt a A B C\nX0 A B cap_cmim l=2u w=2u\nC0 A B 1e-15\nC1 A C 2e-15\n"
                 "C2 B A 0.5e-15\n.ends\n")
    cp = couplings(n)
    assert sum(cp["A"].values()) == pytest.approx(3.5e-15)
    assert cp["B"]["A"] == pytest.approx(1.5e-15)
    assert sum(cp["C"].values()) == pytest.approx(2e-15)


def test_garbled_line_fails(tmp_path):
    n = tmp_path / "a.spice"
    n.write_text("C0 A B 1e-15\nQ0 x y z model\n")
    with pytest.raises(ValueError, match="unparsed"):
        couplings(n)


def test_cut_line_fails(tmp_path):
    n = tmp_path / "a.spice"
    n.write_text("C0 A B\n")
    with pytest.raises(ValueError, match="cut short"):
        couplings(n)


def test_no_capacitor_fails(tmp_path):
    n = tmp_path / "a.spice"
    n.write_text("* nothing\n")
    with pytest.raises(ValueError, match="no capacitor"):
        couplings(n)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        couplings(tmp_path / "none.spice")
