# ==============================================================================
# packed.py
# Device row with packed tracks and bridged neighbour pads
# ==============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, field
from itertools import combinations, permutations

from phoslice.layout import magic
from phoslice.layout.magic import Cell, Rect, centred
from phoslice.layout.row import MIN_TRACK, SPACE, STRIP_W, TRACK_W, VIA, Track, Unit, probe

END         = 0.15   # track end beyond its outermost via centre (Mn.c1 0.05 on the cut)
PITCH       = 0.45   # least centre distance of two tracks that overlap (Mn.a + Mn.b)
SPACING     = 0.25   # least gap between two tracks on one line (Mn.b 0.21)
CLEAR       = 0.20   # pads and diffusion to the nearest track centre
M2_SPACE    = 0.21   # Mn.b
M2_LENGTH   = 0.75   # least length of a pad with its strip, for Mn.d 0.144 um2
BRIDGE_H    = 0.20   # least common height of two pads bridged at that height
APART_GAP   = 0.45   # more space between the tracks of two nets kept apart
ORDERS_UP   = 4      # tracks on one side up to which every stacking order is tried
DROP_REACH  = 0.40   # farthest a Via3 stands beside the pad it serves
DROP_INSET  = 0.15   # Via3 centre inside the edge of its Metal4 line
DROP_H      = 0.30   # Metal3 of a drop
DROP_LENGTH = 0.50   # Metal3 of a drop, for Mn.d 0.144 um2, drawn out towards its line


# ---- Pads --------------------------------------------------------------------

@dataclass
class Pad:
    net: str
    side: str      # "b" for drain and source, "t" for the gate
    rect: Rect     # Metal2, in row coordinates


def _gap(a: Rect, b: Rect) -> float:
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0.0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _overlaps(a0: float, a1: float, b0: float, b1: float, margin: float) -> bool:
    return a0 < b1 + margin and b0 < a1 + margin


@dataclass
class Spec:
    """One track to lay: its key (side, net, tag), the pad groups it joins and the x
    values it must reach."""

    key: tuple
    groups: list
    targets: list


@dataclass
class Drop:
    """A pad joined straight up to the Metal4 line above it: Via2, Metal3, Via3."""

    pad: Pad
    x: float       # Via3 centre

    def __post_init__(self):
        x0 = min(self.pad.rect.cx, self.x) - VIA / 2 - 0.05
        x1 = max(self.pad.rect.cx, self.x) + VIA / 2 + 0.05
        if x1 - x0 < DROP_LENGTH:
            if self.x < self.pad.rect.cx:
                x0 = x1 - DROP_LENGTH
            else:
                x1 = x0 + DROP_LENGTH
        self.rect = Rect(x0, self.pad.rect.cy - DROP_H / 2, x1, self.pad.rect.cy + DROP_H / 2)

    def clear_of(self, other: "Drop") -> bool:
        return self.pad.net == other.pad.net or _gap(self.rect, other.rect) >= SPACING - 1e-6


# ---- Row ---------------------------------------------------------------------
#
# Units sit side by side as in Row. Facing pads of two neighbours on one net, and the
# gate pads of two neighbours on one gate, are joined by a Metal2 bridge at pad height
# (over both pads where their heights differ), so a node inside a series stack needs no
# track at all. Each track that remains spans only its strips and the points it must
# reach (lanes, rings), and is placed at the highest free height under the units it
# passes (gate tracks at the lowest above).

