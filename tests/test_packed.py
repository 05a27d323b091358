# ==============================================================================
# test_packed.py
# Packed device rows: bridges, drops and track spacing
# ==============================================================================
import shutil

import klayout.db as db
import pytest

from phoslice.cells import grpdrv
from phoslice.layout import packed
from phoslice.layout.magic import Rect
from phoslice.layout.row import Dev, Unit
from phoslice.layout.packed import PackedRow, Spec


@pytest.fixture
def magic_on_path():
    assert shutil.which("magic"), "magic is not on PATH"


@pytest.fixture(scope="module")
def frames():
    assert shutil.which("magic"), "magic is not on PATH"
    return {units: grpdrv.driver(units).frame() for units in (2, 64)}


def chain_row(count=4):
    units = grpdrv.chain("S", Dev("n", 0.15, 0.13), "OUT", "G", "VSS", count)
    return PackedRow(units)


def test_series_stack_needs_no_inner_track(magic_on_path):
    row = chain_row()
    for k in range(1, 4):
        assert len(row.groups[("b", f"S{k}")]) == 1
        assert len(row.groups[("b", f"S{k}")][0]) == 2
    assert len(row.groups[("t", "G")]) == 1
    assert len(row.bridges) == 3 + 3


def test_neighbours_on_other_nets_are_not_bridged(magic_on_path):
    n = Dev("n", 0.15, 0.13)
    row = PackedRow([Unit(n, "x0", "A", "G", "B"), Unit(n, "x1", "C", "H", "D")])
    assert row.bridges == []
    assert all(len(groups) == 1 for groups in row.groups.values())


def test_bridges_keep_clear_of_other_nets(frames):
    for frame in frames.values():
        for row, _ in frame.rows:
            for bridge in row.bridges:
                net = next(pad.net for pad in row.pads if packed._gap(pad.rect, bridge) == 0)
                for pad in row.pads:
                    if pad.net != net:
                        assert packed._gap(pad.rect, bridge) >= packed.M2_SPACE - 1e-9


def test_tracks_keep_metal3_spacing(frames):
    for frame in frames.values():
        for row, _ in frame.rows:
            rects = [(track.x0, track.y - 0.1, track.x1, track.y + 0.1)
                     for track in row.tracks.values()]
            rects += [(d.rect.x0, d.rect.y0, d.rect.x1, d.rect.y1) for d in row.drops]
            for i, a in enumerate(rects):
                for b in rects[i + 1:]:
                    apart_x = max(a[0] - b[2], b[0] - a[2])
                    apart_y = max(a[1] - b[3], b[1] - a[3])
                    assert max(apart_x, apart_y) >= 0.21 - 1e-9, (a, b)


def test_every_metal2_piece_meets_the_least_area(frames):
    for frame in frames.values():
        for row, _ in frame.rows:
            rects = [pad.rect for pad in row.pads] + row.bridges + row.metal2()
            rects += [Rect(pad.rect.x0, pad.rect.y1 - 1.0, pad.rect.x1, pad.rect.y1)
                      for pad in row.sinks]
            region = db.Region([db.Box(round(r.x0 * 1000), round(r.y0 * 1000),
                                       round(r.x1 * 1000), round(r.y1 * 1000)) for r in rects])
            for piece in region.merged().each():
                assert piece.area() * 1e-6 >= 0.144 - 1e-9, piece


def test_drop_lands_inside_its_line_with_the_metal3_area(frames):
    for frame in frames.values():
        for row, _ in frame.rows:
            for drop in row.drops:
                x0, x1 = grpdrv.FRAME[drop.pad.net]
                assert x0 + 0.05 - 1e-9 <= drop.x - packed.VIA / 2
                assert drop.x + packed.VIA / 2 <= x1 - 0.05 + 1e-9
                assert drop.rect.w * drop.rect.h >= 0.144 - 1e-9


def test_drop_is_refused_beyond_its_reach(magic_on_path):
    row = chain_row(1)
    group = row.groups[("b", "OUT")][0]
    far = group[0].rect.cx + packed.DROP_REACH + 1.0
    assert row.drop(group, far, far + 0.6) is None
    assert row.drop(group, group[0].rect.cx - 0.2, group[0].rect.cx + 0.2) is not None


def test_track_spans_its_strips_and_targets(magic_on_path):
    row = chain_row(2)
    key = ("t", "G", "")
    row.plan([Spec(key, row.groups[("t", "G")], [10.0])])
    track = row.tracks[key]
    assert track.x1 == pytest.approx(10.0 + packed.END)
    assert track.x0 <= min(pad.rect.cx for pad in row.strips[key]) - packed.END + 1e-9
    assert track.y >= max(row.ceilings) + packed.CLEAR - 1e-9


def test_tracks_kept_apart_leave_the_extra_gap(frames):
    for frame in frames.values():
        for row, _ in frame.rows:
            for (side, net, _), track in row.tracks.items():
                for (other_side, other, _), other_track in row.tracks.items():
                    if side != other_side or frozenset((net, other)) not in grpdrv.APART:
                        continue
                    if min(track.x1, other_track.x1) > max(track.x0, other_track.x0):
                        assert abs(track.y - other_track.y) >= (
                            packed.PITCH + packed.APART_GAP - 1e-9), (net, other)
