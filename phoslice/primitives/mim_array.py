"""MIM unit and the redundant JS capacitor array of the slice's DAC.

The array follows the reference ("Mismatch-tolerant Capacitor Array Structure for
Junction-splitting SAR Analog-to-digital Conversion", section II.2, eq. 2, and
section III.2, Fig. 7): two unit capacitors C-1L and C-1R, then sections 1..n-1 of
2^i units, each section with its own top plate TOPi (C-1L and C-1R share TOP0).
Section 1 is one bottom-plate group of 2 units; section i >= 2 has i groups of
2^(i-1), 2^(i-2), ..., 2 and 2 units.

Floor plan (n = 8, 4 active columns, array coordinates in um, x to the right):

    dummy row                                   (ring)
    upper half: rows 31 .. 0 (row 0 nearest the channel)
    channel: TOP0..TOP2 on TopMetal1, TOP3..TOP7 on TopMetal2 lanes pass through
    lower half: rows 0 .. 31 (mirror image of the upper half about the channel)
    dummy row                                   (ring)

Rows away from the channel hold whole sections: row 0 holds C-1 (column 0),
section 2 (columns 1 and 2) and section 1 (column 3); row 1 holds section 3; section
i >= 4 holds 2^(i-3) rows of each half. Every section is thus symmetric about both
array axes, and every bottom-plate group is point-symmetric about the array centre
(a unit at column c, row r of the upper half pairs with column 3-c, row r of the
lower half). C-1L sits in the upper half and C-1R in the lower half, at the same
column, so the two match each other; section 1 sits at column 3 of row 0 in both
halves, so its centroid lies 1.5 pitches off the array axis in x (the price of
reaching the channel without wiring). The rows next to the channel carry TOP0..TOP2
on their own TopMetal1 straight into the channel: these top plates carry the least
wiring. TOP3..TOP7 reach the channel on TopMetal2 lanes.

Bottom plates: each unit has a Metal5 tab and a Via4 0.82 um below its MIM (the
kit's Magic rule on Via4 near a MIM bottom plate), a Metal4 jog, a Metal3 stub
at a height set by its column, and a Via2 onto the Metal2 track of its group. The
30 Metal2 tracks run the full height and end below the ring, where the group nets
are labelled.

One full ring of dummy units surrounds the array; the ring runs along both sides of
the channel too. Dummy top plates are tied by a TopMetal1 ring, their bottom plates
by Metal5, and both to VSS.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

from phoslice.layout.magic import Cell, Rect, centred

# Unit geometry (um): MIM w x l from the kit's generator, its Metal5 plate, tab and via.
UNIT_W = 2.0
UNIT_L = 2.0
PLATE = 3.2            # Metal5 plate drawn by the generator (MIM + 2 x 0.6)
PITCH_X = 3.44         # plate + 0.24 Metal5 space
PITCH_Y = 3.90         # plate + the via tab below it (0.47) + 0.23 Metal5 space
TAB_Y0 = -0.47         # bottom of the Metal5 tab and Metal4 pad, unit-local
VIA4 = Rect(0.20, -0.42, 0.40, -0.22)       # Magic via4 area, 0.82 um below the MIM
TAB = Rect(0.15, -0.47, 0.45, 0.0)          # Metal5 tab under the plate
M4PAD = Rect(0.15, -0.47, 0.45, 0.03)       # 0.15 um2 (M4.d 0.144)
TM1_HALF = 0.82        # half width of a TopMetal1 strip (TM1.a 1.64)
JOIN_HALF = 0.95       # half width of a TopMetal1 join carrying a TopVia2 (0.9 + 2 x 0.5)
TM2_HALF = 1.0         # half width of a TopMetal2 lane (TM2.a 2.0)
M2_PITCH = 0.44        # Metal2 group-track pitch (Mn.a 0.2 + Mn.b 0.21 + margin)
STUB_Y = (0.30, 1.10, 1.90, 2.70)   # Metal3 stub centre per active column, unit-local
NCOL = 4               # active columns


def hand_unit_ff(w: float = UNIT_W, l: float = UNIT_L, area_ff=1.5, perim_ff=0.04) -> float:
    """Hand value of a cap_cmim unit: area and perimeter terms (fF)."""
    return area_ff * w * l + perim_ff * 2 * (w + l)


def mim_unit(name: str = "mim_unit") -> Cell:
    """One DAC unit: the kit's cap_cmim from its generator, with the bottom-plate tab.

    Ports: TOP (TopMetal1 over the MIM contact), BOT (Metal4 pad under the tab's Via4).
    """
    c = Cell(name, ll=(0.0, TAB_Y0))
    c.device("sg13g2::cap_cmim", "c0", 0.0, 0.0, w=UNIT_W, l=UNIT_L)
    c.paint("metal5", TAB)
    c.paint("metal4", M4PAD)
    c.paint("via4", VIA4)
    c.label("TOP", "metal6", centred(PLATE / 2, PLATE / 2, 0.4, 0.4))
    c.label("BOT", "metal4", Rect(0.20, -0.45, 0.40, -0.43))
    return c


def mim_unit_spice() -> dict:
    return {"name": "mim_unit", "w": UNIT_W, "l": UNIT_L}


@dataclass(frozen=True)
class Unit:
    """One placed active unit."""

    half: str       # "upper" or "lower"
    col: int        # active column 0..3
    row: int        # row counted from the channel, 0..
    section: int    # -1 for C-1L and C-1R, else 1..n-1
    group: str      # bottom-plate net

    @property
    def top(self) -> str:
        return f"TOP{max(self.section, 0)}"


def group_names(n: int) -> list[tuple[str, int, int]]:
    """Bottom-plate groups of eq. (2): (net, section, units), in port order."""
    out = [("BC1L", -1, 1), ("BC1R", -1, 1), ("B1", 1, 2)]
    for i in range(2, n):
        sizes = [2 ** (i - 1 - j) for j in range(i - 1)] + [2]
        for j, s in enumerate(sizes):
            out.append((f"B{i}_{j}", i, s))
    return out


def _spread(k: int) -> list[int]:
    """A bit-reversal order of range(k) (k a power of two), so each group spreads."""
    bits = max(1, (k - 1).bit_length())
    order = sorted(range(k), key=lambda v: int(format(v, f"0{bits}b")[::-1], 2))
    return order


@dataclass
class CapdacArray:
    """The redundant JS array for n bits (4 <= n <= 8), with its floor plan."""

    n: int = 8
    channel_rows: int = 1

    def __post_init__(self):
        if not 4 <= self.n <= 8:
            raise ValueError("capdac_array supports 4 to 8 bits (five TopMetal2 lanes)")
        if self.channel_rows < 1:
            raise ValueError("the channel needs at least one row")

    # ---- floor plan ----------------------------------------------------------------
    @cached_property
    def bands(self) -> dict[int, tuple[int, int]]:
        """Section -> (first row, last row) of each half, for sections >= 3."""
        out = {3: (1, 1)}
        r = 2
        for i in range(4, self.n):
            rows = 2 ** (i - 3)
            out[i] = (r, r + rows - 1)
            r += rows
        return out

    @property
    def rows_half(self) -> int:
        return 2 ** (self.n - 3)

    @cached_property
    def units(self) -> list[Unit]:
        groups = group_names(self.n)
        out: list[Unit] = []
        # row 0: C-1 at column 0, section 2 at columns 1 and 2, section 1 at column 3
        out.append(Unit("upper", 0, 0, -1, "BC1L"))
        out.append(Unit("lower", 0, 0, -1, "BC1R"))
        out.append(Unit("upper", 3, 0, 1, "B1"))
        out.append(Unit("lower", 3, 0, 1, "B1"))
        out.append(Unit("upper", 1, 0, 2, "B2_0"))
        out.append(Unit("lower", 2, 0, 2, "B2_0"))
        out.append(Unit("upper", 2, 0, 2, "B2_1"))
        out.append(Unit("lower", 1, 0, 2, "B2_1"))
        for sec, (r0, r1) in self.bands.items():
            pos = [(c, r) for r in range(r0, r1 + 1) for c in range(NCOL)]
            order = [pos[k] for k in _spread(len(pos))]
            k = 0
            for net, s, size in groups:
                if s != sec:
                    continue
                for _ in range(size // 2):
                    c, r = order[k]
                    k += 1
                    out.append(Unit("upper", c, r, sec, net))
                    out.append(Unit("lower", NCOL - 1 - c, r, sec, net))
            assert k == len(pos)
        return out

    # grid: column index 0 and NCOL+1 are the ring; grid row 0 and the last are the ring
    @property
    def grid_rows(self) -> int:
        return 2 * self.rows_half + self.channel_rows + 2

    @property
    def grid_cols(self) -> int:
        return NCOL + 2

    def grid_row(self, half: str, row: int) -> int:
        if half == "lower":
            return self.rows_half - row
        return self.rows_half + self.channel_rows + 1 + row

    def unit_origin(self, gcol: int, grow: int) -> tuple[float, float]:
        return gcol * PITCH_X, grow * PITCH_Y

    def col_centre(self, col: int) -> float:
        """Centre x of active column col."""
        return (col + 1) * PITCH_X + PLATE / 2

    def row_centre(self, half: str, row: int) -> float:
        return self.grid_row(half, row) * PITCH_Y + PLATE / 2

    @property
    def channel_centre(self) -> float:
        lo = self.grid_row("lower", 0) * PITCH_Y + PLATE
        hi = self.grid_row("upper", 0) * PITCH_Y + TAB_Y0
        return (lo + hi) / 2

    @property
    def width(self) -> float:
        return (self.grid_cols - 1) * PITCH_X + PLATE

    @property
    def ring(self) -> list[tuple[int, int]]:
        last_r, last_c = self.grid_rows - 1, self.grid_cols - 1
        return [(c, r) for r in range(self.grid_rows) for c in range(self.grid_cols)
                if c in (0, last_c) or r in (0, last_r)]

    # TopMetal2 lanes: x of each lane and the landing x in each band (n = 8 layout)
    # Lanes sit in the gaps between the TopMetal1 of TOP0, TOP2 and TOP1 across the
    # channel; a lane that starts in an outer band lands on its join near the middle
    # and jogs out on TopMetal2 within its own band, where no other lane runs.
    LANES = {3: (7.62, 7.62), 4: (12.78, 12.78), 5: (3.32, 7.62), 6: (16.88, 12.78),
             7: (-0.68, 7.62)}

    def join_row(self, sec: int) -> int:
        r0, r1 = self.bands[sec]
        return r0 + (r1 - r0 + 1) // 2

    def track_x(self, net: str) -> float:
        names = [g[0] for g in group_names(self.n)]
        return PITCH_X + 0.30 + M2_PITCH * names.index(net)

    # ---- layout ----------------------------------------------------------------------
    def cell(self, name: str = "capdac_array", unit: Cell | None = None) -> Cell:
        unit = unit or mim_unit()
        c = Cell(name)
        y_bot = TAB_Y0 - 1.0                     # Metal2 tracks end below the ring
        y_top = (self.grid_rows - 1) * PITCH_Y + PLATE
        # units
        for k, (gc, gr) in enumerate(self.ring):
            x, y = self.unit_origin(gc, gr)
            c.use(unit, f"xd{k}", x, y)
        for k, u in enumerate(self.units):
            x, y = self.unit_origin(u.col + 1, self.grid_row(u.half, u.row))
            c.use(unit, f"xu{k}", x, y)
            # bottom plate: Metal4 jog, Via3, Metal3 stub, Via2 on the group's track
            sy = y + STUB_Y[u.col]
            c.paint("metal4", Rect(x + 0.15, y + TAB_Y0, x + 0.45, sy + 0.15))
            c.paint("via3", centred(x + 0.30, sy, 0.2, 0.2))
            tx = self.track_x(u.group)
            sx0, sx1 = min(x + 0.15, tx - 0.15), max(x + 0.45, tx + 0.15)
            if sx1 - sx0 < 0.75:                 # M3.d: 0.144 um2 at 0.2 um width
                mid = (sx0 + sx1) / 2
                sx0, sx1 = mid - 0.375, mid + 0.375
            c.paint("metal3", Rect(sx0, sy - 0.1, sx1, sy + 0.1))
            c.paint("via2", centred(tx, sy, 0.2, 0.2))
            c.paint("metal2", centred(tx, sy, 0.2, 0.3))
        for net, _, _ in group_names(self.n):
            tx = self.track_x(net)
            c.paint("metal2", Rect(tx - 0.1, y_bot, tx + 0.1, y_top - 0.2))
            c.label(net, "metal2", Rect(tx - 0.1, y_bot, tx + 0.1, y_bot + 0.2))
        self._top_plates(c)
        self._ring_ties(c)
        return c

    def _top_plates(self, c: Cell) -> None:
        xs = [self.col_centre(k) for k in range(NCOL)]
        jx0, jx1 = xs[0] - TM1_HALF, xs[-1] + TM1_HALF
        for sec, (r0, r1) in self.bands.items():
            lane_x, land_x = self.LANES[sec]
            jr = self.join_row(sec)
            ys = {}
            for half in ("upper", "lower"):
                ya, yb = self.row_centre(half, r0), self.row_centre(half, r1)
                for x in xs:
                    c.paint("metal6", Rect(x - TM1_HALF, min(ya, yb) - TM1_HALF,
                                           x + TM1_HALF, max(ya, yb) + TM1_HALF))
                yj = self.row_centre(half, jr)
                ys[half] = yj
                c.paint("metal6", Rect(jx0, yj - JOIN_HALF, jx1, yj + JOIN_HALF))
                c.paint("via6", centred(land_x, yj, 1.9, 1.9))
                c.paint("metal7", Rect(min(land_x, lane_x) - TM2_HALF, yj - TM2_HALF,
                                       max(land_x, lane_x) + TM2_HALF, yj + TM2_HALF))
            c.paint("metal7", Rect(lane_x - TM2_HALF, ys["lower"] - TM2_HALF,
                                   lane_x + TM2_HALF, ys["upper"] + TM2_HALF))
            c.label(f"TOP{sec}", "metal7", centred(lane_x, self.channel_centre, 0.4, 0.4))
        # row 0 across the channel: TOP0 at column 0, TOP1 at column 3, TOP2 joins columns
        # 1 and 2 in row 0 and crosses on the array axis
        yl, yu = self.row_centre("lower", 0), self.row_centre("upper", 0)
        yc = self.channel_centre
        xm = (xs[1] + xs[2]) / 2
        for k in (0, 3):
            c.paint("metal6", Rect(xs[k] - TM1_HALF, yl - TM1_HALF, xs[k] + TM1_HALF, yu + TM1_HALF))
        for y in (yl, yu):
            c.paint("metal6", Rect(xs[1] - TM1_HALF, y - TM1_HALF, xs[2] + TM1_HALF, y + TM1_HALF))
        c.paint("metal6", Rect(xm - TM1_HALF, yl - TM1_HALF, xm + TM1_HALF, yu + TM1_HALF))
        c.label("TOP0", "metal6", centred(xs[0], yc, 0.4, 0.4))
        c.label("TOP2", "metal6", centred(xm, yc, 0.4, 0.4))
        c.label("TOP1", "metal6", centred(xs[3], yc, 0.4, 0.4))

    def _ring_ties(self, c: Cell) -> None:
        last_r, last_c = self.grid_rows - 1, self.grid_cols - 1
        cx0, cx1 = PLATE / 2, last_c * PITCH_X + PLATE / 2
        cy0, cy1 = PLATE / 2, last_r * PITCH_Y + PLATE / 2
        # TopMetal1 ring over the dummy top-plate contacts
        c.paint("metal6", Rect(cx0 - TM1_HALF, cy0 - TM1_HALF, cx0 + TM1_HALF, cy1 + TM1_HALF))
        c.paint("metal6", Rect(cx1 - TM1_HALF, cy0 - TM1_HALF, cx1 + TM1_HALF, cy1 + TM1_HALF))
        c.paint("metal6", Rect(cx0 - TM1_HALF, cy0 - TM1_HALF, cx1 + TM1_HALF, cy0 + TM1_HALF))
        c.paint("metal6", Rect(cx0 - TM1_HALF, cy1 - TM1_HALF, cx1 + TM1_HALF, cy1 + TM1_HALF))
        # Metal5 bridges between neighbouring dummy plates
        for gr in range(last_r):
            for gx in (0, last_c):
                x, y = self.unit_origin(gx, gr)
                c.paint("metal5", Rect(x, y + PLATE, x + PLATE, y + PITCH_Y))
        for gc in range(last_c):
            for gr in (0, last_r):
                x, y = self.unit_origin(gc, gr)
                c.paint("metal5", Rect(x + PLATE, y, x + PITCH_X, y + PLATE))
        # TopVia1 from the TopMetal1 ring to the Metal5 ring, left of the first dummy
        y = PLATE / 2
        c.paint("metal5", Rect(-1.5, y - 0.6, 0.0, y + 0.6))
        c.paint("metal6", Rect(-1.75, y - TM1_HALF, cx0, y + TM1_HALF))
        c.paint("via5", centred(-0.95, y, 0.62, 0.62))
        c.label("VSS", "metal6", centred(-1.2, y, 0.3, 0.3))

    # ---- schematic parameters ----------------------------------------------------------
    def spice_params(self) -> dict:
        ports = [f"TOP{k}" for k in range(self.n)] + [g[0] for g in group_names(self.n)] + ["VSS"]
        caps = [{"top": u.top, "bot": u.group} for u in self.units]
        return {"name": "capdac_array", "ports": ports, "caps": caps,
                "w": UNIT_W, "l": UNIT_L, "n": self.n}
