# ==============================================================================
# test_mim_array.py
# Floor plan of the JS capacitor array
# ==============================================================================
from collections import Counter, defaultdict

import pytest

from phoslice.primitives import mim_array
from phoslice.primitives.mim_array import CapdacArray, group_names


# ---- Counts ------------------------------------------------------------------

@pytest.mark.parametrize("n", [4, 5, 6, 7, 8])
def test_counts_follow_eq2(n):
    array = CapdacArray(n=n)
    assert len(array.units) == 2 ** n

    per_group = Counter(unit.group for unit in array.units)
    for net, _, size in group_names(n):
        assert per_group[net] == size, net

    per_section = Counter(unit.section for unit in array.units)
    assert per_section[-1] == 2
    for i in range(1, n):
        assert per_section[i] == 2 ** i

    assert len(group_names(n)) == 3 + sum(range(2, n))


def test_thirty_groups_at_8_bits():
    assert len(group_names(8)) == 30


def test_rejects_bad_bits():
    with pytest.raises(ValueError):
        CapdacArray(n=9)
    with pytest.raises(ValueError):
        CapdacArray(n=3)


# ---- Placement ---------------------------------------------------------------

@pytest.mark.parametrize("n", [4, 5, 6, 7, 8])
def test_every_position_once_and_only_the_channel_empty(n):
    array = CapdacArray(n=n)
    active = [array.position(unit) for unit in array.units]
    dummies = array.dummies
    assert len(set(active)) == len(active) and len(set(dummies)) == len(dummies)
    assert not set(active) & set(dummies)

    channel = {(col, row) for col in range(array.grid_cols) for row in array.channel}
    grid = {(col, row) for col in range(array.grid_cols) for row in range(array.grid_rows)}
    assert set(active) | set(dummies) == grid - channel


def test_five_columns_and_the_height_of_the_plan():
    array = CapdacArray(n=8)
    assert array.grid_cols == 5 and array.grid_rows == 2 * 43 + 4 + mim_array.CHANNEL_ROWS
    assert array.width == pytest.approx(16.96)


@pytest.mark.parametrize("n", [4, 5, 6, 7, 8])
def test_groups_are_common_centroid(n):
    array = CapdacArray(n=n)
    points = defaultdict(list)
    for unit in array.units:
        column, row = array.position(unit)
        points[unit.group].append((array.col_x(column), array.row_y(row)))

    centre_x, centre_y = array.centre
    for net, section, size in group_names(n):
        if section == -1:
            continue
        assert len(points[net]) == size
        assert sum(x for x, _ in points[net]) / size == pytest.approx(centre_x, abs=1e-9), net
        assert sum(y for _, y in points[net]) / size == pytest.approx(centre_y, abs=1e-9), net


def test_c1_pair_adjacent_in_one_column():
    array = CapdacArray(n=8)
    left = array.position([unit for unit in array.units if unit.group == "BC1L"][0])
    right = array.position([unit for unit in array.units if unit.group == "BC1R"][0])
    assert left[0] == right[0] and right[1] - left[1] == 1


def test_c1r_is_the_turned_unit():
    script = CapdacArray(n=4).cell().script()
    assert script.count("getcell mim_unit_turned") == 1


def test_turned_unit_is_the_unit_turned_about_its_centre():
    plain, turned = mim_array.mim_unit().lines, mim_array.mim_unit("t", turned=True).lines
    assert len(plain) == len(turned)
    assert mim_array._turned(mim_array.TAB) == mim_array.Rect(2.75, 3.2, 3.05, 3.67)


# ---- Top-plate routing -------------------------------------------------------

def _components(positions):
    """4-connected groups of a set of grid positions."""
    left, found = set(positions), []
    while left:
        stack, part = [left.pop()], set()
        while stack:
            col, row = stack.pop()
            part.add((col, row))
            for step in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                other = (col + step[0], row + step[1])
                if other in left:
                    left.remove(other)
                    stack.append(other)
        found.append(part)
    return found


