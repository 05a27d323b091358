# ==============================================================================
# mim_array.py
# MIM unit and the redundant JS capacitor array
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

from phoslice.layout import rules
from phoslice.layout.magic import Cell, Rect, centred

# Unit geometry (um): MIM w x l from the kit's generator, its Metal5 plate, tab and via
UNIT_W    = 2.0
UNIT_L    = 2.0
PLATE     = 3.2                             # Metal5 plate drawn by the generator (MIM + 2 x 0.6)
PITCH_X   = 3.44                            # plate + 0.24 Metal5 space
PITCH_Y   = 3.90                            # plate + 0.47 via tab below it + 0.23 Metal5 space
TAB_Y0    = -0.47                           # bottom of the Metal5 tab and Metal4 pad, unit-local
VIA4      = Rect(0.20, -0.42, 0.40, -0.22)  # Magic via4 area, 0.82 um below the MIM
TAB       = Rect(0.15, -0.47, 0.45, 0.0)    # Metal5 tab under the plate
M4PAD     = Rect(0.15, -0.47, 0.45, 0.03)   # 0.15 um2 (M4.d 0.144)
TM1_HALF  = 0.82                            # half width of a TopMetal1 strip (TM1.a 1.64)
JOIN_HALF = 0.95                            # half width of a TopMetal1 join (TopVia2 0.9 + 2 x 0.5)
TM2_HALF  = 1.0                             # half width of a TopMetal2 lane (TM2.a 2.0)
M2_PITCH  = 0.44                            # Metal2 group-track pitch (Mn.a + Mn.b + margin)
STUB_Y    = (0.30, 1.10, 1.90)              # Metal3 stub centre per active column, unit-local
COLUMNS   = 3                               # active columns
TV1_M5    = 0.62                            # Metal5 landing of a TopVia1 (0.42 + 2 x 0.10)
TRACKS    = 7                               # Metal2 group tracks under one active column
RING_TRACKS = (5, 5)                        # tracks under the left and right ring columns
CHANNEL_ROWS = 12                           # channel height in unit rows, for the switches
DROP_W    = 0.24                            # Metal4 width of the top-plate trunks
BUNDLE_X  = -1.55                           # first group track of the bundle in the channel
LEVEL_P   = 0.50                            # pitch of the bundle's jog levels
SHIELD_W  = 0.80                            # Metal3 shield strips at the channel's edges
SHIELD_GAP = 0.40
WINDOW_X  = 4.95                            # the channel is free on Metal2 and Metal3 right of this

# Metal4 trunk x of each top plate in the channel, right of the bundle; the small top
# plates sit beside the slice's VSS shields, the gate lines keep to the large ones
TRUNK_X   = {"TOP0": 11.10, "TOP1": 12.10, "TOP2": 12.60, "TOP3": 13.10, "TOP4": 13.60,
             "TOP5": 14.10, "TOP7": 15.10, "TOP6": 16.48}


# ---- Unit --------------------------------------------------------------------

def hand_unit_ff(w: float = UNIT_W, l: float = UNIT_L, area_ff=rules.CMIM_AREA_FF_UM2,
                 perimeter_ff=rules.CMIM_PERIM_FF_UM) -> float:
    """Hand value of a cap_cmim unit in fF, area and perimeter terms."""
    return area_ff * w * l + perimeter_ff * 2 * (w + l)


def _turned(rect: Rect) -> Rect:
    """rect turned by 180 degrees about the plate centre."""
    return Rect(PLATE - rect.x1, PLATE - rect.y1, PLATE - rect.x0, PLATE - rect.y0)


def mim_unit(name: str = "mim_unit", turned: bool = False) -> Cell:
    """The kit's cap_cmim with a bottom-plate tab, ports TOP (TopMetal1) and BOT (Metal4).

    The tab lies below the plate at its left edge, or, turned, above it at its right
    edge. The device is square and centred on the plate, so the turned unit is the
    unit turned by 180 degrees about its centre."""
    place = _turned if turned else (lambda rect: rect)
    cell = Cell(name)
    cell.device("sg13g2::cap_cmim", "c0", 0.0, 0.0, w=UNIT_W, l=UNIT_L)

    # The kit's Magic rule keeps Via4 0.81 um from a MIM bottom plate, so BOT comes out
    # on a tab beside the plate
    cell.paint("metal5", place(TAB))
    cell.paint("metal4", place(M4PAD))
    cell.paint("via4", place(VIA4))

    cell.label("TOP", "metal6", centred(PLATE / 2, PLATE / 2, 0.4, 0.4))
    cell.label("BOT", "metal4", place(Rect(0.20, -0.45, 0.40, -0.43)))
    return cell


