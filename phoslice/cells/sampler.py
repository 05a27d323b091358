# ==============================================================================
# sampler.py
# Bootstrapped NMOS sampling switch from COL to VIN
# ==============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass

from phoslice.layout import magic
from phoslice.layout.magic import Cell, Rect, centred
from phoslice.layout.row import MODELS, TRACK_W, VIA, Dev, Row, Track, Unit
from phoslice.primitives import guardring
from phoslice.primitives.mim_array import UNIT_L, UNIT_W

# ---- Frame -------------------------------------------------------------------
#
# The cell sits under the group drivers of the DAC. Their full-height Metal4 lines of
# VDD, VIN and VSS land on these lines at the cell's top edge.

FRAME   = {"VDD": (-1.75, -1.15), "VIN": (-0.60, -0.20), "VSS": (17.15, 17.75)}
X_RANGE = (-1.75, 17.75)

# ---- Spacing -----------------------------------------------------------------

BLOCK_GAP  = 2.50   # ring to ring between blocks (NBL.c 3.2 less the kit's 1.0 nBuLay inset)
WELL_GAP   = 0.60   # NWell to a ptap ring, between two blocks without nBuLay (NW.f 0.24)
MIM_GAP    = 1.00   # boost capacitor plate to the blocks above it, room for the COL jog
ISO_CLEAR  = 0.30   # device box to the isolated ptap ring, so the p-well stays one piece
ISO_NWELL  = 0.90   # isolated content to its ntap ring (nmosi.b 1.24 to nBuLay's edge)
IMPLANT    = 0.03   # pSD that Magic grows beyond a ptap ring's diffusion
COLUMN_P   = 0.80   # Metal4 column pitch, wide to keep coupling off G and TP
LINE_W     = 0.20   # COL line, between the VDD and VIN lines under the switch well
STACK_M5   = 1.20   # Metal5 pad of the TopMetal1 to Metal4 stack
STACK_VIA5 = 0.62   # Magic's TopVia1 with its enclosure, as in the capacitor array
BP_STRAP   = 0.40   # Metal5 strap from the boost capacitor's plate to the switch well

# ---- Boost capacitor ---------------------------------------------------------
#
# The units share one Metal5 bottom plate, so they sit at the MIM spacing (MIM.b 0.6)
# rather than at the pitch of separate plates. The kit's device draws a 3.2 um plate
# (MIM + 2 x 0.6); neighbouring plates overlap and merge.

PLATE       = 3.20
MIM_PITCH   = UNIT_W + 0.60         # MIM + MIM.b
MIM_EDGE    = 0.60                # plate edge to MIM
TM1_EDGE    = 0.78                # plate edge to the kit's TopMetal1 pad (1.64 square)
TM1_W       = 1.64                # TopMetal1 strap (TM1.a)

PORTS = ["COL", "VIN", "SAMPLE", "VDD", "VSS"]


# ---- Devices -----------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """One device of the cell, its fingers, terminals and the row that holds it."""

    name: str
    kind: str
    w: float
    l: float
    fingers: int
    d: str
    g: str
    s: str
    b: str
    row: str


