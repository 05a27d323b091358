# ==============================================================================
# test_layout_check.py
# MIM unit grid check on small and built GDS files
# ==============================================================================
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

import phoslice.checks.layout as layout_check
from phoslice.primitives.mim_array import CapdacArray

PX, PY = 3.44, 3.90
UNIT = 2.0

# ---- Small grids -------------------------------------------------------------


def small_grid(cols=6, rows=6, channel=None):
    """A ring of dummies around active units; an optional channel row holds no unit."""
    ring = {(c, r) for r in range(rows) for c in range(cols)
            if c in (0, cols - 1) or r in (0, rows - 1)}
    active = {(c, r): f"B{c}_{r}" for r in range(1, rows - 1) for c in range(1, cols - 1)
              if r != channel}
    if channel is not None:
        ring -= {(c, channel) for c in range(cols)}
    return layout_check.UnitGrid(cols=cols, rows=rows, pitch_x=PX, pitch_y=PY,
                                 unit_w=UNIT, unit_l=UNIT, origin=(1.6, 1.6),
                                 active=active, dummies=ring)


def box_at(col, row, width=UNIT, height=UNIT, dx=0.0, dy=0.0):
    x, y = 1.6 + col * PX + dx, 1.6 + row * PY + dy
    return db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def write_gds(path, boxes, layer=(36, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("arr")
    index = layout.layer(*layer)
    for box in boxes:
        top.shapes(index).insert(box)
    layout.write(str(path))
    return path


def draw(path, grid, skip=(), extra=()):
    positions = sorted(set(grid.active) | grid.dummies)
    boxes = [box_at(c, r) for c, r in positions if (c, r) not in skip]
    return write_gds(path, boxes + list(extra))


def check(path, grid):
    return layout_check.check_unit_grid(path, grid)


# ---- Clean and deleted units -------------------------------------------------


def test_clean_grid_passes(tmp_path):
    grid = small_grid()
    report = check(draw(tmp_path / "a.gds", grid), grid)
    assert report.problems == [] and report.gaps == []
    assert report.units == 36


def test_deleted_dummy_is_named(tmp_path):
    grid = small_grid()
    report = check(draw(tmp_path / "a.gds", grid, skip={(0, 4)}), grid)
    assert report.problems == ["missing dummy units at (1.60, 17.20)"]
    assert [str(gap) for gap in report.gaps] == [
        "active unit B1_4 at (5.04, 17.20) has no unit on its left side"]


def test_deleted_active_unit_is_named(tmp_path):
    grid = small_grid()
    report = check(draw(tmp_path / "a.gds", grid, skip={(2, 3)}), grid)
    assert report.problems == ["missing active units at (8.48, 13.30)"]
    assert sorted((gap.net, gap.side) for gap in report.gaps) == [
        ("B1_3", "right"), ("B2_2", "top"), ("B2_4", "bottom"), ("B3_3", "left")]


def test_missing_units_are_listed_in_position_order(tmp_path):
    grid = small_grid()
    report = check(draw(tmp_path / "a.gds", grid, skip={(5, 5), (0, 0), (3, 0)}), grid)
    assert report.problems == ["missing dummy units at (1.60, 1.60), (11.92, 1.60), (18.80, 21.10)"]


# ---- Units of the wrong size -------------------------------------------------


def test_speck_at_a_dummy_position_fails(tmp_path):
    grid = small_grid()
    speck = box_at(0, 4, 0.02, 0.02)
    report = check(draw(tmp_path / "a.gds", grid, skip={(0, 4)}, extra=[speck]), grid)
    assert report.problems == [
        "MIM shape at (1.60, 17.20) is 0.020 x 0.020 um; a unit is 2.000 x 2.000 um",
        "missing dummy units at (1.60, 17.20)"]


def test_small_unit_among_units_fails(tmp_path):
    grid = small_grid()
    small = box_at(0, 4, 1.0, 1.0)
    report = check(draw(tmp_path / "a.gds", grid, skip={(0, 4)}, extra=[small]), grid)
    assert report.problems == [
        "MIM shape at (1.60, 17.20) is 1.000 x 1.000 um; a unit is 2.000 x 2.000 um",
        "missing dummy units at (1.60, 17.20)"]


@pytest.mark.parametrize("width, height", [(2.001, 2.0), (1.999, 2.0), (2.0, 2.001), (2.0, 1.999)])
def test_unit_one_step_off_size_fails(tmp_path, width, height):
    grid = small_grid()
    unit = box_at(3, 0, width, height)
    report = check(draw(tmp_path / "a.gds", grid, skip={(3, 0)}, extra=[unit]), grid)
    assert any(f"is {width:.3f} x {height:.3f} um" in p for p in report.problems), report.problems
    assert "missing dummy units at (11.92, 1.60)" in report.problems


def test_shape_that_is_not_a_rectangle_fails(tmp_path):
    grid = small_grid()
    nub = db.DBox(2.6, 1.0, 2.8, 1.2)
    report = check(draw(tmp_path / "a.gds", grid, extra=[nub]), grid)
    assert report.problems == ["MIM shape at (1.70, 1.60) is not a rectangle",
                               "missing dummy units at (1.60, 1.60)"]


@pytest.mark.parametrize("dx, dy", [(0.001, 0.0), (-0.001, 0.0), (0.0, 0.001), (0.0, -0.001)])
def test_unit_one_step_off_grid_fails(tmp_path, dx, dy):
    grid = small_grid()
    unit = box_at(0, 4, dx=dx, dy=dy)
    report = check(draw(tmp_path / "a.gds", grid, skip={(0, 4)}, extra=[unit]), grid)
    assert report.problems == [
        f"MIM unit at ({1.6 + dx:.2f}, {17.2 + dy:.2f}) is off the 3.44 x 3.9 um grid",
        "missing dummy units at (1.60, 17.20)"]


def test_two_shape_problems_in_either_order(tmp_path):
    grid = small_grid()
    speck, small = box_at(0, 4, 0.02, 0.02), box_at(5, 1, 1.0, 1.0)
    expected = [
        "MIM shape at (18.80, 5.50) is 1.000 x 1.000 um; a unit is 2.000 x 2.000 um",
        "MIM shape at (1.60, 17.20) is 0.020 x 0.020 um; a unit is 2.000 x 2.000 um",
        "missing dummy units at (18.80, 5.50), (1.60, 17.20)"]
    for name, extra in (("ab.gds", [speck, small]), ("ba.gds", [small, speck])):
        report = check(draw(tmp_path / name, grid, skip={(0, 4), (5, 1)}, extra=extra), grid)
        assert report.problems == expected, name


# ---- Grid size and placement -------------------------------------------------


def test_dummy_row_on_the_wrong_side_fails(tmp_path):
    grid = small_grid()
    moved = [box_at(c, 6) for c in range(6)]
    report = check(draw(tmp_path / "a.gds", grid, skip={(c, 0) for c in range(6)}, extra=moved),
                   grid)
    strays = [f"MIM unit at ({1.6 + c * PX:.2f}, 25.00) lies at no unit position of the floor plan"
              for c in range(6)]
    assert report.problems == strays + [
        "missing dummy units at (1.60, 1.60), (5.04, 1.60), (8.48, 1.60), (11.92, 1.60), "
        "(15.36, 1.60), (18.80, 1.60)"]
    assert sorted((gap.net, gap.side) for gap in report.gaps) == [
        (f"B{c}_1", "bottom") for c in range(1, 5)]


def test_one_row_more_fails_and_names_it(tmp_path):
    grid = small_grid()
    report = check(draw(tmp_path / "a.gds", grid, extra=[box_at(c, 6) for c in range(6)]), grid)
    assert report.problems == [
        f"MIM unit at ({1.6 + c * PX:.2f}, 25.00) lies at no unit position of the floor plan"
        for c in range(6)]
    assert report.gaps == []


def test_one_row_less_fails_and_names_it(tmp_path):
    grid = small_grid()
    report = check(draw(tmp_path / "a.gds", grid, skip={(c, 5) for c in range(6)}), grid)
    assert report.problems == [
        "missing dummy units at (1.60, 21.10), (5.04, 21.10), (8.48, 21.10), (11.92, 21.10), "
        "(15.36, 21.10), (18.80, 21.10)"]
    assert sorted((gap.net, gap.side) for gap in report.gaps) == [
        (f"B{c}_4", "top") for c in range(1, 5)]


def test_one_column_more_fails_and_names_it(tmp_path):
    grid = small_grid()
    report = check(draw(tmp_path / "a.gds", grid, extra=[box_at(6, r) for r in range(6)]), grid)
    assert report.problems == [
        f"MIM unit at (22.24, {1.6 + r * PY:.2f}) lies at no unit position of the floor plan"
        for r in range(6)]


def test_one_column_less_fails_and_names_it(tmp_path):
    grid = small_grid()
    report = check(draw(tmp_path / "a.gds", grid, skip={(5, r) for r in range(6)}), grid)
    assert report.problems == ["missing dummy units at " + ", ".join(
        f"(18.80, {1.6 + r * PY:.2f})" for r in range(6))]
    assert len(report.gaps) == 4


# ---- Neighbours --------------------------------------------------------------


def test_channel_row_leaves_gaps_on_both_sides(tmp_path):
    grid = small_grid(rows=7, channel=3)
    report = check(draw(tmp_path / "a.gds", grid), grid)
    assert report.problems == []
    assert [gap.key for gap in report.gaps] == (
        [(round(1.6 + c * PX, 2), 9.4, "top") for c in range(1, 5)]
        + [(round(1.6 + c * PX, 2), 17.2, "bottom") for c in range(1, 5)])


def test_listed_gap_is_a_miss_and_passes():
    gap = layout_check.Gap(5.04, 9.4, "top", "B1")
    misses, failures = layout_check.sort_gaps([gap], {(5.04, 9.4, "top"): "miss: channel"})
    assert misses == ["listed miss: active unit B1 at (5.04, 9.40) has no unit on its top side "
                      "(miss: channel)"]
    assert failures == []


def test_unlisted_gap_fails():
    gap = layout_check.Gap(5.04, 9.4, "top", "B1")
    misses, failures = layout_check.sort_gaps([gap], {(5.04, 9.4, "bottom"): "miss: channel"})
    assert misses == []
    assert failures == [
        "active unit B1 at (5.04, 9.40) has no unit on its top side",
        "listed miss at (5.04, 9.40) on the bottom side no longer occurs; drop it from the list"]


def test_listed_gap_that_no_longer_occurs_fails():
    misses, failures = layout_check.sort_gaps([], {(5.04, 9.4, "top"): "miss: channel"})
    assert misses == []
    assert failures == [
        "listed miss at (5.04, 9.40) on the top side no longer occurs; drop it from the list"]


def test_listed_and_unlisted_gaps_in_either_order():
    listed = layout_check.Gap(5.04, 9.4, "top", "B1")
    other = layout_check.Gap(8.48, 9.4, "left", "B2")
    for gaps in ([listed, other], [other, listed]):
        misses, failures = layout_check.sort_gaps(gaps, {(5.04, 9.4, "top"): "miss: channel"})
        assert len(misses) == 1 and "B1" in misses[0]
        assert failures == ["active unit B2 at (8.48, 9.40) has no unit on its left side"]


# ---- The array's floor plan --------------------------------------------------


def test_array_grid_follows_the_parameters():
    grid = layout_check.array_grid(CapdacArray(n=8))
    array = CapdacArray(n=8)
    assert (grid.cols, grid.rows) == (5, array.grid_rows)
    assert len(grid.dummies) == len(array.dummies) and len(grid.active) == 256
    assert grid.origin == pytest.approx((1.6, 1.6))
    assert (grid.unit_w, grid.unit_l) == (2.0, 2.0)


@pytest.mark.parametrize("n", [4, 5, 6, 7, 8])
def test_floor_plan_leaves_no_active_unit_without_a_neighbour(n):
    grid = layout_check.array_grid(CapdacArray(n=n))
    full = set(grid.active) | grid.dummies
    assert layout_check.neighbour_gaps(grid, full) == []
    assert layout_check.LISTED_MISSES["capdac_array"] == {}


def test_floor_plan_with_a_unit_twice_is_refused():
    with pytest.raises(layout_check.LayoutError, match="active and a dummy"):
        layout_check.UnitGrid(cols=3, rows=3, pitch_x=PX, pitch_y=PY, unit_w=UNIT, unit_l=UNIT,
                              origin=(1.6, 1.6), active={(1, 1): "B1"}, dummies={(1, 1), (0, 0)})


def test_floor_plan_outside_its_grid_is_refused():
    with pytest.raises(layout_check.LayoutError, match="outside its 3 x 3 grid"):
        layout_check.UnitGrid(cols=3, rows=3, pitch_x=PX, pitch_y=PY, unit_w=UNIT, unit_l=UNIT,
                              origin=(1.6, 1.6), active={(1, 1): "B1"}, dummies={(3, 0)})


# ---- Unreadable input --------------------------------------------------------


def test_missing_gds_fails(tmp_path):
    with pytest.raises(layout_check.LayoutError, match="no such GDS"):
        check(tmp_path / "none.gds", small_grid())


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(b"not a gds stream")
    with pytest.raises(layout_check.LayoutError, match="unreadable GDS"):
        check(gds, small_grid())


def test_gds_without_mim_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [box_at(0, 0)], layer=(8, 0))
    with pytest.raises(layout_check.LayoutError, match="no MIM layer"):
        check(gds, small_grid())


def test_cell_without_mim_shape_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("arr").shapes(layout.layer(8, 0)).insert(box_at(0, 0))
    layout.create_cell("other").shapes(layout.layer(36, 0)).insert(box_at(0, 0))
    gds = tmp_path / "a.gds"
    layout.write(str(gds))
    with pytest.raises(layout_check.LayoutError, match="no MIM shape in arr"):
        layout_check.check_unit_grid(gds, small_grid(), cell="arr")
    with pytest.raises(layout_check.LayoutError, match="2 top cells"):
        layout_check.check_unit_grid(gds, small_grid())
    with pytest.raises(layout_check.LayoutError, match="no cell nokit"):
        layout_check.check_unit_grid(gds, small_grid(), cell="nokit")


# ---- The command on a built array --------------------------------------------

ARRAY = CapdacArray(n=8)


@pytest.fixture(scope="module")
def clean_gds(tmp_path_factory):
    """capdac_array built by Magic; a missing Magic fails here, never skips."""
    build = tmp_path_factory.mktemp("build")
    result = subprocess.run(
        [sys.executable, "-m", "phoslice.build", "--build", str(build), "capdac_array"],
        capture_output=True, text=True, timeout=900)
    if result.returncode != 0:
        pytest.fail(f"capdac_array build failed: {result.stdout}{result.stderr}")
    return build / "gds" / "capdac_array.gds"


def dummy_centre(col, row):
    x, y = ARRAY.unit_origin(col, row)
    return round(x + 1.6, 3), round(y + 1.6, 3)


def edited_build(tmp_path, clean_gds, remove=(), extra=()):
    """A build folder whose capdac_array has units removed (by MIM centre) and shapes added."""
    layout = db.Layout()
    layout.read(str(clean_gds))
    top = layout.top_cells()[0]
    top.flatten(True)
    shapes = top.shapes(layout.layer(36, 0))
    doomed = [shape for shape in shapes.each()
              if (round(shape.dbbox().center().x, 3), round(shape.dbbox().center().y, 3)) in remove]
    assert len(doomed) == len(remove)
    for shape in doomed:
        shapes.erase(shape)
    for box in extra:
        shapes.insert(box)
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "capdac_array.gds"))
    return tmp_path


