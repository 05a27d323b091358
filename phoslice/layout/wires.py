# ==============================================================================
# wires.py
# Units placed by hand and wiring drawn at given places
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass

from phoslice.layout import magic
from phoslice.layout.magic import Cell, Rect, centred
from phoslice.layout.row import SPACE, STRIP_W, TRACK_W, VIA, Geometry, Unit, probe

M2_LENGTH = 0.75   # least length of a pad with its strip (Mn.d 0.144 um2)
VIA_END   = 0.15   # metal beyond a via centre along a line (Mn.c1 0.05 on the cut)
MIN_LINE  = 0.80   # shortest line of 0.2 um (Mn.d)
STACK_PAD = (0.30, 0.50)   # metal between two cuts of a stack, for Mn.d 0.144 um2

CUTS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
        ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4"}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")


# ---- Placed units ------------------------------------------------------------

@dataclass
class Placed:
    """One unit drawn at an offset of its probed geometry."""

    unit: Unit
    geometry: Geometry
    dx: float
    dy: float

    def shifted(self, rect: Rect) -> Rect:
        return Rect(rect.x0 + self.dx, rect.y0 + self.dy, rect.x1 + self.dx, rect.y1 + self.dy)

    def pad(self, terminal: str) -> Rect:
        return self.shifted(self.geometry.pads[terminal])

    def net(self, terminal: str) -> str:
        return {"D": self.unit.d, "S": self.unit.s, "G": self.unit.g}[terminal]

    @property
    def diff(self) -> Rect:
        return self.shifted(self.geometry.diff)

    @property
    def box(self) -> Rect:
        return self.shifted(self.geometry.bbox)

    def floor(self) -> float:
        """Lowest drain or source pad or diffusion."""
        return min(self.diff.y0, self.pad("D").y0, self.pad("S").y0)

    def ceiling(self) -> float:
        return max(self.diff.y1, self.pad("G").y1)


def turned_over(geometry: Geometry) -> Geometry:
    """The probed geometry mirrored about y = 0."""
    def flip(rect: Rect) -> Rect:
        return Rect(rect.x0, -rect.y1, rect.x1, -rect.y0)

    return Geometry(flip(geometry.bbox), flip(geometry.diff),
                    {terminal: flip(rect) for terminal, rect in geometry.pads.items()},
                    tuple((layer, flip(rect)) for layer, rect in geometry.extra),
                    tuple((terminal, flip(rect)) for terminal, rect in geometry.m1))


def place(cell: Cell, unit: Unit, x0: float, y: float, turned: bool = False) -> Placed:
    """Draw a unit with its diffusion's left edge at x0 and its centre line at y, upside
    down when turned."""
    geometry = turned_over(probe(unit.dev)) if turned else probe(unit.dev)
    dx = magic.snap(x0 - geometry.diff.x0)
    dy = magic.snap(y - geometry.diff.cy)
    cell.device(unit.dev.generator, unit.name, dx + geometry.bbox.x0, dy + geometry.bbox.y0,
                turned, **unit.dev.params())
    for layer, rect in geometry.extra:
        cell.paint(layer, Rect(dx + rect.x0, dy + rect.y0, dx + rect.x1, dy + rect.y1))
    return Placed(unit, geometry, dx, dy)


def width(unit: Unit) -> float:
    return probe(unit.dev).diff.w


def span(units: list[Unit], space: float = SPACE) -> float:
    """Diffusion span of units placed side by side."""
    return sum(width(unit) for unit in units) + space * (len(units) - 1)


def place_row(cell: Cell, units: list[Unit], x0: float, y: float,
              space: float = SPACE) -> list[Placed]:
    placed, x = [], x0
    for unit in units:
        placed.append(place(cell, unit, x, y))
        x = placed[-1].diff.x1 + space
    return placed


def flipped(unit: Unit) -> Unit:
    """The same unit seen in a mirror: drain and source change places."""
    return Unit(unit.dev, unit.name, unit.s, unit.g, unit.d)


# ---- Lines and vias ----------------------------------------------------------

def hline(cell: Cell, layer: str, y: float, x0: float, x1: float, w: float = TRACK_W) -> Rect:
    x0, x1 = sorted((x0, x1))
    rect = Rect(x0, y - w / 2, x1, y + w / 2)
    cell.paint(layer, rect)
    return rect


def vline(cell: Cell, layer: str, x: float, y0: float, y1: float, w: float = TRACK_W) -> Rect:
    y0, y1 = sorted((y0, y1))
    rect = Rect(x - w / 2, y0, x + w / 2, y1)
    cell.paint(layer, rect)
    return rect


def via(cell: Cell, lower: str, x: float, y: float) -> None:
    """One cut between a metal and the next above it."""
    upper = METALS[METALS.index(lower) + 1]
    cell.paint(CUTS[(lower, upper)], centred(x, y, VIA, VIA))


