"""Tests of the dummy-ring check on small GDS files made here."""
import klayout.db as db
import pytest

from phoslice.checks.layout import LayoutError, check_dummy_ring

PX, PY = 3.44, 3.90


def make_gds(path, cols, rows, skip=(), extra=()):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("arr")
    li = ly.layer(36, 0)
    cells = [(i, j) for j in range(rows) for i in range(cols) if (i, j) not in skip]
    for i, j in list(cells) + list(extra):
        x, y = i * PX, j * PY
        top.shapes(li).insert(db.DBox(x + 0.6, y + 0.6, x + 2.6, y + 2.6))
    ly.write(str(path))
    return path


def test_clean_ring_passes(tmp_path):
    g = make_gds(tmp_path / "a.gds", 6, 10)
    assert check_dummy_ring(g, 6, 10, PX, PY) == []


def test_one_dummy_removed_fails_and_names_it(tmp_path):
    g = make_gds(tmp_path / "a.gds", 6, 10, skip={(0, 4)})
    probs = check_dummy_ring(g, 6, 10, PX, PY)
    assert len(probs) == 1
    assert "27 of 28" in probs[0] and "(1.60, 17.20)" in probs[0]


def test_interior_hole_is_not_a_ring_fault(tmp_path):
    g = make_gds(tmp_path / "a.gds", 6, 10, skip={(2, 5), (3, 5)})
    assert check_dummy_ring(g, 6, 10, PX, PY) == []


def test_grid_one_column_short_fails(tmp_path):
    g = make_gds(tmp_path / "a.gds", 5, 10)
    probs = check_dummy_ring(g, 6, 10, PX, PY)
    assert any("5 x 10" in p for p in probs)


def test_grid_one_column_more_fails(tmp_path):
    g = make_gds(tmp_path / "a.gds", 6, 10, extra=[(6, 3)])
    probs = check_dummy_ring(g, 6, 10, PX, PY)
    assert any("7 x 10" in p for p in probs)


def test_grid_one_row_more_and_less_fail(tmp_path):
    more = make_gds(tmp_path / "m.gds", 6, 11)
    less = make_gds(tmp_path / "l.gds", 6, 9)
    assert check_dummy_ring(more, 6, 10, PX, PY)
    assert check_dummy_ring(less, 6, 10, PX, PY)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS"):
        check_dummy_ring(tmp_path / "none.gds", 6, 10, PX, PY)


def test_garbled_gds_fails(tmp_path):
    g = tmp_path / "bad.gds"
    g.write_bytes(b"not a gds stream")
    with pytest.raises(LayoutError):
        check_dummy_ring(g, 6, 10, PX, PY)


def test_off_grid_unit_fails(tmp_path):
    g = make_gds(tmp_path / "a.gds", 6, 10)
    ly = db.Layout()
    ly.read(str(g))
    ly.top_cell().shapes(ly.layer(36, 0)).insert(db.DBox(30.0, 0.6, 32.0, 2.6))
    ly.write(str(g))
    with pytest.raises(LayoutError, match="off the"):
        check_dummy_ring(g, 6, 10, PX, PY)
