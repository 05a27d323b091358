# ==============================================================================
# test_drivers.py
# Group drivers, VCM switches and control buffers: sizes, counts and frame
# ==============================================================================
import re
import shutil
from collections import Counter

import klayout.db as db
import pytest

from phoslice.cells import ctlbuf, grpdrv, vcmsw
from phoslice.layout import spice
from phoslice.layout.magic import Rect
from phoslice.layout.row import Dev
from phoslice.primitives.mim_array import group_names

MODULES = (grpdrv, vcmsw, ctlbuf)


def table():
    cells = {}
    for module in MODULES:
        cells.update(module.cells())
    return cells


@pytest.fixture
def magic_on_path():
    assert shutil.which("magic"), "magic is not on PATH"


def test_driver_finger_count_matches_its_units():
    for units in grpdrv.SIZES:
        driver = grpdrv.driver(units)
        _, series = driver.pass_n
        logic = grpdrv.STACK + 1 + 1 + grpdrv.STACK + 2 * grpdrv.STACK
        stage = driver.pull_down[1] + series
        pmos = 6 + driver.pass_p[1] + driver.pull_up[1]
        assert driver.fingers() == logic + stage + pmos


@pytest.mark.parametrize("units", sorted(grpdrv.SIZES))
def test_driver_ports_in_order(units, tmp_path):
    _, template, params = grpdrv.cells()[f"grpdrv_{units}"]
    text = spice.render(template, params, tmp_path).read_text()
    assert f".subckt grpdrv_{units} VIN BOT SEL D VDD VREF VSS" in text


def test_driver_layout_labels_its_ports(magic_on_path):
    cell = grpdrv.driver(64).cell()
    assert set(cell.ports) == {"VIN", "BOT", "SEL", "D", "VREF", "VSS", "VDD"}


def test_every_cell_is_listed_for_the_ring_check():
    for module in MODULES:
        assert set(module.cells()) == set(module.RINGS), module.__name__


# ---- Sizes against the groups ------------------------------------------------

def total(size):
    return size[0] * size[1]


def test_driver_sizes_grow_with_the_group():
    units = sorted(grpdrv.SIZES)
    for small, large in zip(units, units[1:]):
        a, b = grpdrv.driver(small), grpdrv.driver(large)
        assert total(b.pull_up) >= total(a.pull_up)
        assert total(b.pull_down) >= total(a.pull_down)
        assert total(b.pass_p) >= total(a.pass_p)
        assert b.pass_n[0] / b.pass_n[1] >= a.pass_n[0] / a.pass_n[1]
    assert total(grpdrv.driver(64).pull_up) > total(grpdrv.driver(2).pull_up)


def test_every_group_gets_a_driver_at_least_its_size():
    for net, _, units in group_names(8):
        assert grpdrv.size_for(units) >= units, net


def test_counts_are_the_groups_of_the_array():
    counted = Counter(grpdrv.size_for(units) for _, _, units in group_names(8))
    assert dict(counted) == grpdrv.COUNTS
    assert sum(grpdrv.COUNTS.values()) == 30


@pytest.mark.parametrize("units, size", [(1, 2), (2, 2), (3, 4), (33, 64), (64, 64)])
def test_size_for_takes_the_least_that_fits(units, size):
    assert grpdrv.size_for(units) == size


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_size_for_does_not_depend_on_table_order(monkeypatch, order):
    sizes = dict(sorted(grpdrv.SIZES.items(), reverse=order == "descending"))
    monkeypatch.setattr(grpdrv, "SIZES", sizes)
    assert grpdrv.size_for(5) == 8
    assert grpdrv.size_for(17) == 32


def test_group_past_the_largest_driver_is_refused():
    with pytest.raises(ValueError):
        grpdrv.size_for(65)


@pytest.mark.parametrize("units", [0, 3, 128, "64"])
def test_unknown_driver_size_is_refused(units):
    with pytest.raises(ValueError):
        grpdrv.driver(units)


def test_device_below_least_width_is_refused():
    with pytest.raises(ValueError):
        grpdrv.GroupDriver("x", 2, (0.149, 1), (0.15, 1), (0.5, 1), (0.3, 2))
    grpdrv.GroupDriver("x", 2, (0.15, 1), (0.15, 1), (0.5, 1), (0.3, 2))


def test_zero_fingers_are_refused():
    with pytest.raises(ValueError):
        grpdrv.GroupDriver("x", 2, (0.3, 1), (0.15, 0), (0.5, 1), (0.3, 2))


# ---- Stacks ------------------------------------------------------------------

def test_chain_runs_in_series_from_top_to_bottom():
    units = grpdrv.chain("S", Dev("n", 0.15, 0.13), "OUT", "G", "VSS", 3)
    assert [(unit.d, unit.s) for unit in units] == [("OUT", "S1"), ("S1", "S2"), ("S2", "VSS")]
    assert {unit.g for unit in units} == {"G"}