def devices(switch_w: float = 1.0, switch_fingers: int = 4) -> list[Device]:
    return [
        # control buffer; ND lags NS so that BP is held at VSS while G moves
        Device("I1N",  "n", 0.5, 0.13, 1, "NS",  "SAMPLE", "VSS", "VSS", "logic"),
        Device("I2N",  "n", 0.5, 0.13, 1, "T",   "NS",     "VSS", "VSS", "logic"),
        Device("I3N",  "n", 0.5, 0.13, 1, "NSB", "NS",     "VSS", "VSS", "logic"),
        Device("I4N",  "n", 0.5, 0.13, 1, "ND",  "NSB",    "VSS", "VSS", "logic"),
        Device("MBPD", "n", 1.0, 0.13, 1, "BP",  "ND",     "VSS", "VSS", "logic"),
        Device("MD",   "n", 1.0, 0.13, 2, "X",   "NS",     "VSS", "VSS", "logic"),
        Device("I1P",  "p", 1.0, 0.13, 1, "NS",  "SAMPLE", "VDD", "VDD", "pvdd"),
        Device("I2P",  "p", 1.0, 0.13, 1, "T",   "NS",     "VDD", "VDD", "pvdd"),
        Device("I3P",  "p", 0.5, 0.13, 1, "NSB", "NS",     "VDD", "VDD", "pvdd"),
        Device("I4P",  "p", 1.0, 0.13, 1, "ND",  "NSB",    "VDD", "VDD", "pvdd"),

        # switch and its input-side device, in the isolated p-well on BP. BP follows VIN
        # while the switch tracks and goes to VSS after G has fallen, so the gate never
        # sees VIN plus a threshold to a bulk at VSS as the channel turns off.
        Device("MS",   "n", switch_w, 0.13, switch_fingers, "COL", "G", "VIN", "BP", "isobp"),
        Device("MIN",  "n", 0.5, 0.13, 1, "BP",  "G",      "VIN", "BP",  "isobp"),

        # boost: precharge, gate switch and its gate node Z, in the TP well
        Device("MTP",  "p", 0.6, 0.13, 1, "TP",  "G",      "VDD", "TP",  "ptp"),
        Device("MP",   "p", 1.0, 0.13, 1, "G",   "Z",      "TP",  "TP",  "ptp"),
        Device("MZH",  "p", 0.5, 0.13, 1, "Z",   "G",      "TP",  "TP",  "ptp"),

        # Z pull-down to BP, in an isolated p-well on BP, so that Z never sees more
        # than the boost voltage to its bulk
        Device("MZS",  "n", 1.0, 0.13, 1, "Z",   "T",      "BP",  "BP",  "isobp"),
        Device("MZT",  "n", 0.6, 0.13, 1, "Z",   "G",      "BP",  "BP",  "isobp"),

        # cascode of the gate pull-down, in an isolated p-well on its source X. Its drain
        # sits on G (up to VIN + VDD), which a junction to VSS could not stand.
        Device("MC",   "n", 1.0, 0.13, 1, "G",   "VDD",    "X",   "X",   "isox"),
    ]


# ---- Rows --------------------------------------------------------------------

class PlacedRow(Row):
    """A row that keeps its placed units, to draw a ring close around them."""

    def _place(self, cell, x0, y0):
        self.placed = super()._place(cell, x0, y0)
        return self.placed

    def device_box(self) -> Rect:
        boxes = [Rect(dx + geometry.bbox.x0, dy + geometry.bbox.y0,
                      dx + geometry.bbox.x1, dy + geometry.bbox.y1)
                 for _, geometry, dx, dy in self.placed]
        return Rect(min(box.x0 for box in boxes), min(box.y0 for box in boxes),
                    max(box.x1 for box in boxes), max(box.y1 for box in boxes))

    def gate_x(self, name: str) -> float:
        """x of the gate strip of a unit."""
        for unit, geometry, dx, _ in self.placed:
            if unit.name == name:
                return magic.snap(dx + geometry.pads["G"].cx)
        raise KeyError(name)

    def track(self, net: str) -> Track:
        """The bottom track of a net, else its gate track."""
        return self.tracks.get(("b", net)) or self.tracks[("t", net)]


def _ordered(nets) -> list[str]:
    out = []
    for net in nets:
        if net not in out:
            out.append(net)
    return out


def make_row(group: list[Device], supplies=(), first: str | None = None,
             bottom: list[str] | None = None) -> PlacedRow:
    units = [Unit(Dev(device.kind, device.w, device.l), f"x{device.name.lower()}{k}",
                  device.d, device.g, device.s)
             for device in group for k in range(device.fingers)]
    if bottom is None:
        bottom = _ordered(([first] if first else [])
                          + [net for device in group for net in (device.d, device.s)])
    top = _ordered(device.g for device in group)
    return PlacedRow(units, bottom=bottom, top=top, supplies=tuple(supplies))


# ---- Isolated ring -----------------------------------------------------------

def donut_ring(cell: Cell, inner: Rect, net: str) -> Rect:
    """An ntap ring whose NWell is a loop, not a filled box, with nBuLay under it all.

    The kit's ring fills its NWell; here the hole must stay p-well to isolate it.
    """
    outer = guardring.outer_box(inner)
    for side in guardring.SIDES:
        band = guardring.segment(outer, side)
        cell.paint("nwell", band.grown(guardring.NW_ENC))
        cell.paint("nsd", band)
        cell.paint("nsc", guardring.contact_strip(outer, side))
        cell.paint("metal1", guardring.metal_strip(outer, side))
    cell.paint("dnwell", outer.grown(guardring.NW_ENC))
    return outer