@pytest.mark.parametrize("n", [4, 8])
def test_each_top_plate_joins_on_topmetal1_within_each_half(n):
    array = CapdacArray(n=n)
    nets = array._nets()
    for k in range(n):
        for rows in (range(array.upper_flank, array.grid_rows), range(0, array.lower_flank + 1)):
            part = [p for p, net in nets.items() if net == f"TOP{k}" and p[1] in rows]
            if part:
                assert len(_components(part)) == 1, (k, rows)


def test_three_top_plates_cross_each_flank_on_topmetal1():
    array = CapdacArray(n=8)
    nets = array._nets()
    upper = [nets[(col, array.upper_flank)] for col in (1, 2, 3)]
    lower = [nets[(col, array.lower_flank)] for col in (1, 2, 3)]
    assert upper == ["TOP0", "TOP1", "TOP2"] and lower == ["TOP2", "TOP1", "VSS"]


def test_lanes_keep_the_topmetal2_space():
    array = CapdacArray(n=8)
    lanes = sorted(array.lane_x(section) for section in array.bands)
    assert all(b - a >= 2 * mim_array.TM2_HALF + 2.0 - 1e-9 for a, b in zip(lanes, lanes[1:]))

    # a jog to the middle column passes no lane that still runs through its band
    for section in array.bands:
        low, high = sorted((array.lane_x(section), array.col_x(2)))
        for other in array.bands:
            if other > section:
                x = array.lane_x(other)
                assert x + 1.0 + 2.0 <= low - 1.0 + 1e-9 or x - 1.0 - 2.0 >= high + 1.0 - 1e-9


def test_outline_within_the_slice_width():
    array = CapdacArray(n=8)
    left = min(-1.75, min(array.LANES) - mim_array.TM2_HALF)
    right = max(array.width, max(array.LANES) + mim_array.TM2_HALF)
    assert right - left <= 20.0


def test_group_tracks_lie_under_the_plates():
    array = CapdacArray(n=8)
    for net, _, _ in group_names(8):
        x = array.track_x(net)
        column = int(x // mim_array.PITCH_X)
        assert column * mim_array.PITCH_X + 0.1 <= x - 0.1
        assert x + 0.1 <= column * mim_array.PITCH_X + mim_array.PLATE - 0.1


# ---- Schematic ---------------------------------------------------------------

def test_schematic_lists_every_unit():
    params = CapdacArray(n=8).spice_params()
    assert len(params["caps"]) == 256
    assert sorted(load["top"] for load in params["loads"]) == ["TOP0", "TOP1", "TOP1", "TOP2", "TOP2"]
    assert {load["bot"] for load in params["loads"]} == {"VSS"}
    assert params["ports"][:8] == [f"TOP{k}" for k in range(8)]
    assert params["ports"][-1] == "VSS" and len(params["ports"]) == 39


def test_hand_unit_value():
    assert mim_array.hand_unit_ff() == pytest.approx(6.32)


def test_tracks_of_the_outer_two_unit_groups_have_a_free_slot_between_them():
    array = CapdacArray(n=8)
    xs = sorted(array.track_x(net) for net, _, _ in group_names(8))
    assert array.track_x("B7_6") - array.track_x("B7_5") == pytest.approx(2 * mim_array.M2_PITCH)
    assert array.track_x("B7_5") not in [x for x in xs if abs(x - array.track_x("B7_6")) < 0.5]


@pytest.mark.parametrize("n", [4, 5, 6, 7, 8])
def test_every_group_has_one_track(n):
    array = CapdacArray(n=n)
    xs = [array.track_x(net) for net, _, _ in group_names(n)]
    assert len(set(round(x, 3) for x in xs)) == len(xs)
    assert all(b - a >= mim_array.M2_PITCH - 1e-9 for a, b in zip(sorted(xs), sorted(xs)[1:]))
