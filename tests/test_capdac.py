# ==============================================================================
# test_capdac.py
# Floor plan and netlist of the assembled DAC
# ==============================================================================
import pytest

from phoslice.cells import capdac, vcmsw
from phoslice.primitives import mim_array
from phoslice.primitives.mim_array import CapdacArray, PITCH_X, group_names

DAC = capdac.Capdac()
ARRAY = CapdacArray(n=8)


def array_metal4_columns() -> list[tuple[float, float]]:
    """x spans of the array's own Metal4 under its units: tab pads and jogs."""
    spans = set()
    for unit in ARRAY.units:
        column, _ = ARRAY.position(unit)
        pad = column * PITCH_X + (mim_array.PLATE - 0.30 if unit.group == "BC1R" else 0.30)
        spans.add((round(pad - 0.15, 3), round(pad + 0.15, 3)))
    for column in range(ARRAY.grid_cols):
        spans.add((round(column * PITCH_X + 0.15, 3), round(column * PITCH_X + 0.45, 3)))
    return sorted(spans)


# ---- Lines and trunks --------------------------------------------------------

def test_lines_clear_the_array_metal4():
    for net, x in capdac.LINES.items():
        for x0, x1 in array_metal4_columns():
            assert x + capdac.LINE_W / 2 + 0.21 <= x0 or x1 + 0.21 <= x - capdac.LINE_W / 2, net


def test_trunks_and_lines_lie_right_of_the_bundle_and_apart():
    bundle_right = max(x for x, _, _ in ARRAY.bundle.values()) + 0.1
    verticals = sorted(list(capdac.LINES.values()) + list(mim_array.TRUNK_X.values())
                       + list(capdac.SHIELDS))
    assert min(verticals) - 0.12 > bundle_right + 0.21
    for left, right in zip(verticals, verticals[1:]):
        assert right - left >= 0.44, (left, right)


def test_every_switch_net_has_a_trunk_or_a_line():
    nets = {net for units in capdac.switch_rows() for unit in units
            for net in (unit.d, unit.g, unit.s)}
    assert nets <= set(capdac.LINES) | set(mim_array.TRUNK_X)


def test_switch_sizes():
    found = {}
    for units in capdac.switch_rows():
        for unit in units:
            found.setdefault(unit.name[:3], []).append(unit.dev.w)
    for k, (w, fingers, _) in vcmsw.SIZES.items():
        assert found[f"xv{k}"] == [w] * fingers
    for k, (w, fingers) in capdac.SERIES.items():
        assert found[f"xs{k}"] == [w] * fingers


# ---- Bundle in the channel ---------------------------------------------------

def test_bundle_halves_on_two_layers_at_the_track_pitch():
    by_layer = {}
    for x, layer, _ in ARRAY.bundle.values():
        by_layer.setdefault(layer, []).append(x)
    assert sorted(by_layer) == ["metal2", "metal3"]
    for xs in by_layer.values():
        xs.sort()
        assert all(b - a >= 0.44 - 1e-9 for a, b in zip(xs, xs[1:]))
    assert max(x for x, _, _ in ARRAY.bundle.values()) + 0.1 + 0.21 <= mim_array.WINDOW_X


def test_bundle_jogs_rise_from_left_to_right():
    order = sorted(ARRAY.bundle, key=ARRAY.track_x)
    levels = [ARRAY.bundle[net][2] for net in order]
    assert levels == sorted(levels)
    assert all(ARRAY.bundle[net][0] <= ARRAY.track_x(net) for net in order)


def test_switch_zone_clears_both_fans():
    low, high = ARRAY.switch_zone
    assert low > ARRAY.level_y(ARRAY.levels - 1, False)
    assert high < ARRAY.level_y(ARRAY.levels - 1, True)


# ---- Driver stack ------------------------------------------------------------

def test_smallest_groups_nearest_the_array():
    sizes = [units for _, units in DAC.stack_order()]
    assert sizes == sorted(sizes)
    assert sorted(net for net, _ in DAC.stack_order()) == sorted(g[0] for g in group_names(8))


def test_metal5_tracks_clear_the_frame_lines():
    from phoslice.cells import grpdrv
    for net, x in DAC.metal5_x().items():
        for line, (x0, x1) in grpdrv.FRAME.items():
            assert x + capdac.PAD_HALF + 0.21 <= x0 or x1 + 0.21 <= x - capdac.PAD_HALF, (net, line)
        assert capdac.X_RANGE[0] < x < capdac.X_RANGE[1]


def test_fan_levels_keep_spans_apart():
    x_new = DAC.metal5_x()
    spans = {}
    for net, level in DAC.fan_levels().items():
        x_old = ARRAY.track_x(net)
        spans.setdefault(level, []).append((min(x_old, x_new[net]), max(x_old, x_new[net])))
    for items in spans.values():
        items.sort()
        for (_, right), (left, _) in zip(items, items[1:]):
            assert left - right >= 0.5


# ---- Netlist -----------------------------------------------------------------

def test_ports_cover_every_control_and_group():
    ports = DAC.ports()
    assert len(ports) == len(set(ports))
    for net, _, _ in group_names(8):
        assert f"SEL_{net}" in ports and f"D_{net}" in ports
    for port in ("COL", "VIN", "SAMPLE", "VCMSW", "VCM", "VREF", "VDD", "VSS"):
        assert port in ports


def test_each_group_gets_the_driver_of_its_size():
    params = DAC.spice_params()
    for group in params["groups"]:
        units = dict((net, size) for net, _, size in group_names(8))[group["net"]]
        assert group["driver"] >= units and group["driver"] in (2, 4, 8, 16, 32, 64)
