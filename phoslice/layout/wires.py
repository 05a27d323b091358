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


def place(cell: Cell, unit: Unit, x0: float, y: float) -> Placed:
    """Draw a unit with its diffusion's left edge at x0 and its centre line at y."""
    geometry = probe(unit.dev)
    dx = magic.snap(x0 - geometry.diff.x0)
    dy = magic.snap(y - geometry.diff.cy)
    cell.device(unit.dev.generator, unit.name, dx + geometry.bbox.x0, dy + geometry.bbox.y0,
                **unit.dev.params())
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


def stack(cell: Cell, lower: str, upper: str, x: float, y: float, pad: float = 0.30) -> None:
    """Cuts from one metal up to another at a point, with square pads in between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        via(cell, METALS[index], x, y)
    for index in range(first + 1, last):
        cell.paint(METALS[index], centred(x, y, pad, pad))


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
