"""Floor plan of the JS capacitor array: counts by eq. (2), centroids, no overlaps."""
from collections import Counter, defaultdict

import pytest

from phoslice.primitives import mim_array
from phoslice.primitives.mim_array import CapdacArray, group_names


@pytest.mark.parametrize("n", [4, 5, 6, 7, 8])
def test_counts_follow_eq2(n):
    arr = CapdacArray(n=n)
    assert len(arr.units) == 2 ** n
    per_group = Counter(u.group for u in arr.units)
    for net, sec, size in group_names(n):
        assert per_group[net] == size, net
    per_sec = Counter(u.section for u in arr.units)
    assert per_sec[-1] == 2
    for i in range(1, n):
        assert per_sec[i] == 2 ** i
    assert len(group_names(n)) == 3 + sum(range(2, n))


def test_thirty_groups_at_8_bits():
    assert len(group_names(8)) == 30


@pytest.mark.parametrize("n", [4, 8])
def test_no_position_twice_and_ring_complete(n):
    arr = CapdacArray(n=n)
    pos = [(u.col + 1, arr.grid_row(u.half, u.row)) for u in arr.units]
    assert len(set(pos)) == len(pos)
    ring = set(arr.ring)
    assert not ring & set(pos)
    assert len(arr.ring) == 2 * (arr.grid_cols + arr.grid_rows) - 4


def test_groups_are_common_centroid():
    arr = CapdacArray(n=8)
    xc = sum(arr.col_centre(k) for k in range(4)) / 4
    yc = (arr.row_centre("lower", 0) + arr.row_centre("upper", 0)) / 2
    pts = defaultdict(list)
    for u in arr.units:
        pts[u.group].append((arr.col_centre(u.col), arr.row_centre(u.half, u.row)))
    for net, sec, _ in group_names(8):
        xs = [p[0] for p in pts[net]]
        ys = [p[1] for p in pts[net]]
        mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
        if sec == -1:
            continue            # one unit each: C-1L and C-1R mirror each other
        assert my == pytest.approx(yc, abs=1e-6), net
        if sec == 1:
            assert mx == pytest.approx(xc + 1.5 * mim_array.PITCH_X, abs=1e-6)
        else:
            assert mx == pytest.approx(xc, abs=1e-6), net


def test_c1_pair_mirrors():
    arr = CapdacArray(n=8)
    l = [u for u in arr.units if u.group == "BC1L"][0]
    r = [u for u in arr.units if u.group == "BC1R"][0]
    assert (l.col, l.row) == (r.col, r.row) and l.half != r.half


def test_rejects_bad_bits():
    with pytest.raises(ValueError):
        CapdacArray(n=9)
    with pytest.raises(ValueError):
        CapdacArray(n=3)


def test_schematic_lists_every_unit():
    p = CapdacArray(n=8).spice_params()
    assert len(p["caps"]) == 256
    assert p["ports"][:8] == [f"TOP{k}" for k in range(8)]
    assert p["ports"][-1] == "VSS" and len(p["ports"]) == 39


def test_hand_unit_value():
    assert mim_array.hand_unit_ff() == pytest.approx(6.32)