def run_main(build, capsys):
    code = layout_check.main(["--build", str(build)])
    return code, capsys.readouterr().out


def test_main_passes_on_a_clean_build(tmp_path, clean_gds, capsys):
    (tmp_path / "gds").mkdir()
    shutil.copy(clean_gds, tmp_path / "gds")
    code, out = run_main(tmp_path, capsys)
    assert code == 0, out
    assert out.splitlines()[-1] == "check-layout: PASS"
    assert "listed miss" not in out
    units = len(ARRAY.dummies) + 256
    assert (f"{units} MIM units on the 5 x {ARRAY.grid_rows} grid "
            f"({len(ARRAY.dummies)} dummy, 256 active)") in out


def test_main_fails_on_a_missing_gds(tmp_path, capsys):
    code, out = run_main(tmp_path, capsys)
    assert code == 1
    assert "no such GDS" in out and out.splitlines()[-1] == "check-layout: FAIL"


def test_main_fails_on_a_garbled_gds(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "capdac_array.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    code, out = run_main(tmp_path, capsys)
    assert code == 1
    assert "unreadable GDS" in out and out.splitlines()[-1] == "check-layout: FAIL"


def test_main_fails_on_a_deleted_dummy(tmp_path, clean_gds, capsys):
    build = edited_build(tmp_path, clean_gds, remove={dummy_centre(4, 1)})
    code, out = run_main(build, capsys)
    assert code == 1
    assert "capdac_array: missing dummy units at (15.36, 5.50)" in out
    assert out.splitlines()[-1] == "check-layout: FAIL"


def test_main_fails_on_a_speck_in_place_of_a_dummy(tmp_path, clean_gds, capsys):
    x, y = dummy_centre(0, 10)
    speck = db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01)
    build = edited_build(tmp_path, clean_gds, remove={(x, y)}, extra=[speck])
    code, out = run_main(build, capsys)
    assert code == 1
    assert "is 0.020 x 0.020 um" in out and "missing dummy units at (1.60, 40.60)" in out