@dataclass
class PackedRow:
    units: list[Unit]
    x0: float = 0.0
    gaps: dict = field(default_factory=dict)       # unit index -> extra space before it
    pads: list[Pad] = field(default_factory=list)
    bridges: list[Rect] = field(default_factory=list)
    tracks: dict = field(default_factory=dict)     # (side, net, tag) -> Track
    strips: dict = field(default_factory=dict)     # (side, net, tag) -> [Pad]
    dy: float = 0.0                                # row offset once drawn

    def __post_init__(self):
        self.placed = []
        self.drops: list = []
        self.sinks: list = []
        x = self.x0
        for index, unit in enumerate(self.units):
            x += self.gaps.get(index, 0.0)
            geometry = probe(unit.dev)
            dx = magic.snap(x - geometry.diff.x0)
            dy = magic.snap(-geometry.diff.cy)
            self.placed.append((unit, geometry, dx, dy))
            for terminal, net, side in (("D", unit.d, "b"), ("S", unit.s, "b"),
                                        ("G", unit.g, "t")):
                pad = geometry.pads[terminal]
                self.pads.append(Pad(net, side, Rect(dx + pad.x0, dy + pad.y0,
                                                     dx + pad.x1, dy + pad.y1)))
            x = dx + geometry.diff.x1 + SPACE
        self.boxes = [self.unit_box(k) for k in range(len(self.units))]
        self.floors = [self.unit_floor(k) for k in range(len(self.units))]
        self.ceilings = [self.unit_ceiling(k) for k in range(len(self.units))]
        self.plans: dict = {}
        self._bridge()

    # ---- Geometry ------------------------------------------------------------

    def unit_box(self, index: int) -> Rect:
        _, geometry, dx, dy = self.placed[index]
        box = geometry.bbox
        return Rect(dx + box.x0, dy + box.y0, dx + box.x1, dy + box.y1)

    def unit_floor(self, index: int) -> float:
        """Lowest drain or source pad or diffusion of a unit."""
        _, geometry, dx, dy = self.placed[index]
        return dy + min(geometry.diff.y0, geometry.pads["D"].y0, geometry.pads["S"].y0)

    def unit_ceiling(self, index: int) -> float:
        _, geometry, dx, dy = self.placed[index]
        return dy + max(geometry.diff.y1, geometry.pads["G"].y1)

    def pad(self, index: int, terminal: str) -> Pad:
        return self.pads[3 * index + "DSG".index(terminal)]

    def diff_box(self) -> Rect:
        rects = [Rect(dx + geometry.diff.x0, dy + geometry.diff.y0,
                      dx + geometry.diff.x1, dy + geometry.diff.y1)
                 for _, geometry, dx, dy in self.placed]
        return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                    max(r.x1 for r in rects), max(r.y1 for r in rects))

    # ---- Bridges and pad groups ----------------------------------------------

    def _clear_of_others(self, bridge: Rect, net: str) -> bool:
        return all(pad.net == net or _gap(bridge, pad.rect) >= M2_SPACE - 1e-6
                   for pad in self.pads)

    def _bridge(self) -> None:
        parent = list(range(len(self.pads)))

        def find(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        for k in range(len(self.units) - 1):
            for left, right in (("S", "D"), ("G", "G")):
                a, b = self.pad(k, left), self.pad(k + 1, right)
                if a.net != b.net:
                    continue
                y0, y1 = max(a.rect.y0, b.rect.y0), min(a.rect.y1, b.rect.y1)
                if y1 - y0 < BRIDGE_H - 1e-6:
                    y0, y1 = min(a.rect.y0, b.rect.y0), max(a.rect.y1, b.rect.y1)
                bridge = Rect(a.rect.x0, y0, b.rect.x1, y1)
                if not self._clear_of_others(bridge, a.net):
                    continue
                self.bridges.append(bridge)
                parent[find(3 * k + "DSG".index(left))] = find(3 * (k + 1) + "DSG".index(right))

        self.groups: dict = {}
        roots: dict = {}
        for k, pad in enumerate(self.pads):
            roots.setdefault(find(k), []).append(pad)
        for members in roots.values():
            key = (members[0].side, members[0].net)
            self.groups.setdefault(key, []).append(members)

    def span(self, key) -> tuple[float, float]:
        """x range of the pads of one net on one side."""
        centres = [pad.rect.cx for group in self.groups[key] for pad in group]
        return min(centres), max(centres)

    # ---- Tracks --------------------------------------------------------------

    def drop(self, group: list[Pad], x0: float, x1: float) -> "Drop | None":
        """A via stack from one pad of the group up to a Metal4 line over x0..x1."""
        middle = (x0 + x1) / 2
        for pad in sorted(group, key=lambda pad: abs(pad.rect.cx - middle)):
            x = min(max(pad.rect.cx, x0 + DROP_INSET), x1 - DROP_INSET)
            if abs(x - pad.rect.cx) <= DROP_REACH + 1e-6:
                return Drop(pad, magic.snap(x))
        return None

    def plan(self, specs: list["Spec"], drops: list["Drop"] = (), sinks: list[Pad] = (),
             apart: frozenset = frozenset()) -> None:
        """Lay one track for each spec, clear of the Metal3 of the drops. Each sink is a
        drain or source pad whose strip runs down past the tracks to the ring. Tracks of
        two nets paired in apart keep APART_GAP more space between them."""
        signature = (tuple((spec.key, tuple(tuple(id(pad) for pad in group)
                                            for group in spec.groups), tuple(spec.targets))
                           for spec in specs)
                     + tuple((id(drop.pad), drop.x) for drop in drops)
                     + tuple(id(pad) for pad in sinks) + (apart,))
        if signature in self.plans:
            self.tracks, self.strips, self.drops, self.sinks = self.plans[signature]
            return
        self.tracks, self.strips, self.drops, self.sinks = {}, {}, list(drops), list(sinks)
        for one, two in combinations(self.drops, 2):
            if not one.clear_of(two):
                raise ValueError(f"drops of {one.pad.net} and {two.pad.net} too close")
        for spec in specs:
            strips = []
            for group in spec.groups:
                if spec.targets:
                    middle = sum(spec.targets) / len(spec.targets)
                else:
                    middle = sum(pad.rect.cx for pad in group) / len(group)
                strips.append(min(group, key=lambda pad: abs(pad.rect.cx - middle)))
            points = [pad.rect.cx for pad in strips] + list(spec.targets)
            x0, x1 = min(points) - END, max(points) + END
            if x1 - x0 < MIN_TRACK:
                middle = (x0 + x1) / 2
                x0, x1 = middle - MIN_TRACK / 2, middle + MIN_TRACK / 2
            self.tracks[spec.key] = Track(spec.key[1], 0.0, magic.snap(x0), magic.snap(x1))
            self.strips[spec.key] = strips

        self._limits = {key: magic.snap(self._limit(track, key[0]))
                        for key, track in self.tracks.items()}
        for side in ("b", "t"):
            keys = [key for key in self.tracks if key[0] == side]
            orders = [sorted(keys, key=lambda k: -(self.tracks[k].x1 - self.tracks[k].x0)),
                      sorted(keys, key=lambda k: self.tracks[k].x0)]
            if len(keys) <= ORDERS_UP:
                orders += [list(order) for order in permutations(keys)]
            best = None
            for order in orders:
                heights = self._stack(order, side, apart)
                depth = (max(-y for y in heights.values()) if side == "b"
                         else max(heights.values())) if heights else 0.0
                if best is None or depth < best[0] - 1e-9:
                    best = (depth, heights)
            for key, y in (best[1] if best else {}).items():
                self.tracks[key].y = y
        self.plans[signature] = (self.tracks, self.strips, self.drops, self.sinks)

    def _limit(self, track: Track, side: str) -> float:
        """Highest bottom track (or lowest gate track) that clears the units it passes."""
        under = [k for k, box in enumerate(self.boxes)
                 if _overlaps(track.x0, track.x1, box.x0, box.x1, 0.0)]
        if side == "b":
            return min(self.floors[k] for k in under) - CLEAR if under else -CLEAR
        return max(self.ceilings[k] for k in under) + CLEAR if under else CLEAR

    def _stack(self, order, side: str, apart: frozenset = frozenset()) -> dict:
        """Each track in turn at its limit, or moved off the row past every track or drop
        Metal3 that it would come too near."""
        heights: dict = {}
        half, space = TRACK_W / 2, SPACING
        placed = [(r.x0, r.y0, r.x1, r.y1, drop.pad.net)
                  for drop, r in ((drop, drop.rect) for drop in self.drops)]
        for key in order:
            track = self.tracks[key]
            y = self._limits[key]
            blocked = []
            for p in placed:
                if track.x0 - p[2] < space - 1e-6 and p[0] - track.x1 < space - 1e-6:
                    extra = APART_GAP if frozenset((key[1], p[4])) in apart else 0.0
                    blocked.append((p[1] - half - space - extra, p[3] + half + space + extra))
            moved = True
            while moved:
                moved = False
                for low, high in blocked:
                    if low + 1e-6 < y < high - 1e-6:
                        y = low if side == "b" else high
                        moved = True
            y = (math.floor if side == "b" else math.ceil)(round(y / magic.GRID, 6)) * magic.GRID
            heights[key] = round(y, 4)
            placed.append((track.x0, y - half, track.x1, y + half, key[1]))
        return heights

    # ---- Drawing -------------------------------------------------------------

    def metal2(self) -> list[Rect]:
        """Strips from pads to tracks, and the Metal2 under each drop, in row coordinates.
        A lone pad with its strip is drawn out to M2_LENGTH, away from the unit."""
        rects = []
        for key, track in self.tracks.items():
            for pad in self.strips[key]:
                cx = magic.snap(pad.rect.cx)
                if key[0] == "b":
                    low = min(track.y - VIA / 2 - 0.05, pad.rect.y1 - M2_LENGTH)
                    rects.append(Rect(cx - STRIP_W / 2, low, cx + STRIP_W / 2, pad.rect.y0 + 0.05))
                else:
                    high = max(track.y + VIA / 2 + 0.05, pad.rect.y0 + M2_LENGTH)
                    rects.append(Rect(cx - STRIP_W / 2, pad.rect.y1 - 0.05, cx + STRIP_W / 2, high))
        for drop in self.drops:
            pad = drop.pad.rect
            if pad.h < M2_LENGTH:
                rects.append(Rect(pad.x0, pad.y1 - M2_LENGTH, pad.x1, pad.y1) if drop.pad.side == "b"
                             else Rect(pad.x0, pad.y0, pad.x1, pad.y0 + M2_LENGTH))
        return rects

    def box(self) -> Rect:
        """Units, tracks and Metal2, in row coordinates."""
        rects = list(self.boxes) + self.metal2()
        rects += [Rect(track.x0, track.y - TRACK_W / 2, track.x1, track.y + TRACK_W / 2)
                  for track in self.tracks.values()]
        return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                    max(r.x1 for r in rects), max(r.y1 for r in rects))

    def draw(self, cell: Cell, dy: float, sink_y: float | None = None) -> None:
        """Paint the row shifted up by dy (on the grid), its sinks down to Metal1 at
        sink_y."""
        self.dy = dy
        for unit, geometry, dx, uy in self.placed:
            cell.device(unit.dev.generator, unit.name, dx + geometry.bbox.x0,
                        uy + dy + geometry.bbox.y0, **unit.dev.params())
            for layer, rect in geometry.extra:
                cell.paint(layer, Rect(dx + rect.x0, uy + dy + rect.y0,
                                       dx + rect.x1, uy + dy + rect.y1))
        for bridge in self.bridges:
            cell.paint("metal2", Rect(bridge.x0, bridge.y0 + dy, bridge.x1, bridge.y1 + dy))

        for rect in self.metal2():
            cell.paint("metal2", Rect(rect.x0, rect.y0 + dy, rect.x1, rect.y1 + dy))
        for key, track in self.tracks.items():
            y = track.y + dy
            for pad in self.strips[key]:
                cell.paint("via2", centred(magic.snap(pad.rect.cx), y, VIA, VIA))
            cell.paint("metal3", Rect(track.x0, y - TRACK_W / 2, track.x1, y + TRACK_W / 2))

        for pad in self.sinks:
            cx = magic.snap(pad.rect.cx)
            cell.paint("metal2", Rect(cx - STRIP_W / 2, sink_y - VIA / 2 - 0.05,
                                      cx + STRIP_W / 2, pad.rect.y0 + dy + 0.05))
            cell.paint("via1", centred(cx, sink_y, VIA, VIA))

        for drop in self.drops:
            rect = drop.rect
            cell.paint("via2", centred(drop.pad.rect.cx, rect.cy + dy, VIA, VIA))
            cell.paint("metal3", Rect(rect.x0, rect.y0 + dy, rect.x1, rect.y1 + dy))
            cell.paint("via3", centred(drop.x, rect.cy + dy, VIA, VIA))

    def track_y(self, key) -> float:
        return self.tracks[key].y + self.dy