def test_chain_of_one_is_a_single_device():
    units = grpdrv.chain("S", Dev("n", 0.15, 0.13), "OUT", "G", "VSS", 1)
    assert [(unit.d, unit.s) for unit in units] == [("OUT", "VSS")]


def test_instance_names_are_unique_in_each_cell():
    for units in grpdrv.SIZES:
        driver = grpdrv.driver(units)
        names = [unit.name for units in driver.devices().values() for unit in units]
        assert len(names) == len(set(names)), driver.name


# ---- VCM switches and buffers ------------------------------------------------

def test_vcm_switches_grow_with_the_top_plate():
    widths = [total(vcmsw.SIZES[top][:2]) for top in sorted(vcmsw.SIZES)]
    assert widths == sorted(widths)
    assert widths[-1] > widths[0]
    assert sorted(vcmsw.SIZES) == list(range(8))


def test_small_vcm_switches_are_bare():
    for top, (w, fingers, bare) in vcmsw.SIZES.items():
        if bare:
            assert fingers == 1 and w < 0.58, top


@pytest.mark.parametrize("top", [-1, 8])
def test_unknown_top_plate_is_refused(top):
    with pytest.raises(ValueError):
        vcmsw.switch(top)


@pytest.mark.parametrize("strength", [0, 2, 8])
def test_unknown_buffer_is_refused(strength):
    with pytest.raises(ValueError):
        ctlbuf.buffer(strength)


def test_buffer_below_least_width_is_refused():
    with pytest.raises(ValueError):
        ctlbuf.ControlBuffer("x", 0.15, 0.149, 0.6)


def test_strong_buffer_drives_harder():
    weak, strong = ctlbuf.buffer(1), ctlbuf.buffer(4)
    assert strong.second_n > weak.second_n and strong.second_p > weak.second_p


# ---- Lanes of the control buffers --------------------------------------------

def test_buffer_lanes_keep_their_pitch_left_of_the_rows():
    lanes = grpdrv.lane_positions(["A", "B", "C"], 5.0)
    assert [lanes[net] for net in "ABC"] == pytest.approx(
        [5.0 - grpdrv.LANE_CLEAR - k * grpdrv.LANE_P for k in range(3)])


# ---- Frame -------------------------------------------------------------------

PAINT = re.compile(r"box values (\S+)um (\S+)um (\S+)um (\S+)um; paint (\S+)")
OWN_LAYERS = {"metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3",
              "nwell", "psd", "psc", "nsd", "nsc"}


def painted(cell):
    """(layer, Rect) of every rectangle that the cell paints."""
    rects = []
    for line in cell.lines:
        match = PAINT.fullmatch(line)
        if match:
            rects.append((match.group(5), Rect(*(float(v) for v in match.groups()[:4]))))
    return rects


def height(cell):
    return max(rect.y1 for _, rect in painted(cell))


def gap(a, b):
    """Edge to edge distance of two x ranges, 0 where they overlap."""
    return max(a[0] - b[1], b[0] - a[1], 0.0)


@pytest.fixture(scope="module")
def drivers():
    assert shutil.which("magic"), "magic is not on PATH"
    return {units: grpdrv.driver(units).cell() for units in grpdrv.SIZES}


@pytest.mark.parametrize("units", sorted(grpdrv.SIZES))
def test_frame_lines_run_full_height(drivers, units):
    cell = drivers[units]
    top = height(cell)
    metal4 = [rect for layer, rect in painted(cell) if layer == "metal4"]
    for net in grpdrv.LINES:
        x0, x1 = grpdrv.FRAME[net]
        assert any(rect.x0 == pytest.approx(x0) and rect.x1 == pytest.approx(x1)
                   and rect.y0 == 0.0 and rect.y1 == pytest.approx(top) for rect in metal4), net


@pytest.mark.parametrize("units", sorted(grpdrv.SIZES))
def test_frame_nets_are_metal4_ports_on_their_lines(drivers, units):
    cell = drivers[units]
    for net in ("VDD", "VIN", "VSS", "VREF", "BOT"):
        layer, rect = cell.pin(net)
        x0, x1 = grpdrv.FRAME[net]
        assert layer == "metal4" and net in cell.ports, net
        assert x0 <= rect.x0 and rect.x1 <= x1, net


@pytest.mark.parametrize("units", sorted(grpdrv.SIZES))
def test_bot_alone_reaches_the_top_edge_off_its_neighbours(drivers, units):
    cell = drivers[units]
    top = height(cell)
    bot = grpdrv.FRAME["BOT"]
    at_top = [rect for layer, rect in painted(cell)
              if layer == "metal4" and rect.y1 == pytest.approx(top)]
    assert any((rect.x0, rect.x1) == pytest.approx(bot) for rect in at_top)
    for rect in at_top:
        if (rect.x0, rect.x1) != pytest.approx(bot):
            assert gap((rect.x0, rect.x1), bot) >= 0.6 - 1e-9, rect


