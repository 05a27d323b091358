"""Tests of the transistor primitives: orders, and layout against schematic counts."""
import re
import shutil

import pytest

from phoslice.layout import spice
from phoslice.primitives import diffpair, guardring, mirror, tgate
from phoslice.primitives.mirror import interleave

needs_magic = pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")


def table():
    t = {}
    for m in (mirror, diffpair, tgate, guardring):
        t.update(m.cells())
    return t


@pytest.mark.parametrize("na, nb, want", [(2, 2, "ABBA"), (1, 2, "BAB"), (2, 4, "BABBAB"),
                                          (4, 4, "ABABBABA")])
def test_interleave_is_symmetric(na, nb, want):
    got = "".join(interleave(na, nb))
    assert got == want and got.count("A") == na and got.count("B") == nb


def test_pair_needs_even_fingers():
    with pytest.raises(ValueError):
        diffpair.DiffPair("x", units=3)


def test_pair_order_has_dummies_at_both_ends():
    o = diffpair.comp_pair().order()
    assert o == ["T", "DUM", "A", "B", "B", "A", "DUM", "T"]


def test_every_ring_cell_is_listed_for_the_ring_check():
    assert set(table()) == set(guardring.RINGS)


@needs_magic
def test_layout_fingers_equal_schematic_m(tmp_path):
    """Each cell's generator instances equal the m of its rendered schematic."""
    for name, (make, tpl, params) in table().items():
        cell = make()
        fingers = sum(1 for l in cell.lines if l.startswith("magic::gencell"))
        text = spice.render(tpl, params, tmp_path).read_text()
        m = sum(int(v) for v in re.findall(r"\bm=(\d+)", text))
        assert fingers == m, name


@needs_magic
def test_bare_switch_has_no_metal3(tmp_path):
    cell = tgate.nsw_sp1().cell()
    assert not any("paint metal3" in l for l in cell.lines)