def stack(cell: Cell, lower: str, upper: str, x: float, y: float, upright: bool = True) -> None:
    """Cuts from one metal up to another at a point, with pads in between."""
    first, last = METALS.index(lower), METALS.index(upper)
    w, h = STACK_PAD if upright else STACK_PAD[::-1]
    for index in range(first, last):
        via(cell, METALS[index], x, y)
    for index in range(first + 1, last):
        cell.paint(METALS[index], centred(x, y, w, h))


def strip(cell: Cell, placed: Placed, terminal: str, y: float) -> None:
    """Metal2 from a pad to a Metal3 track at height y, with its Via2."""
    pad = placed.pad(terminal)
    x = magic.snap(pad.cx)
    if y < pad.y0:
        low = min(y - VIA_END, pad.y1 - M2_LENGTH)
        cell.paint("metal2", Rect(x - STRIP_W / 2, low, x + STRIP_W / 2, pad.y0 + 0.05))
    else:
        high = max(y + VIA_END, pad.y0 + M2_LENGTH)
        cell.paint("metal2", Rect(x - STRIP_W / 2, pad.y1 - 0.05, x + STRIP_W / 2, high))
    via(cell, "metal2", x, y)


def track(cell: Cell, y: float, xs: list[float], reach: tuple = ()) -> Rect:
    """Metal3 track at height y over the strip centres xs and the points in reach."""
    points = list(xs) + list(reach)
    x0, x1 = min(points) - VIA_END, max(points) + VIA_END
    if x1 - x0 < MIN_LINE:
        middle = (x0 + x1) / 2
        x0, x1 = middle - MIN_LINE / 2, middle + MIN_LINE / 2
    return hline(cell, "metal3", y, magic.snap(x0), magic.snap(x1))


def mirror_x(x: float, axis: float) -> float:
    return magic.snap(2 * axis - x)


# ---- Rows placed by hand -----------------------------------------------------
#
# Units sit at given centres, already turned as wanted. Facing pads of neighbours on one
# net are bridged on Metal2. Each net that leaves a side of the row gets one Metal3
# track on that side, reached by one strip from every bridged group. Levels are pinned
# or taken lowest first, so that tracks on one level keep SPACING apart. Supply pads may
# instead run straight down to a ring (sinks).

ROW_GAP = 0.35    # pads and diffusion to the nearest track centre
PITCH   = 0.50    # track pitch
SPACING = 0.25    # track ends on one level


@dataclass
class Group:
    net: str
    side: str
    pads: list      # (Placed, terminal)