# ---- Wiring ------------------------------------------------------------------

def tap(cell: Cell, track: Track, x: float) -> float:
    """Run a Metal3 track out to x and drop a Via3 there; return the track's height."""
    cell.paint("metal3", Rect(min(track.x0, x - 0.15), track.y - TRACK_W / 2,
                              max(track.x1, x + 0.15), track.y + TRACK_W / 2))
    cell.paint("via3", centred(x, track.y, VIA, VIA))
    return track.y


def ring_tap(cell: Cell, outer: Rect, side: str, at: float,
             metal4: bool = True) -> tuple[float, float]:
    """Vias from the Metal1 of one side of a ring, at x (top, bottom) or y, up to Metal3
    or Metal4."""
    if side in ("left", "right"):
        x, y = guardring.centre_x(outer, side), at
        pad2 = (0.30, 0.50)
    else:
        x = at
        y = (outer.y0 + guardring.BAND / 2 if side == "bottom"
             else outer.y1 - guardring.BAND / 2)
        pad2 = (0.50, 0.30)
    cell.paint("metal2", centred(x, y, *pad2))
    cell.paint("metal3", centred(x, y, 0.40, 0.40))
    for via in ("via1", "via2", "via3") if metal4 else ("via1", "via2"):
        cell.paint(via, centred(x, y, VIA, VIA))
    return x, y


def column(cell: Cell, x: float, heights, width: float = 0.20) -> Rect:
    """A Metal4 column at x through the given heights."""
    rect = Rect(x - width / 2, min(heights) - 0.15, x + width / 2, max(heights) + 0.15)
    cell.paint("metal4", rect)
    return rect


# ---- Cell --------------------------------------------------------------------

@dataclass
class Block:
    """A drawn row with its rings; extent is the outermost edge, NWell included."""

    row: PlacedRow
    ring: Rect
    extent: Rect
    donut: Rect | None = None