@pytest.mark.parametrize("units", sorted(grpdrv.SIZES))
def test_nothing_lies_beyond_the_x_range(drivers, units):
    cell = drivers[units]
    low, high = grpdrv.X_RANGE
    rects = [rect for _, rect in painted(cell)] + [rect for _, _, rect in cell.pins]
    for row, _ in grpdrv.driver(units).frame().rows:
        rects += [row.unit_box(k) for k in range(len(row.units))]
    assert all(low - 1e-9 <= rect.x0 and rect.x1 <= high + 1e-9 for rect in rects)


@pytest.mark.parametrize("units", sorted(grpdrv.SIZES))
def test_no_metal5_or_above(drivers, units):
    cell = drivers[units]
    assert {layer for layer, _ in painted(cell)} <= OWN_LAYERS
    assert all(layer in ("metal3", "metal4") for _, layer, _ in cell.pins)


@pytest.mark.parametrize("units", sorted(grpdrv.SIZES))
def test_supply_lines_stack_down_to_their_rings(drivers, units):
    rects = painted(drivers[units])
    for net in ("VDD", "VSS"):
        x0, x1 = grpdrv.FRAME[net]
        points = {layer: {(rect.cx, rect.cy) for l, rect in rects
                          if l == layer and x0 <= rect.x0 and rect.x1 <= x1}
                  for layer in ("via1", "via3")}
        assert points["via1"] & points["via3"], net


@pytest.mark.parametrize("units", sorted(grpdrv.SIZES))
def test_logic_lanes_keep_clear_of_vin_and_bot(drivers, units):
    frame = {(x0, x1) for x0, x1 in grpdrv.FRAME.values()}
    lanes = [(rect.x0, rect.x1) for layer, rect in painted(drivers[units])
             if layer == "metal4" and (rect.x0, rect.x1) not in frame]
    assert lanes
    for net in grpdrv.QUIET:
        for lane in lanes:
            assert gap(lane, grpdrv.FRAME[net]) >= grpdrv.QUIET_GAP - 1e-9, (net, lane)


@pytest.mark.parametrize("units", sorted(grpdrv.SIZES))
def test_sel_and_d_leave_on_metal3_at_the_right_edge(drivers, units):
    cell = drivers[units]
    for net in ("SEL", "D"):
        layer, rect = cell.pin(net)
        assert layer == "metal3" and net in cell.ports
        assert any(l == "metal3" and r.x1 == pytest.approx(grpdrv.X_RANGE[1])
                   and r.y0 <= rect.cy <= r.y1 for l, r in painted(cell))


def test_frame_lines_keep_apart_inside_the_x_range():
    low, high = grpdrv.X_RANGE
    spans = sorted(grpdrv.FRAME.values())
    assert spans[0][0] == low and spans[-1][1] == high
    for one, two in zip(spans, spans[1:]):
        assert two[0] - one[1] >= grpdrv.M4_SPACE - 1e-9
    for net, span in grpdrv.FRAME.items():
        if net != "BOT":
            assert gap(span, grpdrv.FRAME["BOT"]) >= 0.6 - 1e-9, net


def test_lane_slots_keep_the_quiet_gap_and_clear_the_lines():
    for x in grpdrv.lane_slots():
        lane = (x - grpdrv.LANE_W / 2, x + grpdrv.LANE_W / 2)
        for net in grpdrv.QUIET:
            assert gap(lane, grpdrv.FRAME[net]) >= grpdrv.QUIET_GAP - 1e-9
        for span in grpdrv.FRAME.values():
            assert gap(lane, span) >= grpdrv.M4_SPACE - 1e-9


def test_abut_turns_units_to_share_their_facing_nets():
    n = Dev("n", 0.15, 0.13)
    chain = grpdrv.chain("A", n, "OUT", "G", "VSS", 3)
    units = grpdrv.abut(chain[::-1], "VSS")
    assert [(unit.d, unit.s) for unit in units] == [("VSS", "A2"), ("A2", "A1"), ("A1", "OUT")]


def test_built_drivers_stay_in_the_frame_below_metal5(tmp_path):
    from phoslice import build

    assert shutil.which("magic"), "magic is not on PATH"
    names = [grpdrv.driver(units).name for units in grpdrv.SIZES]
    assert build.main(["--build", str(tmp_path), *names]) == 0
    low, high = grpdrv.X_RANGE
    for name in names:
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        top = layout.top_cell()
        box = top.dbbox()
        assert box.left >= low - 1e-6 and box.right <= high + 1e-6 and box.bottom == 0.0, name
        for layer in TOP_LAYERS:
            index = layout.find_layer(*layer)
            assert index is None or top.bbox_per_layer(index).empty(), (name, layer)


# GDS layers from Via4 up: Via4, Metal5, MIM, TopVia1, TopMetal1, TopVia2, TopMetal2
TOP_LAYERS = [(66, 0), (67, 0), (36, 0), (125, 0), (126, 0), (133, 0), (134, 0)]
