# ==============================================================================
# test_primitives.py
# Transistor primitives: unit orders and rings
# ==============================================================================
import re
import shutil

import pytest

from phoslice.layout.row import interleave
from phoslice.primitives import diffpair, guardring, mirror, tgate


def table():
    cells = {}
    for module in (mirror, diffpair, tgate, guardring):
        cells.update(module.cells())
    return cells


@pytest.fixture
def magic_on_path():
    assert shutil.which("magic"), "magic is not on PATH"


# ---- Unit orders -------------------------------------------------------------

@pytest.mark.parametrize("na, nb, want", [(2, 2, "ABBA"), (1, 2, "BAB"), (2, 4, "BABBAB"),
                                          (4, 4, "ABABBABA")])
def test_interleave_is_symmetric(na, nb, want):
    order = "".join(interleave(na, nb))
    assert order == want
    assert order.count("A") == na and order.count("B") == nb


def test_pair_needs_even_fingers():
    with pytest.raises(ValueError):
        diffpair.DiffPair("x", units=3)


def test_pair_order_has_dummies_at_both_ends():
    order = diffpair.comp_pair().order()
    assert order == ["T", "DUM", "A", "B", "B", "A", "DUM", "T"]


def test_every_ring_cell_is_listed_for_the_ring_check():
    assert set(table()) == set(guardring.RINGS)


def test_bare_switch_has_no_metal3(magic_on_path):
    cell = tgate.nsw_sp1().cell()
    assert not any("paint metal3" in line for line in cell.lines)


# ---- Mirrored pair -----------------------------------------------------------

def test_mirrored_order_has_a_common_centroid():
    order = diffpair.mirrored_order(4)
    assert "".join(order) == "ABBABAAB"
    mirror = {"A": "B", "B": "A"}
    assert [mirror[role] for role in order[::-1]] == order


def test_mirrored_order_needs_four_units_a_side():
    with pytest.raises(ValueError):
        diffpair.mirrored_order(2)


def net_rects(cell, layers=("metal3", "metal4", "via3")) -> dict:
    """Rectangles of each labelled net, joined through the layers given."""
    shapes = []
    for line in cell.lines:
        match = re.match(r"box values (\S+)um (\S+)um (\S+)um (\S+)um; paint (\w+)$", line)
        if match and match.group(5) in layers:
            shapes.append((match.group(5), [float(value) for value in match.groups()[:4]]))
    parent = list(range(len(shapes)))

    def root(k):
        while parent[k] != k:
            k = parent[k]
        return k

    def touch(a, b):
        return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]

    joins = {("metal3", "metal3"), ("metal4", "metal4"), ("metal3", "via3"),
             ("via3", "metal3"), ("metal4", "via3"), ("via3", "metal4")}
    for i, (layer_i, rect_i) in enumerate(shapes):
        for j in range(i):
            if (layer_i, shapes[j][0]) in joins and touch(rect_i, shapes[j][1]):
                parent[root(i)] = root(j)
    nets = {}
    for text, layer, rect in cell.pins:
        if layer != "metal3":
            continue
        point = [rect.cx, rect.cy, rect.cx, rect.cy]
        for k, (shape_layer, shape) in enumerate(shapes):
            if shape_layer == "metal3" and touch(point, shape):
                nets[text] = [shapes[m] for m in range(len(shapes)) if root(m) == root(k)]
                break
    return nets


def track_length(rects) -> float:
    return sum(x1 - x0 for layer, (x0, y0, x1, y1) in rects
               if layer == "metal3" and x1 - x0 > y1 - y0)


def test_mirrored_pair_tracks_are_equal(magic_on_path):
    from phoslice.cells.comparator import comp_input
    nets = net_rects(comp_input().cell())
    for one, two in (("DP", "DN"), ("INP", "INN")):
        assert track_length(nets[one]) > 5.0
        assert track_length(nets[one]) == pytest.approx(track_length(nets[two]), abs=0.011)


def test_mirrored_pair_tail_is_centred(magic_on_path):
    from phoslice.cells.comparator import comp_input
    pair = comp_input()
    cell = pair.cell()
    centre = pair.ring.cx
    for key in (("tail_b", 0, "VDD", None), ("tail_b", 1, "TAIL", None),
                ("tail_t", 0, "TG", None)):
        assert pair.tracks[key].cx == pytest.approx(centre, abs=0.006)

    # tail fingers mirrored about the centre, TAIL up the centre on Metal5
    corners = []
    for line in cell.lines:
        match = re.match(r"select cell xt\d+; move to (\S+)um", line)
        if match:
            corners.append(float(match.group(1)))
    width = 1.56    # bbox of the tail finger
    assert len(corners) == 4
    assert sorted(round(2 * centre - x - width, 3) for x in corners) == sorted(
        round(x, 3) for x in corners)
    metal5 = [re.match(r"box values (\S+)um \S+ (\S+)um", line) for line in cell.lines
              if line.endswith("paint metal5")]
    assert len(metal5) == 1
    x0, x1 = (float(value) for value in metal5[0].groups())
    assert (x0 + x1) / 2 == pytest.approx(centre, abs=0.006)