@dataclass
class Sampler:
    """Bootstrapped NMOS from COL to VIN with its boost capacitor and control buffer."""

    name: str = "sampler"
    switch_w: float = 1.0
    switch_fingers: int = 4
    boost_units: int = 32
    boost_columns: int = 7

    @property
    def boost_rows(self) -> int:
        return math.ceil(self.boost_units / self.boost_columns)

    def devices(self) -> list[Device]:
        return devices(self.switch_w, self.switch_fingers)

    def group(self, row: str, order: list[str] | None = None) -> list[Device]:
        found = [device for device in self.devices() if device.row == row]
        if order:
            found.sort(key=lambda device: order.index(device.name))
        return found

    # ---- Blocks --------------------------------------------------------------

    def _substrate(self, cell: Cell, x0: float, y0: float) -> Block:
        # pull-downs first, under the switch well, and the inverters above the PMOS row
        group = self.group("logic", ["MD", "MBPD", "I1N", "I2N", "I3N", "I4N"])
        row = make_row(group, supplies=("VSS",))
        box = row.draw(cell, x0, y0)
        outer = guardring.ring(cell, box, "ptap", "VSS", label=False)
        guardring.tie_tracks(cell, row, outer, "VSS")
        return Block(row, outer, outer.grown(IMPLANT))

    def _isolated(self, cell: Cell, x0: float, y0: float, group: str, bulk: str,
                  bottom: list[str] | None = None) -> Block:
        # bulk track first, tied to the ptap ring that encloses the row and its tracks
        row = make_row(self.group(group), first=bulk, bottom=bottom)
        box = row.draw(cell, x0, y0)
        devices = row.device_box()
        inner = Rect(devices.x0, box.y0, devices.x1, devices.y1)
        ptap = guardring.ring(cell, inner, "ptap", bulk, clear=ISO_CLEAR, label=False)
        guardring.tie_tracks(cell, row, ptap, bulk)
        content = Rect(min(box.x0, ptap.x0), min(box.y0, ptap.y0),
                       max(box.x1, ptap.x1), max(box.y1, ptap.y1))
        outer = donut_ring(cell, content.grown(ISO_NWELL - guardring.CLEAR), "VDD")
        return Block(row, ptap, outer.grown(guardring.NW_ENC), outer)

    def _pmos(self, cell: Cell, x0: float, y0: float, group: str, well: str) -> Block:
        row = make_row(self.group(group), supplies=(well,))
        box = row.draw(cell, x0, y0)
        outer = guardring.ring(cell, box, "ntap", well, label=False)
        guardring.tie_tracks(cell, row, outer, well)
        return Block(row, outer, outer.grown(guardring.NW_ENC))

    def _block(self, draw, floor: float, *args, left: float | None = None,
               right: float | None = None) -> Block:
        """Draw a block with its lowest edge at floor and one side at left or right."""
        dry = draw(Cell("dry"), 0.0, 0.0, *args).extent
        x0 = left - dry.x0 if left is not None else right - dry.x1
        return draw(self._cell, magic.snap(x0), magic.snap(floor - dry.y0), *args)

    # ---- Boost capacitor -----------------------------------------------------

    def boost_unit(self) -> Cell:
        unit = Cell(f"{self.name}_mim")
        unit.device("sg13g2::cap_cmim", "c0", 0.0, 0.0, w=UNIT_W, l=UNIT_L)
        return unit

    def _boost(self, cell: Cell, x0: float, y0: float) -> Rect:
        """Units in rows from the bottom, the last row short; one TopMetal1 sheet on top."""
        unit = self.boost_unit()
        slots = [(row, column) for row in range(self.boost_rows)
                 for column in range(self.boost_columns)][:self.boost_units]
        for row, column in slots:
            cell.use(unit, f"xc{row}_{column}", x0 + column * MIM_PITCH, y0 + row * MIM_PITCH)

        # The kit's TopMetal1 pads are closer than TM1.b, so they are filled into one
        # sheet: the full rows, then the short row on top.
        full = self.boost_units // self.boost_columns
        last = self.boost_units - full * self.boost_columns
        edge, far = TM1_EDGE, PLATE - TM1_EDGE
        cell.paint("metal6", Rect(x0 + edge, y0 + edge,
                                  x0 + (self.boost_columns - 1) * MIM_PITCH + far,
                                  y0 + (full - 1) * MIM_PITCH + far))
        if last:
            cell.paint("metal6", Rect(x0 + edge, y0 + (full - 1) * MIM_PITCH + edge,
                                      x0 + (last - 1) * MIM_PITCH + far,
                                      y0 + full * MIM_PITCH + far))
        return Rect(x0, y0, x0 + (self.boost_columns - 1) * MIM_PITCH + PLATE,
                    y0 + (self.boost_rows - 1) * MIM_PITCH + PLATE)

    # ---- Whole cell ----------------------------------------------------------

    def cell(self) -> Cell:
        cell = Cell(self.name)
        self._cell = cell
        left, right = X_RANGE

        # boost capacitor at the bottom, beside the COL line
        width = (self.boost_columns - 1) * MIM_PITCH + PLATE
        cap = self._boost(cell, right - width, 0.0)

        # blocks in three tiers. The rows on G (MC, the TP well, the switch) stack on the
        # left so that one short column joins them; the logic stacks on the right.
        floor = cap.y1 + MIM_GAP
        isox = self._block(self._isolated, floor, "isox", "X", left=left)
        pvdd = self._block(self._pmos, floor, "pvdd", "VDD", right=right)
        ptp = self._block(self._pmos, isox.extent.y1 + BLOCK_GAP, "ptp", "TP", left=left)
        logic = self._block(self._substrate, pvdd.extent.y1 + WELL_GAP, right=right)
        isobp = self._block(self._isolated, max(ptp.extent.y1, logic.extent.y1) + BLOCK_GAP,
                            "isobp", "BP", ["BP", "Z", "VIN", "COL"], left=left)
        top = isobp.extent.y1

        self._frame(cell, top, isox, ptp, isobp, logic, pvdd, cap)
        self._boost_routes(cell, cap, ptp, isobp)
        self._analog_routes(cell, isox, ptp, isobp)
        self._logic_routes(cell, isox, pvdd, logic, isobp)

        return cell

    # ---- Frame lines and ports -----------------------------------------------

    def _frame(self, cell, top, isox, ptp, isobp, logic, pvdd, cap) -> None:
        # VDD: the isolated rings, MC's gate and the TP well's precharge source
        x0, x1 = FRAME["VDD"]
        x_line = (x0 + x1) / 2
        heights = [ring_tap(cell, block.donut, "left", block.donut.cy)[1]
                   for block in (isox, isobp)]
        heights += [tap(cell, ptp.row.track("VDD"), x_line),
                    tap(cell, isox.row.track("VDD"), x_line)]
        cell.paint("metal4", Rect(x0, min(heights) - 0.15, x1, top))

        # VDD of the PMOS row: MC's gate track runs on to its ring
        track = isox.row.track("VDD")
        _, y = ring_tap(cell, pvdd.ring, "left", track.y, metal4=False)
        cell.paint("metal3", Rect(track.x0, y - TRACK_W / 2, pvdd.ring.x0 + 0.35,
                                  y + TRACK_W / 2))

        # VIN: the switch's source track, straight up
        x0, x1 = FRAME["VIN"]
        y = tap(cell, isobp.row.track("VIN"), (x0 + x1) / 2)
        cell.paint("metal4", Rect(x0, y - 0.15, x1, top))

        # VSS: the logic ring's right side
        x0, x1 = FRAME["VSS"]
        _, y = ring_tap(cell, logic.ring, "right", logic.ring.cy)
        cell.paint("metal4", Rect(x0, y - 0.15, x1, top))

        # COL: down between the VDD and VIN lines to the gap over the capacitor, then
        # beside the capacitor to the bottom edge
        x_col = magic.snap(FRAME["VDD"][1] + 0.25 + LINE_W / 2)
        y = tap(cell, isobp.row.track("COL"), x_col)
        y_jog = cap.y1 + MIM_GAP / 3
        x_edge = X_RANGE[0] + LINE_W / 2
        cell.paint("metal4", Rect(x_col - LINE_W / 2, y_jog - LINE_W / 2,
                                  x_col + LINE_W / 2, y + 0.15))
        cell.paint("metal4", Rect(X_RANGE[0], y_jog - LINE_W / 2, x_col + LINE_W / 2,
                                  y_jog + LINE_W / 2))
        cell.paint("metal4", Rect(X_RANGE[0], 0.0, X_RANGE[0] + LINE_W, y_jog + LINE_W / 2))

        # ports, in the order of the schematic
        x_vin = (FRAME["VIN"][0] + FRAME["VIN"][1]) / 2
        cell.label("COL", "metal4", centred(x_edge, 0.10, 0.10, 0.10))
        cell.label("VIN", "metal4", centred(x_vin, top - 0.10, 0.10, 0.10))
        logic.row.label(cell, "SAMPLE")
        for net in ("VDD", "VSS"):
            x0, x1 = FRAME[net]
            cell.label(net, "metal4", centred((x0 + x1) / 2, top - 0.10, 0.10, 0.10))

    # ---- Boost capacitor to the TP well and the switch well ------------------

    def _boost_routes(self, cell, cap, ptp, isobp) -> None:
        # TP: TopMetal1 strap from the sheet up to a stack on the TP well's track
        track = ptp.row.track("TP")
        x_tp = magic.snap(track.x1 - 0.75)
        y_tp = tap(cell, track, x_tp)
        cell.paint("metal4", centred(x_tp, y_tp, 0.30, 0.50))
        cell.paint("via4", centred(x_tp, y_tp, VIA, VIA))
        cell.paint("metal5", centred(x_tp, y_tp, STACK_M5, STACK_M5))
        cell.paint("via5", centred(x_tp, y_tp, STACK_VIA5, STACK_VIA5))
        sheet_top = cap.y1 - TM1_EDGE
        cell.paint("metal6", Rect(x_tp - TM1_W / 2, sheet_top - 1.0, x_tp + TM1_W / 2,
                                  y_tp + TM1_W / 2))
        cell.label("TP", "metal4", centred(x_tp, y_tp, 0.10, 0.10), port=False)

        # BP: Metal5 strap from the plate's top edge, clear of the MIM, up to the
        # switch well's bulk track
        x_bp = magic.snap(x_tp + STACK_M5 / 2 + 0.40 + BP_STRAP / 2)
        y_bp = tap(cell, isobp.row.track("BP"), x_bp)
        cell.paint("metal4", centred(x_bp, y_bp, 0.30, 0.50))
        cell.paint("via4", centred(x_bp, y_bp, VIA, VIA))
        cell.paint("metal5", Rect(x_bp - BP_STRAP / 2, cap.y1 - MIM_EDGE / 2,
                                  x_bp + BP_STRAP / 2, y_bp + 0.25))

    # ---- G and Z -------------------------------------------------------------

    def _analog_routes(self, cell, isox, ptp, isobp) -> None:
        # G: one column at the switch's first gate, through MC's drain and the TP well
        x_g = isobp.row.gate_x("xms0")
        heights = [tap(cell, block.row.track("G"), x_g) for block in (isox, ptp)]
        heights.append(tap(cell, isobp.row.tracks[("t", "G")], x_g))
        column(cell, x_g, heights)
        cell.label("G", "metal4", centred(x_g, max(heights), 0.10, 0.10), port=False)

        # Z: from the TP well's Z track, in the gap beside the logic, up to the switch
        # well's. Kept short beside the VIN track, whose pedestal it would move.
        x_z = magic.snap(ptp.extent.x1 + 0.25)
        heights = [tap(cell, block.row.track("Z"), x_z) for block in (ptp, isobp)]
        column(cell, x_z, heights)
        cell.label("Z", "metal4", centred(x_z, max(heights), 0.10, 0.10), port=False)

    # ---- Control buffer ------------------------------------------------------

    def _logic_routes(self, cell, isox, pvdd, logic, isobp) -> None:
        # inverter nets between the NMOS and PMOS rows, one column each
        x = pvdd.ring.x0 + guardring.BAND + 0.60
        for net in ("SAMPLE", "NS", "T", "NSB", "ND"):
            x = magic.snap(x)
            heights = [tap(cell, block.row.track(net), x) for block in (pvdd, logic)]
            column(cell, x, heights)
            if net in ("NS", "T", "ND"):
                cell.label(net, "metal4", centred(x, min(heights), 0.10, 0.10), port=False)
            x += COLUMN_P

        # BP and T up to the switch well, apart so that T's edges stay off BP
        x = logic.ring.x0 + guardring.BAND + 0.40
        x_bp, x_x, x_t = (magic.snap(x + step) for step in (0.0, 1.0, 2.0))
        for net, x in (("BP", x_bp), ("T", x_t)):
            heights = [tap(cell, logic.row.track(net), x),
                       tap(cell, isobp.row.tracks[("t" if net == "T" else "b", net)], x)]
            column(cell, x, heights)
        cell.label("BP", "metal4", centred(x_bp, logic.row.track("BP").y, 0.10, 0.10),
                   port=False)

        # X: down from the pull-down's drain, then across to MC's well ring
        y_x = tap(cell, logic.row.track("X"), x_x)
        track = isox.row.track("X")
        _, y_ring = ring_tap(cell, isox.ring, "right", track.y, metal4=False)
        cell.paint("metal3", Rect(track.x0, y_ring - TRACK_W / 2, x_x + 0.15,
                                  y_ring + TRACK_W / 2))
        cell.paint("via3", centred(x_x, y_ring, VIA, VIA))
        column(cell, x_x, [y_x, y_ring])
        cell.label("X", "metal4", centred(x_x, y_x, 0.10, 0.10), port=False)

    # ---- Schematic -----------------------------------------------------------

    def spice_params(self) -> dict:
        rows = [{"name": device.name, "d": device.d, "g": device.g, "s": device.s,
                 "b": device.b, "model": MODELS[device.kind], "w": device.w, "l": device.l,
                 "n": device.fingers} for device in self.devices()]
        return {"name": self.name, "ports": PORTS, "devices": rows,
                "units": self.boost_units, "cap_w": UNIT_W, "cap_l": UNIT_L}


# guard rings of the cell: the VSS ring of the NMOS rows and the ptap of each isolated
# p-well; the VDD and TP wells and the loop of each isolated p-well
RINGS = {"sampler": {"ptap": 3, "ntap": 4}}


def cells() -> dict:
    """Name -> (layout factory, template, schematic parameters)."""
    sampler = Sampler()
    return {sampler.name: (sampler.cell, "sampler", sampler.spice_params())}