def mim_unit_spice() -> dict:
    return {"name": "mim_unit", "w": UNIT_W, "l": UNIT_L}


# ---- Sections and groups -----------------------------------------------------
#
# Two unit capacitors C-1L and C-1R, then sections 1..n-1 of 2^i units, each on its own
# top plate TOPi (C-1L and C-1R share TOP0). Section 1 is one bottom-plate group of 2
# units and section i >= 2 has i groups of 2^(i-1), 2^(i-2), ..., 2 and 2 units
# ("Mismatch-tolerant Capacitor Array Structure for Junction-splitting SAR
# Analog-to-digital Conversion", section II.2, eq. 2, and section III.2, Fig. 7).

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
    """Bottom-plate groups of eq. (2) as (net, section, units), in port order."""
    out = [("BC1L", -1, 1), ("BC1R", -1, 1), ("B1", 1, 2)]
    for i in range(2, n):
        sizes = [2 ** (i - 1 - j) for j in range(i - 1)] + [2]
        for j, size in enumerate(sizes):
            out.append((f"B{i}_{j}", i, size))
    return out


def _spread(k: int) -> list[int]:
    """A bit-reversal order of range(k), k a power of two, so that each group spreads."""
    bits = max(1, (k - 1).bit_length())
    return sorted(range(k), key=lambda value: int(format(value, f"0{bits}b")[::-1], 2))


# ---- Array -------------------------------------------------------------------

@dataclass(frozen=True)
class Pin:
    """A unit of a flank or a spare position. Its bottom plate is on VSS."""

    col: int        # grid column
    row: int        # grid row
    net: str        # its top plate: TOPk where that top plate crosses the flank, else VSS