class HandRow:
    """A row of units at given diffusion centres, its tracks planned at y = 0."""

    def __init__(self, units: list[tuple[Unit, float]], leave: set, sinks: tuple = (),
                 levels: dict | None = None, axis: float | None = None):
        self.cell = Cell("plan")
        self.placed = []
        for unit, x in units:
            geometry = probe(unit.dev)
            self.placed.append(place(self.cell, unit, x - geometry.diff.w / 2, 0.0))
        self.leave = set(leave)          # nets that must reach a track even in one group
        self.sinks = tuple(sinks)
        self.pinned = dict(levels or {})
        self.axis = axis                 # short tracks grow away from it
        self.bridges: list[Rect] = []
        self.groups = self._group()
        self.reach: dict = {}
        self.tracks: dict = {}           # (side, net) -> (level, x0, x1)
        self.strips: dict = {}           # (side, net) -> [(Placed, terminal)]
        self.dy = 0.0

    # ---- Geometry ------------------------------------------------------------

    def floor(self) -> float:
        return min(unit.floor() for unit in self.placed)

    def ceiling(self) -> float:
        return max(unit.ceiling() for unit in self.placed)

    def height(self, side: str, level: int) -> float:
        if side == "b":
            return magic.snap(self.floor() - ROW_GAP - level * PITCH)
        return magic.snap(self.ceiling() + ROW_GAP + level * PITCH)

    def diff_box(self) -> Rect:
        return Rect(min(p.diff.x0 for p in self.placed), min(p.diff.y0 for p in self.placed),
                    max(p.diff.x1 for p in self.placed), max(p.diff.y1 for p in self.placed))

    def extent(self) -> tuple[float, float]:
        """Lowest and highest metal of the row at y = 0."""
        low = [self.height("b", level) - TRACK_W / 2
               for (side, _), (level, _, _) in self.tracks.items() if side == "b"]
        high = [self.height("t", level) + TRACK_W / 2
                for (side, _), (level, _, _) in self.tracks.items() if side == "t"]
        return (min(low + [self.floor()]), max(high + [self.ceiling()]))

    # ---- Bridges and groups --------------------------------------------------

    def _group(self) -> dict:
        order = sorted(range(len(self.placed)), key=lambda k: self.placed[k].diff.cx)
        parent = {}

        def root(key):
            while parent.setdefault(key, key) != key:
                key = parent[key]
            return key

        for a, b in zip(order, order[1:]):
            left, right = self.placed[a], self.placed[b]
            pairs = [("G", "G")]
            right_pad = "S" if left.pad("S").cx > left.pad("D").cx else "D"
            left_pad = "D" if right.pad("D").cx < right.pad("S").cx else "S"
            pairs.append((right_pad, left_pad))
            for one, two in pairs:
                if left.net(one) != right.net(two):
                    continue
                p, q = left.pad(one), right.pad(two)
                self.bridges.append(Rect(p.x0, min(p.y0, q.y0), q.x1, max(p.y1, q.y1)))
                parent[root((a, one))] = root((b, two))
        groups: dict = {}
        for k, unit in enumerate(self.placed):
            for terminal in "DSG":
                side = "t" if terminal == "G" else "b"
                groups.setdefault((side, unit.net(terminal)), {}).setdefault(
                    root((k, terminal)), []).append((unit, terminal))
        return {key: [Group(key[1], key[0], pads) for pads in found.values()]
                for key, found in groups.items()}

    # ---- Tracks --------------------------------------------------------------

    def needs(self, key) -> bool:
        side, net = key
        if side == "b" and net in self.sinks:
            return False
        return len(self.groups[key]) > 1 or net in self.leave or key in self.reach

    def plan(self, reach: dict) -> None:
        """Lay one track for each side and net that needs one; reach maps (side, net) to
        the x values it must reach (lanes, ring sides)."""
        self.reach = {key: list(points) for key, points in reach.items() if key in self.groups}
        spans = {}
        for key in self.groups:
            if not self.needs(key):
                continue
            targets = self.reach.get(key, [])
            middle = (sum(targets) / len(targets) if targets
                      else sum(p.pad(t).cx for g in self.groups[key] for p, t in g.pads)
                      / sum(len(g.pads) for g in self.groups[key]))
            strips = [min(group.pads, key=lambda pad: abs(pad[0].pad(pad[1]).cx - middle))
                      for group in self.groups[key]]
            self.strips[key] = strips
            points = [magic.snap(p.pad(t).cx) for p, t in strips] + targets
            x0, x1 = min(points) - VIA_END, max(points) + VIA_END
            if x1 - x0 < MIN_LINE:
                grow = MIN_LINE - (x1 - x0)
                if self.axis is None:
                    x0, x1 = x0 - grow / 2, x1 + grow / 2
                elif (x0 + x1) / 2 < self.axis:
                    x0 -= grow
                else:
                    x1 += grow
            spans[key] = (magic.snap(x0), magic.snap(x1))

        for side in ("b", "t"):
            keys = [key for key in spans if key[0] == side]
            keys.sort(key=lambda key: (key not in self.pinned, -(spans[key][1] - spans[key][0]),
                                       spans[key][0]))
            taken: dict = {}
            for key in keys:
                x0, x1 = spans[key]
                level = self.pinned.get(key, 0)
                while any(x0 < b + SPACING - 1e-6 and a < x1 + SPACING - 1e-6
                          for a, b in taken.get(level, [])):
                    if key in self.pinned:
                        raise ValueError(f"pinned track {key} overlaps another on level {level}")
                    level += 1
                taken.setdefault(level, []).append((x0, x1))
                self.tracks[key] = (level, x0, x1)

    def track_y(self, key) -> float:
        side = key[0]
        return self.height(side, self.tracks[key][0]) + self.dy

    # ---- Drawing -------------------------------------------------------------

    def draw(self, cell: Cell, dy: float, sink_y: float | None = None) -> None:
        self.dy = dy
        for unit in self.placed:
            geometry = unit.geometry
            cell.device(unit.unit.dev.generator, unit.unit.name, unit.dx + geometry.bbox.x0,
                        unit.dy + dy + geometry.bbox.y0, **unit.unit.dev.params())
            for layer, rect in geometry.extra:
                cell.paint(layer, Rect(unit.dx + rect.x0, unit.dy + dy + rect.y0,
                                       unit.dx + rect.x1, unit.dy + dy + rect.y1))
        for bridge in self.bridges:
            cell.paint("metal2", Rect(bridge.x0, bridge.y0 + dy, bridge.x1, bridge.y1 + dy))

        shifted = {id(p): Placed(p.unit, p.geometry, p.dx, p.dy + dy) for p in self.placed}
        for key, (level, x0, x1) in self.tracks.items():
            y = self.track_y(key)
            for unit, terminal in self.strips[key]:
                strip(cell, shifted[id(unit)], terminal, y)
            hline(cell, "metal3", y, x0, x1)

        for key, found in self.groups.items():
            side, net = key
            if side != "b" or net not in self.sinks:
                continue
            for group in found:
                for unit, terminal in group.pads[:1]:
                    pad = shifted[id(unit)].pad(terminal)
                    x = magic.snap(pad.cx)
                    cell.paint("metal2", Rect(x - STRIP_W / 2, sink_y - VIA / 2 - 0.05,
                                              x + STRIP_W / 2, pad.y0 + 0.05))
                    via(cell, "metal1", x, sink_y)