def test_main_fails_on_a_small_unit_in_place_of_a_dummy(tmp_path, clean_gds, capsys):
    x, y = dummy_centre(4, 90)
    small = db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    build = edited_build(tmp_path, clean_gds, remove={(x, y)}, extra=[small])
    code, out = run_main(build, capsys)
    assert code == 1
    assert "is 1.000 x 1.000 um" in out and "missing dummy units at (15.36, 352.60)" in out


def test_main_fails_on_a_dummy_row_on_the_wrong_side(tmp_path, clean_gds, capsys):
    bottom = {dummy_centre(c, 0) for c in range(5)}
    rows = ARRAY.grid_rows
    above = [db.DBox(x - 1, y - 1 + rows * PY, x + 1, y + 1 + rows * PY) for x, y in bottom]
    build = edited_build(tmp_path, clean_gds, remove=bottom, extra=above)
    code, out = run_main(build, capsys)
    assert code == 1
    assert "missing dummy units at (1.60, 1.60)" in out
    assert out.count("lies at no unit position") == 5


def test_main_fails_on_a_unit_in_the_channel(tmp_path, clean_gds, capsys):
    x, y = dummy_centre(2, ARRAY.lower_flank + 1)
    build = edited_build(tmp_path, clean_gds, extra=[db.DBox(x - 1, y - 1, x + 1, y + 1)])
    code, out = run_main(build, capsys)
    assert code == 1
    assert f"MIM unit at ({x:.2f}, {y:.2f}) lies at no unit position of the floor plan" in out


def test_main_fails_on_a_deleted_flank_unit(tmp_path, clean_gds, capsys):
    x, y = dummy_centre(2, ARRAY.upper_flank)
    build = edited_build(tmp_path, clean_gds, remove={(x, y)})
    code, out = run_main(build, capsys)
    assert code == 1
    assert f"missing dummy units at ({x:.2f}, {y:.2f})" in out
    assert f"active unit B1 at ({x:.2f}, {y + PY:.2f}) has no unit on its bottom side" in out
