# ==============================================================================
# test_comparator.py
# Comparator layout: trim banks, mirror symmetry, frame and ports
# ==============================================================================
import re
import shutil
from collections import Counter

import klayout.db as db
import pytest

from phoslice.cells import comparator
from phoslice.cells.grpdrv import X_RANGE
from phoslice.layout import magic
from phoslice.layout.row import probe


@pytest.fixture(scope="module")
def drawn():
    assert shutil.which("magic"), "magic is not on PATH"
    layout = comparator.ComparatorLayout(comparator.Comparator())
    return layout, layout.cell()


def placements(cell) -> dict:
    """Instance name -> lower-left corner of every kit device."""
    found = {}
    for line in cell.lines:
        match = re.match(r"select cell (\S+); move to (\S+)um (\S+)um", line)
        if match:
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return found


# ---- Trim banks --------------------------------------------------------------

def test_bank_holds_each_bit_once_a_unit():
    slots = comparator.bank_slots()
    counts = Counter(bit for bit, _, _ in slots)
    assert counts == {bit: 2 ** bit for bit in range(comparator.TRIM_BITS)}
    places = [(column, row) for _, column, row in slots]
    assert len(set(places)) == len(places)


def test_bank_bits_are_spread_over_columns():
    slots = comparator.bank_slots()
    for bit in (5, 6):
        rows = {row for b, _, row in slots if b == bit}
        assert len(rows) == comparator.UPPER_ROWS
    columns = len(comparator.UPPER_BITS) - 1
    for bit in range(comparator.TRIM_BITS):
        found = [column for b, column, _ in slots if b == bit]
        if len(set(found)) > 1:
            assert sum(found) / len(found) == pytest.approx(columns / 2, abs=0.5)


# ---- Symmetry ----------------------------------------------------------------

def test_dn_bank_mirrors_dp_bank(drawn):
    layout, cell = drawn
    where = placements(cell)
    width = 1.62    # bbox of the varactor
    dp = sorted((round(x, 3), round(y, 3)) for name, (x, y) in where.items()
                if name.startswith("xtp"))
    dn = sorted((round(2 * comparator.AXIS - x - width, 3), round(y, 3))
                for name, (x, y) in where.items() if name.startswith("xtn"))
    assert len(dp) == len(dn) == 127
    assert dp == dn


def test_dn_vdd_units_sit_where_bit_6_sits(drawn):
    layout, cell = drawn
    where = placements(cell)
    bit6 = {(round(x, 3), round(y, 3)) for name, (x, y) in where.items()
            if name.startswith("xtp6_")}
    vdd = {(round(2 * comparator.AXIS - x - 1.62, 3), round(y, 3))
           for name, (x, y) in where.items()
           if name.startswith("xtn") and int(name[3:]) < 64}
    assert bit6 == vdd


@pytest.mark.parametrize("left, right", [("xlpa", "xlpb"), ("xlna", "xlnb"), ("xrdn", "xrdp"),
                                         ("xrqp", "xrqn"), ("xqpn", "xqnn"), ("xqpp", "xqnp"),
                                         ("xvan1", "xvan2"), ("xvap1", "xvap2")])
def test_latch_devices_are_mirrored(drawn, left, right):
    layout, cell = drawn
    where = placements(cell)
    assert where[left][1] == pytest.approx(where[right][1])
    centres = [where[name][0] + probe(layout.devices[name].dev).bbox.w / 2
               for name in (left, right)]
    assert sum(centres) / 2 == pytest.approx(comparator.AXIS, abs=0.006)


def painted(cell, layer: str) -> list:
    """(x0, y0, x1, y1) of every rectangle painted on a layer."""
    found = []
    for line in cell.lines:
        match = re.match(r"box values (\S+)um (\S+)um (\S+)um (\S+)um; paint (\S+)$", line)
        if match and match.group(5) == layer:
            found.append(tuple(float(match.group(k)) for k in range(1, 5)))
    return found


def test_dp_and_dn_wiring_is_mirrored(drawn):
    layout, cell = drawn
    axis = comparator.AXIS

    def mirror(rect):
        x0, y0, x1, y1 = rect
        return (round(2 * axis - x1, 3), y0, round(2 * axis - x0, 3), y1)

    lines = {net: [rect for rect in painted(cell, "metal4")
                   if (rect[0] + rect[2]) / 2 == pytest.approx(comparator.LINES[net])]
             for net in ("DP", "DN")}
    assert len(lines["DP"]) == len(lines["DN"]) == 1
    assert mirror(lines["DN"][0]) == lines["DP"][0]

    bridges = {net: sorted(rect for rect in painted(cell, "metal2")
                           if rect[0] < comparator.LINES[net] < rect[2] and rect[2] - rect[0] > 2)
               for net in ("DP", "DN")}
    assert len(bridges["DP"]) == (comparator.UPPER_ROWS + comparator.LOWER_ROWS) // 2
    assert sorted(mirror(rect) for rect in bridges["DN"]) == bridges["DP"]


# ---- Frame and ports ---------------------------------------------------------

def outline(cell, folder):
    """Layout and bounding box of every shape of a cell and its subcells, from its GDS."""
    gds = magic.run(cell, folder)
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(cell.name).dbbox()


@pytest.fixture(scope="module")
def built(drawn, tmp_path_factory):
    layout, cell = drawn
    return outline(cell, tmp_path_factory.mktemp("comparator"))


def inside_column(box) -> bool:
    return X_RANGE[0] - 1e-6 <= box.left and box.right <= X_RANGE[1] + 1e-6


def test_comparator_fits_the_column(built):
    layout, box = built
    assert inside_column(box), f"comparator spans x {box.left:.3f} .. {box.right:.3f} um"


def test_comp_input_fits_the_column(built, tmp_path_factory):
    _, box = outline(comparator.comp_input().cell(), tmp_path_factory.mktemp("comp_input"))
    assert box.width() <= X_RANGE[1] - X_RANGE[0] + 1e-6, f"comp_input is {box.width():.3f} um wide"

    # as placed in the comparator
    layout, _ = built
    top = layout.cell("comparator")
    placed = [instance.dbbox() for instance in top.each_inst()
              if instance.cell.name == "comp_input"]
    assert len(placed) == 1
    assert inside_column(placed[0]), (f"comp_input spans x {placed[0].left:.3f} .. "
                                      f"{placed[0].right:.3f} um in the comparator")


def test_comparator_labels_every_port(drawn):
    layout, cell = drawn
    assert set(cell.ports) == set(comparator.Comparator().ports())


def test_inputs_leave_at_the_bottom_edge_mirrored(drawn):
    layout, cell = drawn
    _, inp = cell.pin("INP")
    _, vcmp = cell.pin("VCMP")
    assert inp.cy < 0.5 and vcmp.cy < 0.5
    assert inp.cx + vcmp.cx == pytest.approx(2 * comparator.AXIS, abs=0.05)