@dataclass
class CapdacArray:
    """The redundant JS array for n bits (4 <= n <= 8), with its floor plan."""

    n: int = 8
    channel_rows: int = CHANNEL_ROWS

    def __post_init__(self):
        if not 4 <= self.n <= 8:
            raise ValueError("capdac_array supports 4 to 8 bits (five TopMetal2 lanes)")
        if self.channel_rows < 1:
            raise ValueError("the channel needs at least one row")

    # ---- Floor plan ----------------------------------------------------------
    #
    # Five unit columns: three active columns between two ring columns. The top plates
    # meet in a channel across the middle, where the slice's series and VCM switches
    # join them. Each half counts its rows from the channel. A unit at active column c,
    # row r of the upper half pairs with column 2 - c, row r of the lower half, so every
    # group is point-symmetric about the array centre.
    #
    # Every top plate reaches the channel from both halves. Across the row beside the
    # channel five TopMetal2 lanes fit in 20 um, so three top plates cross that row on
    # TopMetal1. That row (the flank) holds units with their bottom plates on VSS, as
    # the ring's, and the top plate of each flank unit is the top plate that crosses it
    # on TopMetal1: upper flank TOP0, TOP1, TOP2; lower flank TOP2, TOP1 and VSS. A
    # flank unit is thus a load of one unit from that top plate to VSS, which scales
    # the top plate's voltage and changes no decision (the architecture, section 2).
    #
    # Upper half, row 0: C-1L, B1, B2_0; row 1: C-1R above C-1L, turned by 180 degrees
    # about their shared edge's midpoint, then B2_1 above B2_0. The two lower positions
    # that mirror C-1L and C-1R are VSS dummies. Sections 3 and up fill the rest in
    # bands of whole and part rows, the group units of a band spread by a bit-reversal
    # order. Positions left at the far end of each half are VSS dummies.

    @property
    def rows_half(self) -> int:
        return -(-(2 ** (self.n - 1) + 1) // COLUMNS)

    @cached_property
    def _layout(self) -> tuple[list[Unit], list[tuple[int, int]], dict[int, tuple[int, int]]]:
        """(active units, spare positions of the upper half, section -> band rows)."""
        groups = group_names(self.n)
        out = [Unit("upper", 0, 0, -1, "BC1L"), Unit("upper", 0, 1, -1, "BC1R")]
        fixed = {(1, 0): (1, "B1"), (2, 0): (2, "B2_0"), (2, 1): (2, "B2_1")}
        for (col, row), (section, net) in fixed.items():
            out.append(Unit("upper", col, row, section, net))
            out.append(Unit("lower", COLUMNS - 1 - col, row, section, net))

        free = [(1, 1)] + [(col, row) for row in range(2, self.rows_half)
                           for col in range(COLUMNS)]
        bands = {}
        k = 0
        for section in range(3, self.n):
            count = 2 ** (section - 1)
            positions = free[k:k + count]
            k += count
            bands[section] = (positions[0][1], positions[-1][1])
            order = [positions[j] for j in _spread(count)]
            j = 0
            for net, group_section, size in groups:
                if group_section != section:
                    continue
                for _ in range(size // 2):
                    col, row = order[j]
                    j += 1
                    out.append(Unit("upper", col, row, section, net))
                    out.append(Unit("lower", COLUMNS - 1 - col, row, section, net))
            assert j == count
        return out, free[k:], bands

    @property
    def units(self) -> list[Unit]:
        return self._layout[0]

    @property
    def bands(self) -> dict[int, tuple[int, int]]:
        return self._layout[2]

    # grid rows: ring, lower half, lower flank, channel, upper flank, upper half, ring
    @property
    def lower_flank(self) -> int:
        return self.rows_half + 1

    @property
    def upper_flank(self) -> int:
        return self.rows_half + 2 + self.channel_rows

    @property
    def grid_rows(self) -> int:
        return 2 * self.rows_half + 4 + self.channel_rows

    @property
    def grid_cols(self) -> int:
        return COLUMNS + 2

    def grid_row(self, half: str, row: int) -> int:
        if half == "lower":
            return self.rows_half - row
        return self.upper_flank + 1 + row

    def position(self, unit: Unit) -> tuple[int, int]:
        """Grid column and row of an active unit."""
        return unit.col + 1, self.grid_row(unit.half, unit.row)

    @cached_property
    def pins(self) -> list[Pin]:
        """Flank units and spare positions, with the net of their top plates."""
        out = [Pin(1, self.upper_flank, "TOP0"), Pin(2, self.upper_flank, "TOP1"),
               Pin(3, self.upper_flank, "TOP2"),
               Pin(1, self.lower_flank, "TOP2"), Pin(2, self.lower_flank, "TOP1"),
               Pin(3, self.lower_flank, "VSS"),
               Pin(3, self.grid_row("lower", 0), "VSS"), Pin(3, self.grid_row("lower", 1), "VSS")]
        for col, row in self._layout[1]:
            out.append(Pin(col + 1, self.grid_row("upper", row), "VSS"))
            out.append(Pin(COLUMNS - col, self.grid_row("lower", row), "VSS"))
        return out

    @property
    def ring(self) -> list[tuple[int, int]]:
        last_row, last_col = self.grid_rows - 1, self.grid_cols - 1
        return [(col, row) for row in range(self.grid_rows) for col in range(self.grid_cols)
                if (col in (0, last_col) and row not in self.channel)
                or row in (0, last_row)]

    @property
    def channel(self) -> range:
        """Grid rows of the channel, which hold no unit."""
        return range(self.lower_flank + 1, self.upper_flank)

    @property
    def dummies(self) -> list[tuple[int, int]]:
        """Every unit position that holds no active unit: ring, flanks and spares."""
        return self.ring + [(pin.col, pin.row) for pin in self.pins]

    def unit_origin(self, column: int, row: int) -> tuple[float, float]:
        return column * PITCH_X, row * PITCH_Y

    def col_x(self, column: int) -> float:
        """Centre x of grid column column."""
        return column * PITCH_X + PLATE / 2

    def row_y(self, row: int) -> float:
        """Centre y of grid row row."""
        return row * PITCH_Y + PLATE / 2

    @property
    def centre(self) -> tuple[float, float]:
        return self.col_x(2), (self.row_y(self.lower_flank) + self.row_y(self.upper_flank)) / 2

    @property
    def width(self) -> float:
        return (self.grid_cols - 1) * PITCH_X + PLATE

    # ---- Top plates ----------------------------------------------------------
    #
    # TopMetal2 lanes of sections 3 and up, 2 um wide on a 4 um pitch. Section 3's lane
    # runs on the middle column and lands on it. Each outer lane lands on the middle
    # column of its own band through a TopMetal2 jog; the lanes of the inner sections
    # have ended there, so the jog passes none.

    LANES = (8.48, 4.48, 12.48, 16.48, 0.48)

    def lane_x(self, section: int) -> float:
        return self.LANES[section - 3]

    def landing_row(self, section: int) -> int:
        """Row of a half, inside the band, whose three units all belong to the section."""
        first, last = self.bands[section]
        whole = [row for row in range(first, last + 1)
                 if sum(1 for unit in self.units if unit.half == "upper" and unit.row == row
                        and unit.section == section) == COLUMNS]
        return whole[len(whole) // 2]

    @cached_property
    def _track_slots(self) -> dict[str, float]:
        """Metal2 track x of each group. Seven tracks fit under a plate clear of the gaps
        between plates, where the top plates' TopMetal1 would see them. The inner groups,
        whose tracks end near the middle, take the ring columns, where a track couples
        to VSS; the rest take the active columns, where it couples to other bottom
        plates. Under the active columns the one slot left over parts the tracks of the
        two 2-unit groups of the outermost section, whose tracks run the whole height."""
        names = [group[0] for group in group_names(self.n)]
        small = [net for net, section, size in group_names(self.n)
                 if section == self.n - 1 and size == 2]
        inner = names[:RING_TRACKS[0] + RING_TRACKS[1]]
        small = [net for net in small if net not in inner]
        rest = [net for net in names[len(inner):] if net not in small]
        columns: dict[int, list] = {0: inner[:RING_TRACKS[0]],
                                    COLUMNS + 1: inner[RING_TRACKS[0]:]}
        order = rest + [net for pair in zip(small, [None] * len(small)) for net in pair][:-1]
        for k in range(COLUMNS):
            columns[k + 1] = order[k * TRACKS:(k + 1) * TRACKS]
        out = {}
        for column, nets in columns.items():
            for slot, net in enumerate(nets):
                if net is not None:
                    out[net] = column * PITCH_X + 0.30 + M2_PITCH * slot
        if sorted(out) != sorted(names):
            raise ValueError(f"{len(names)} group tracks do not fit the track slots")
        return out

    def track_x(self, net: str) -> float:
        return self._track_slots[net]

    def track_top(self, net: str) -> float:
        """Top of a group's track: just above the stub of its highest unit."""
        rows = [self.position(unit)[1] for unit in self.units if unit.group == net]
        return max(rows) * PITCH_Y + max(STUB_Y) + 0.5

    # ---- Layout --------------------------------------------------------------
    #
    # Each active unit's bottom plate runs from its Metal5 tab and Via4 along a Metal4
    # jog to a Metal3 stub, at a height set by its column, and through a Via2 onto the
    # Metal2 track of its group. The 30 Metal2 tracks run the full height and end below
    # the ring, where the group nets are labelled.

    def cell(self, name: str = "capdac_array", unit: Cell | None = None) -> Cell:
        unit = unit or mim_unit()
        turned = mim_unit("mim_unit_turned", turned=True)
        y_bottom = TAB_Y0 - 1.0                  # Metal2 tracks end below the ring
        cell = Cell(name)

        # dummy ring, flanks and spares
        for k, (column, row) in enumerate(self.dummies):
            x, y = self.unit_origin(column, row)
            cell.use(unit, f"xd{k}", x, y)

        # active units
        for k, active in enumerate(self.units):
            column, row = self.position(active)
            x, y = self.unit_origin(column, row)
            stub_y = y + STUB_Y[active.col]
            if active.group == "BC1R":
                cell.use(turned, f"xu{k}", x, y)
                pad_x = x + PLATE - 0.30
                jog = Rect(pad_x - 0.15, stub_y - 0.15, pad_x + 0.15, y + PLATE - TAB_Y0)
            else:
                cell.use(unit, f"xu{k}", x, y)
                pad_x = x + 0.30
                jog = Rect(pad_x - 0.15, y + TAB_Y0, pad_x + 0.15, stub_y + 0.15)

            # bottom plate: Metal4 jog, Via3, Metal3 stub, Via2 on the group's track
            cell.paint("metal4", jog)
            cell.paint("via3", centred(pad_x, stub_y, 0.2, 0.2))
            track_x = self.track_x(active.group)
            stub_x0, stub_x1 = min(pad_x - 0.15, track_x - 0.15), max(pad_x + 0.15, track_x + 0.15)
            if stub_x1 - stub_x0 < 0.75:         # M3.d: 0.144 um2 at 0.2 um width
                middle = (stub_x0 + stub_x1) / 2
                stub_x0, stub_x1 = middle - 0.375, middle + 0.375
            cell.paint("metal3", Rect(stub_x0, stub_y - 0.1, stub_x1, stub_y + 0.1))
            cell.paint("via2", centred(track_x, stub_y, 0.2, 0.2))
            cell.paint("metal2", centred(track_x, stub_y, 0.2, 0.3))

        # group tracks, bundled at the left across the channel
        for net, _, _ in group_names(self.n):
            self._track(cell, net, y_bottom)
            track_x = self.track_x(net)
            cell.label(net, "metal2",
                       Rect(track_x - 0.1, y_bottom, track_x + 0.1, y_bottom + 0.2))

        self._straps(cell)
        self._lanes(cell)
        self._flanks(cell)
        self._channel(cell)
        self._ring_ties(cell)
        return cell

    def _nets(self) -> dict[tuple[int, int], str]:
        """Grid position -> net of the unit's TopMetal1: top plate, or VSS."""
        out = {self.position(unit): unit.top for unit in self.units}
        out.update({(pin.col, pin.row): pin.net for pin in self.pins})
        return out

    def _straps(self, cell: Cell) -> None:
        """TopMetal1 between vertically neighbouring units of one net, and joins."""
        nets = self._nets()
        for (column, row), net in nets.items():
            x, y = self.col_x(column), self.row_y(row)
            if nets.get((column, row + 1)) == net:
                cell.paint("metal6", Rect(x - TM1_HALF, y, x + TM1_HALF, self.row_y(row + 1)))
            if nets.get((column + 1, row)) == net:
                cell.paint("metal6", Rect(x, y - TM1_HALF, self.col_x(column + 1), y + TM1_HALF))

        # one join a band and half, at its landing row
        for section in self.bands:
            for half in ("upper", "lower"):
                y = self.row_y(self.grid_row(half, self.landing_row(section)))
                cell.paint("metal6", Rect(self.col_x(1) - TM1_HALF, y - JOIN_HALF,
                                          self.col_x(COLUMNS) + TM1_HALF, y + JOIN_HALF))

        # spares at the far end: onto the ring beside them
        for pin in self.pins:
            if pin.net == "VSS" and pin.row in (1, self.grid_rows - 2):
                x = self.col_x(pin.col)
                ring_row = 0 if pin.row == 1 else self.grid_rows - 1
                cell.paint("metal6", Rect(x - TM1_HALF, min(self.row_y(pin.row), self.row_y(ring_row)),
                                          x + TM1_HALF, max(self.row_y(pin.row), self.row_y(ring_row))))
                self._bridge(cell, pin.col, min(pin.row, ring_row), vertical=True)

    def _bridge(self, cell: Cell, column: int, row: int, vertical: bool) -> None:
        """Metal5 between a unit plate and its upper (vertical) or right neighbour."""
        x, y = self.unit_origin(column, row)
        if vertical:
            cell.paint("metal5", Rect(x, y + PLATE, x + PLATE, y + PITCH_Y))
        else:
            cell.paint("metal5", Rect(x + PLATE, y, x + PITCH_X, y + PLATE))

    def _lanes(self, cell: Cell) -> None:
        x_mid = self.col_x(2)
        for section in self.bands:
            lane_x = self.lane_x(section)
            ys = []
            for half in ("upper", "lower"):
                y = self.row_y(self.grid_row(half, self.landing_row(section)))
                ys.append(y)
                cell.paint("via6", centred(x_mid, y, 1.9, 1.9))   # Magic's contact area
                cell.paint("metal7", Rect(min(x_mid, lane_x) - TM2_HALF, y - TM2_HALF,
                                          max(x_mid, lane_x) + TM2_HALF, y + TM2_HALF))
            cell.paint("metal7", Rect(lane_x - TM2_HALF, min(ys) - TM2_HALF,
                                      lane_x + TM2_HALF, max(ys) + TM2_HALF))
            cell.label(f"TOP{section}", "metal7", centred(lane_x, self.centre[1], 0.4, 0.4))

    def _flanks(self, cell: Cell) -> None:
        """Flank plates on VSS: Metal5 bridges along both flank rows to the ring, and
        the lower flank's VSS dummy and the two spares below it onto the ring."""
        for row in (self.lower_flank, self.upper_flank):
            for column in range(self.grid_cols - 1):
                self._bridge(cell, column, row, vertical=False)

        # their TopMetal1 joins the flank's by _straps
        column = 3
        rows = [self.grid_row("lower", 1), self.grid_row("lower", 0), self.lower_flank]
        y = self.row_y(self.lower_flank)
        cell.paint("metal6", Rect(self.col_x(column), y - TM1_HALF,
                                  self.col_x(COLUMNS + 1), y + TM1_HALF))
        for row in rows[:-1]:
            self._bridge(cell, column, row, vertical=True)
            self._bridge(cell, column, row, vertical=False)

    # ---- Channel -------------------------------------------------------------
    #
    # The group tracks cross the channel packed at its left, half of them on Metal2
    # and half on Metal3 above them, so the rest of the channel is free for the slice's
    # switches. Each track leaves its column at a level of its own: the Metal2 half
    # jogs on Metal1, the Metal3 half on Metal3, the leftmost track lowest, which keeps
    # every jog clear of the tracks already in the bundle.
    #
    # Every top plate comes down to a Metal4 trunk right of the bundle. TOP0 to TOP2
    # leave the flanks on TopMetal1 and drop at the channel's edges; TOP3 to TOP7 drop
    # from their TopMetal2 lanes in one row. Metal5 jogs at heights of their own carry
    # each drop to its trunk, and the halves of TOP1 and TOP2 join on their trunks.

    @property
    def channel_edges(self) -> tuple[float, float]:
        """Top of the lower flank plates and bottom of the upper flank plates."""
        return self.lower_flank * PITCH_Y + PLATE, self.upper_flank * PITCH_Y

    @cached_property
    def bundle(self) -> dict[str, tuple[float, str, int]]:
        """Group -> (x in the channel, Metal2 or Metal3, jog level)."""
        nets = sorted((group[0] for group in group_names(self.n)), key=self.track_x)
        return {net: (BUNDLE_X + 0.44 * (k // 2), "metal2" if k % 2 == 0 else "metal3", k // 2)
                for k, net in enumerate(nets)}

    @property
    def levels(self) -> int:
        return max(level for _, _, level in self.bundle.values()) + 1

    def level_y(self, level: int, upper: bool) -> float:
        """Height of a jog level. The levels keep out of the top plates' drops and Metal5
        jogs at the channel's edges, which would couple to the jogs of the tracks."""
        lower, top = self.channel_edges
        return top - 8.6 - LEVEL_P * level if upper else lower + 2.9 + LEVEL_P * level

    @property
    def switch_zone(self) -> tuple[float, float]:
        """Heights between which the slice's switches may lie."""
        return (self.level_y(self.levels - 1, False) + 0.6,
                self.level_y(self.levels - 1, True) - 0.6)

    @property
    def drop_y(self) -> float:
        """TopVia2 centre of the lane drops."""
        return self.channel_edges[1] - 4.40

    def _track(self, cell: Cell, net: str, y_bottom: float) -> None:
        """A group's Metal2 track, through the bundle in the channel."""
        x_old = self.track_x(net)
        x_new, layer, level = self.bundle[net]
        y_in, y_out = self.level_y(level, False), self.level_y(level, True)
        cell.paint("metal2", Rect(x_old - 0.1, y_bottom, x_old + 0.1, y_in + 0.15))
        cell.paint("metal2", Rect(x_old - 0.1, y_out - 0.15, x_old + 0.1, self.track_top(net)))
        for y in (y_in, y_out):
            if layer == "metal2":
                cell.paint("metal1", Rect(x_new - 0.17, y - 0.12, x_old + 0.17, y + 0.12))
                for x in (x_new, x_old):
                    cell.paint("via1", centred(x, y, 0.2, 0.2))
            else:
                cell.paint("metal3", Rect(x_new - 0.1, y - 0.1, x_old + 0.15, y + 0.1))
                cell.paint("via2", centred(x_old, y, 0.2, 0.2))
        cell.paint(layer, Rect(x_new - 0.1, y_in - 0.15, x_new + 0.1, y_out + 0.15))

    def channel_pads(self) -> dict[str, tuple[float, float]]:
        """Top plate -> centre of the top of its Metal4 trunk in the channel."""
        lower, upper = self.channel_edges
        pads = {"TOP0": upper - 2.9, "TOP1": upper - 2.3, "TOP2": upper - 1.6,
                "TOP5": self.drop_y - 1.6, "TOP6": self.drop_y - 1.6,
                "TOP3": self.drop_y - 2.3, "TOP4": self.drop_y - 2.9, "TOP7": self.drop_y - 3.5}
        return {net: (TRUNK_X[net], y) for net, y in pads.items()}

    def _stack(self, cell: Cell, x_via: float, y_via: float, x_pad: float, y_pad: float) -> None:
        """TopVia1 at (x_via, y_via), Metal5 down to y_pad and across to a Via4 at x_pad."""
        half = TV1_M5 / 2
        cell.paint("via5", centred(x_via, y_via, TV1_M5, TV1_M5))     # Magic's contact area
        cell.paint("metal5", Rect(x_via - half, min(y_via, y_pad) - 0.15,
                                  x_via + half, max(y_via, y_pad) + half))
        cell.paint("metal5", Rect(min(x_via, x_pad) - 0.15, y_pad - 0.15,
                                  max(x_via, x_pad) + 0.15, y_pad + 0.15))
        cell.paint("via4", centred(x_pad, y_pad, 0.2, 0.2))
        cell.paint("metal4", centred(x_pad, y_pad, DROP_W, 0.65))   # M4.d

    def _channel(self, cell: Cell) -> None:
        lower, upper = self.channel_edges
        x1, x2, x3 = self.col_x(1), self.col_x(2), self.col_x(3)
        via_upper, via_lower = upper - 1.0, lower + 0.6
        pads = self.channel_pads()

        # TOP0, TOP1, TOP2 down from the upper flank
        for net, x in (("TOP0", x1), ("TOP1", x2), ("TOP2", x3)):
            cell.paint("metal6", Rect(x - TM1_HALF, via_upper - 0.63, x + TM1_HALF,
                                      self.row_y(self.upper_flank)))
            self._stack(cell, x, via_upper, *pads[net])
            cell.label(net, "metal6", centred(x, via_upper + 0.6, 0.4, 0.4))

        # TOP2 and TOP1 up from the lower flank
        bottoms = {"TOP2": lower + 2.1, "TOP1": lower + 1.3}
        for net, x in (("TOP2", x1), ("TOP1", x2)):
            cell.paint("metal6", Rect(x - TM1_HALF, self.row_y(self.lower_flank),
                                      x + TM1_HALF, via_lower + 0.63))
            self._stack(cell, x, via_lower, TRUNK_X[net], bottoms[net])

        # lane drops: TopVia2 onto a TopMetal1 pad, TopVia1 below it
        for section in self.bands:
            net = f"TOP{section}"
            lane = self.lane_x(section)
            x_via = lane - 0.32 if lane == x2 else lane
            cell.paint("via6", centred(lane, self.drop_y, 1.9, 1.9))   # Magic's contact area
            cell.paint("metal6", Rect(lane - 0.95, self.drop_y - 1.55,
                                      lane + 0.95, self.drop_y + 0.95))
            self._stack(cell, x_via, self.drop_y - 0.92, *pads[net])

        # the halves of TOP1 and TOP2 join on their trunks
        half = DROP_W / 2
        for net in ("TOP1", "TOP2"):
            x = TRUNK_X[net]
            cell.paint("metal4", Rect(x - half, bottoms[net], x + half, pads[net][1]))

        # Metal3 shields on VSS between the drops and jogs above and the group tracks
        # below, each tied up to the Metal4 pad of the ring dummy at the flank's end
        x_tie = self.col_x(0) - PLATE / 2 + 0.30
        for y0, y1, y_pad in ((lower + 0.2, lower + 2.6, lower - PLATE + TAB_Y0 / 2),
                              (upper - 8.2, upper - 0.2, upper + TAB_Y0 / 2)):
            y = y0
            while y + SHIELD_W <= y1 + 1e-6:
                cell.paint("metal3", Rect(-1.5, y, 17.3, y + SHIELD_W))
                y += SHIELD_W + SHIELD_GAP
            cell.paint("metal3", Rect(16.7, y0, 17.3, y - SHIELD_GAP))
            cell.paint("metal3", Rect(-1.5, y0, -0.9, y - SHIELD_GAP))
            y_via = y0 + SHIELD_W / 2 if y_pad < y0 else y - SHIELD_GAP - SHIELD_W / 2
            cell.paint("metal4", Rect(x_tie - 0.15, min(y_pad, y_via) - 0.15,
                                      x_tie + 0.15, max(y_pad, y_via) + 0.15))
            cell.paint("via3", centred(x_tie, y_via, 0.2, 0.2))

    def _ring_ties(self, cell: Cell) -> None:
        """Dummy top plates tied by TopMetal1, bottom plates by Metal5, both to VSS.

        The ring stops at the channel, so each half has its own TopVia1 and VSS label;
        the cell above joins the halves."""
        last_row, last_col = self.grid_rows - 1, self.grid_cols - 1
        left_x, right_x = PLATE / 2, last_col * PITCH_X + PLATE / 2
        bottom_y, top_y = PLATE / 2, last_row * PITCH_Y + PLATE / 2
        lower_y, upper_y = self.row_y(self.lower_flank), self.row_y(self.upper_flank)

        # TopMetal1 ring over the dummy top-plate contacts
        for x in (left_x, right_x):
            for y0, y1 in ((bottom_y, lower_y), (upper_y, top_y)):
                cell.paint("metal6", Rect(x - TM1_HALF, y0 - TM1_HALF, x + TM1_HALF, y1 + TM1_HALF))
        for y in (bottom_y, top_y):
            cell.paint("metal6", Rect(left_x - TM1_HALF, y - TM1_HALF,
                                      right_x + TM1_HALF, y + TM1_HALF))

        # Metal5 bridges between neighbouring dummy plates
        for row in range(last_row):
            if row in self.channel or row + 1 in self.channel:
                continue
            for column in (0, last_col):
                self._bridge(cell, column, row, vertical=True)
        for column in range(last_col):
            for row in (0, last_row):
                self._bridge(cell, column, row, vertical=False)

        # TopVia1 from each TopMetal1 half to the Metal5 ring, left of the corner dummies
        for y in (bottom_y, top_y):
            cell.paint("metal5", Rect(-1.5, y - 0.6, 0.0, y + 0.6))
            cell.paint("metal6", Rect(-1.75, y - TM1_HALF, left_x, y + TM1_HALF))
            cell.paint("via5", centred(-0.95, y, 0.62, 0.62))
            cell.label("VSS", "metal6", centred(-1.2, y, 0.3, 0.3))

    # ---- Schematic -----------------------------------------------------------

    def spice_params(self) -> dict:
        ports = ([f"TOP{k}" for k in range(self.n)] + [group[0] for group in group_names(self.n)]
                 + ["VSS"])
        caps = [{"top": unit.top, "bot": unit.group} for unit in self.units]
        loads = [{"top": pin.net, "bot": "VSS"} for pin in self.pins if pin.net != "VSS"]
        return {"name": "capdac_array", "ports": ports, "caps": caps, "loads": loads,
                "w": UNIT_W, "l": UNIT_L}
