# ==============================================================================
# comparator.py
# StrongARM comparator with PMOS input and offset trim
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass

from phoslice.cells.grpdrv import RING_SPACE, X_RANGE, content_x, ring_x
from phoslice.layout import magic, wires
from phoslice.layout.magic import Cell, Rect, centred
from phoslice.layout.row import TRACK_W, Dev, Unit, probe
from phoslice.layout.wires import HandRow, flipped, hline, stack, vline
from phoslice.primitives import guardring
from phoslice.primitives.diffpair import MirroredPair

L_MIN = 0.13

# ---- Sizes -------------------------------------------------------------------
#
# The pair runs near moderate inversion, so that the trim step, the latch's share of the
# offset and the noise all scale with a small I/gm. The trim is a bank of PMOS varactors
# on each integration node. A varactor's source and drain go to its trim bit on the DP
# side, and to VDD (half scale) or VSS on the DN side, so one code step moves one unit
# and both nodes carry the same 127 gates.
#
# The varactor is 0.26 um long. In the kit's post-layout model a 0.13 um PMOS switches
# 0.043 fF between depletion and inversion, against 0.24 fF at 0.26 um, and the
# extracted trim range at 0.13 um was a sixth of the schematic's.
#
# In reset and power-down the tail, the SR latch's low side, the VALID pull-up and the
# PD inverter's PMOS are off. At ff_hot an off PMOS leaks 4.3 nA/um at 0.13 um, 1.0 at
# 0.2 um and 0.33 at 0.5 um, so the logic PMOS that are off there are drawn at L_OFF.
# An off NMOS leaks less at 0.13 um (1.9 nA/um) than at 0.2 um (5.4), so NMOS stay short.

PAIR       = (1.00, 0.50, 4)     # W, L, fingers a side
TAIL       = (1.00, 0.26, 4)     # W, L, fingers
LATCH_P    = 0.50
LATCH_N    = 0.50
RESET_IN   = 0.30                # reset of DP and DN
RESET_OUT  = 0.30                # reset of QP and QN
CLOCK_N    = 1.00                # CKB nand
CLOCK_P    = 1.00
LOGIC_N    = 0.15
LOGIC_P    = 0.30
GATE_N     = 0.30                # SR latch and VALID
GATE_P     = 0.60
L_OFF      = 0.40                # PMOS that are off in reset and power-down
VARACTOR   = (0.15, 0.26)
TRIM_BITS  = 7


def comp_input() -> MirroredPair:
    """Input pair and tail of the comparator, a cell of its own for the noise testbench."""
    w, l, n = PAIR
    tail_w, tail_l, tail_n = TAIL
    return MirroredPair("comp_input", kind="p", w=w, l=l, units=n, tail_w=tail_w,
                    tail_l=tail_l, tail_units=tail_n, gate="TG")


@dataclass
class Comparator:
    name: str = "comparator"
    bits: int = TRIM_BITS

    @property
    def trim_ports(self) -> list[str]:
        return [f"TRIM{k}" for k in range(self.bits)]

    def ports(self) -> list[str]:
        return ["INP", "VCMP", "CLK", "PD", *self.trim_ports, "OUTP", "OUTN", "VALID",
                "VDD", "VSS"]

    # ---- Devices -------------------------------------------------------------

    def devices(self) -> dict[str, list[Unit]]:
        """Every device but comp_input, by group; QP rises when INP is above VCMP."""
        n, p = Dev("n", LOGIC_N, L_MIN), Dev("p", LOGIC_P, L_MIN)
        gate_n, gate_p = Dev("n", GATE_N, L_MIN), Dev("p", GATE_P, L_OFF)
        clock_n, clock_p = Dev("n", CLOCK_N, L_MIN), Dev("p", CLOCK_P, L_MIN)
        varactor = Dev("p", *VARACTOR)
        half = 2 ** (self.bits - 1)
        return {
            "latch_p": [Unit(Dev("p", LATCH_P, L_MIN), "xlpa", "QP", "QN", "DN"),
                        Unit(Dev("p", LATCH_P, L_MIN), "xlpb", "QN", "QP", "DP")],
            "latch_n": [Unit(Dev("n", LATCH_N, L_MIN), "xlna", "QP", "QN", "VSS"),
                        Unit(Dev("n", LATCH_N, L_MIN), "xlnb", "QN", "QP", "VSS")],
            "reset":   [Unit(Dev("n", RESET_IN, L_MIN), "xrdp", "DP", "CKB", "VSS"),
                        Unit(Dev("n", RESET_IN, L_MIN), "xrdn", "DN", "CKB", "VSS"),
                        Unit(Dev("n", RESET_OUT, L_MIN), "xrqp", "QP", "CKB", "VSS"),
                        Unit(Dev("n", RESET_OUT, L_MIN), "xrqn", "QN", "CKB", "VSS")],
            "clock_n": [Unit(n, "xenn", "ENB", "PD", "VSS"),
                        Unit(clock_n, "xckn1", "CKB", "CLK", "CK1"),
                        Unit(clock_n, "xckn2", "CK1", "ENB", "VSS")],
            "clock_p": [Unit(Dev("p", LOGIC_P, L_OFF), "xenp", "ENB", "PD", "VDD"),
                        Unit(clock_p, "xckp1", "CKB", "CLK", "VDD"),
                        Unit(clock_p, "xckp2", "CKB", "ENB", "VDD")],
            "invert":  [Unit(n, "xqpn", "QPB", "QP", "VSS"), Unit(p, "xqpp", "QPB", "QP", "VDD"),
                        Unit(n, "xqnn", "QNB", "QN", "VSS"), Unit(p, "xqnp", "QNB", "QN", "VDD")],
            "sr_n":    [Unit(gate_n, "xsrn1", "OUTP", "QPB", "SR1"),
                        Unit(gate_n, "xsrn2", "SR1", "OUTN", "VSS"),
                        Unit(gate_n, "xsrn3", "OUTN", "QNB", "SR2"),
                        Unit(gate_n, "xsrn4", "SR2", "OUTP", "VSS")],
            "sr_p":    [Unit(gate_p, "xsrp1", "OUTP", "QPB", "VDD"),
                        Unit(gate_p, "xsrp2", "OUTP", "OUTN", "VDD"),
                        Unit(gate_p, "xsrp3", "OUTN", "QNB", "VDD"),
                        Unit(gate_p, "xsrp4", "OUTN", "OUTP", "VDD")],
            "valid_n": [Unit(gate_n, "xvan1", "VALID", "QP", "VA1"),
                        Unit(gate_n, "xvan2", "VA1", "QN", "VSS"),
                        Unit(gate_n, "xvan3", "VALID", "QPB", "VA2"),
                        Unit(gate_n, "xvan4", "VA2", "QNB", "VSS")],
            "valid_p": [Unit(gate_p, "xvap1", "VALID", "QP", "VA3"),
                        Unit(gate_p, "xvap2", "VALID", "QN", "VA3"),
                        Unit(gate_p, "xvap3", "VA3", "QPB", "VDD"),
                        Unit(gate_p, "xvap4", "VA3", "QNB", "VDD")],
            "trim_p":  [Unit(varactor, f"xtp{k}_{j}", f"TRIM{k}", "DP", f"TRIM{k}")
                        for k in range(self.bits) for j in range(2 ** k)],
            "trim_n":  [Unit(varactor, f"xtn{j}", "VDD" if j < half else "VSS", "DN",
                             "VDD" if j < half else "VSS")
                        for j in range(2 * half - 1)],
        }

    def cell(self) -> Cell:
        return ComparatorLayout(self).cell()

    def spice_params(self) -> dict:
        devices = [{"name": unit.name.upper(), "d": unit.d, "g": unit.g, "s": unit.s,
                    "b": "VDD" if unit.dev.kind == "p" else "VSS",
                    "model": "sg13_lv_pmos" if unit.dev.kind == "p" else "sg13_lv_nmos",
                    "w": f"{unit.dev.w:g}", "l": f"{unit.dev.l:g}"}
                   for group in self.devices().values() for unit in group]
        return {"name": self.name, "ports": " ".join(self.ports()), "devices": devices}


# ---- Layout ------------------------------------------------------------------
#
# Bottom-up: comp_input turned over, so that its tail row and input tracks face the
# bottom edge and its drain tracks face the banks; the two trim banks side by side in
# one ntap ring, DN's left and DP's right, with the PMOS latch row above them; the NMOS
# latch and reset row and the NMOS logic row in a ptap ring; the PMOS logic row in its
# own ntap ring at the top. Every analog part is mirrored about AXIS, DN, QP and QPB on
# the left and DP, QN and QNB on the right. DP and DN run up on Metal4 lines beside AXIS
# with a VDD shield between them, QP and QN on lines further out.
#
# A bank holds 6 columns of varactors in 24 rows, as a seventh column of 0.26 um units
# would cross AXIS. Rows go in pairs, the upper row turned over, so that the two rows
# share one gate bridge and no bar runs beside a bridge. Each unit's drain and source are
# joined on Metal2 and reach a Metal3 line over its column. The lines of the upper 16
# rows rise to the Metal4 buses of bits 6 and 5 above the bank, and those of the lower 8
# rows fall to the buses of bits 4 to 0 below it. Each column line serves one bit in the
# lower rows, so 17 of their places stay empty. The bridges are tied to the DP or DN
# line. DN's bank is the mirror of DP's: the places of bit 6 go to VDD and the others to
# VSS, so both banks hold the same pattern at mid code.

AXIS        = 8.0
BANK_SPACE  = 0.30    # diffusion gap inside a bank (Act.b 0.21)
BAR_SPACE   = 0.25    # bars of one row pair to the next (Mn.b 0.21)
UPPER_BITS  = (6, 5, 6, 6, 5, 6)   # columns from the outer edge, upper rows
LOWER_BITS  = (4, 1, 3, 2, 0, 4)   # lower rows
UPPER_ROWS  = 16
LOWER_ROWS  = 8
BUS_P       = 0.50    # Metal4 bus pitch
BUS_GAP     = 0.35    # bank pads to the nearest bus
ROW_SPACE   = 0.40    # metal of one row to the next, or to a ring band
BAND_GAP    = 0.25    # row metal to the ring band
EDGE_PORT   = 0.20    # port label to the cell edge

# Metal4 lines of the core and lanes of the logic, x in um
LINES = {"DN": AXIS - 1.0, "DP": AXIS + 1.0, "QP": AXIS - 1.8, "QN": AXIS + 1.8,
         "QPB": AXIS - 2.8, "QNB": AXIS + 2.8, "OUTP": 4.5, "OUTN": 11.5, "VALID": AXIS,
         "PD": 12.5, "ENB": 13.0, "CLK": 15.0, "CKB": 16.0}
TOP_PORTS  = ("CLK", "PD", "OUTP", "OUTN", "VALID")
CKB_EDGE   = (-0.7, 16.7)    # CKB on Metal5 down both sides to the tail gates
VSS_LINE   = -1.52           # Metal4, ptap ring down to the DN bank's VSS buses
VDD_LINE   = 17.25           # Metal4, top ntap ring down to the bank's ring
DN_VDD_END = -0.85           # DN's VDD bus ends here, clear of the VSS line


def bank_slots(bits: int = TRIM_BITS) -> list[tuple[int, int, int]]:
    """(bit, column, row) of every DP unit; rows count from the bottom."""
    slots = []
    for column, bit in enumerate(UPPER_BITS):
        slots += [(bit, column, LOWER_ROWS + row) for row in range(UPPER_ROWS)]
    lower = {bit: [c for c, b in enumerate(LOWER_BITS) if b == bit] for bit in set(LOWER_BITS)}
    for bit, columns in lower.items():
        left = 2 ** bit - sum(1 for slot in slots if slot[0] == bit)
        for index, column in enumerate(columns):
            share = left // len(columns) + (1 if index < left % len(columns) else 0)
            slots += [(bit, column, LOWER_ROWS - 1 - row) for row in range(share)]
    counts = [sum(1 for slot in slots if slot[0] == bit) for bit in range(bits)]
    if counts != [2 ** bit for bit in range(bits)]:
        raise ValueError(f"bank slots hold {counts} units a bit")
    return slots


class ComparatorLayout:
    """Placement and wiring of the comparator in the slice's column."""

    def __init__(self, comparator: "Comparator"):
        self.comparator = comparator
        self.devices = {unit.name: unit for group in comparator.devices().values()
                        for unit in group}
        self.varactor = Dev("p", *VARACTOR)

    def unit(self, name: str, turn: bool = False) -> Unit:
        unit = self.devices[name]
        return flipped(unit) if turn else unit

    # ---- Rows ----------------------------------------------------------------

    def row(self, names: list, split: int, leave: set, sinks=(), levels=None) -> HandRow:
        """Units (name, turned) left to right, the gap before unit `split` on AXIS."""
        units = [self.unit(name, turn) for name, turn in names]
        widths = [probe(unit.dev).diff.w for unit in units]
        x = AXIS - wires.SPACE / 2 - sum(widths[:split]) - wires.SPACE * (split - 1)
        placed = []
        for unit, width in zip(units, widths):
            placed.append((unit, magic.snap(x + width / 2)))
            x += width + wires.SPACE
        return HandRow(placed, leave, sinks, levels, AXIS)

    def rows(self) -> dict:
        # The cross-coupled gates take the lower level in one latch row and the upper in
        # the other, so that QP and QN see the same two heights. In the NMOS row CKB runs
        # between them, beside both alike.
        core_p = self.row([("xqpp", False), ("xlpa", True), ("xlpb", False), ("xqnp", True)],
                          2, {"QP", "QN", "DP", "DN", "QPB", "QNB", "VDD"},
                          levels={("t", "QN"): 0, ("t", "QP"): 1})
        core_n = self.row([("xqpn", False), ("xrqp", True), ("xlna", False), ("xrdn", True),
                           ("xrdp", False), ("xlnb", True), ("xrqn", False), ("xqnn", True)],
                          4, {"QP", "QN", "DP", "DN", "QPB", "QNB", "CKB"},
                          sinks=("VSS",), levels={("t", "QP"): 0, ("t", "CKB"): 1,
                                                   ("t", "QN"): 2})
        logic_n = self.row([("xsrn2", True), ("xsrn1", True), ("xvan3", True), ("xvan1", False),
                            ("xvan2", False), ("xvan4", True), ("xsrn3", False),
                            ("xsrn4", False), ("xenn", True), ("xckn2", True), ("xckn1", True)],
                           4, set(LINES) | {"VSS"})
        logic_p = self.row([("xenp", False), ("xsrp2", True), ("xsrp1", False), ("xvap3", True),
                            ("xvap1", True), ("xvap2", False), ("xvap4", False), ("xsrp3", True),
                            ("xsrp4", False), ("xckp2", False), ("xckp1", True)],
                           5, set(LINES) | {"VDD", "VA3"})
        return {"core_p": core_p, "core_n": core_n, "logic_n": logic_n, "logic_p": logic_p}

    # ---- Cell ----------------------------------------------------------------

    def cell(self) -> Cell:
        cell = Cell(self.comparator.name)
        pair = comp_input()
        pair_cell = pair.cell()
        ring_n, ring_p = ring_x("ntap"), ring_x("ptap")
        band = guardring.BAND
        tie_x = {"ntap": (ring_n[0] + band / 2, ring_n[1] - band / 2),
                 "ptap": (ring_p[0] + band / 2, ring_p[1] - band / 2)}

        # comp_input, turned over, its NWell from the bottom edge
        shift_x = magic.snap(AXIS - (pair.ring.x0 + pair.ring.x1) / 2)
        top_y = magic.snap(pair.ring.y1 + guardring.NW_ENC)
        cell.use(pair_cell, "xinput", shift_x, top_y, turned=True)

        def turned(x: float, y: float) -> tuple[float, float]:
            return magic.snap(x + shift_x), magic.snap(top_y - y)

        pair_top = magic.snap(top_y - pair.ring.y0)           # outer edge of its ring
        exits = {net: turned(*pair.exits[net]) for net in ("INP", "INN")}
        for net, left in (("DP", False), ("DN", True)):
            exits[net] = (LINES[net], turned(0.0, pair.tracks[("b", 3, net, left)].cy)[1])

        # bank ring: bottom edge just over comp_input's ring, NWells overlapping
        bank_y0 = magic.snap(pair_top + 0.30)
        inner_y = bank_y0 + band
        x_out = content_x("ntap")[1]
        geometry = probe(self.varactor)
        unit_w = geometry.diff.w
        column_x = [magic.snap(x_out - unit_w / 2 - c * (unit_w + BANK_SPACE))
                    for c in range(len(UPPER_BITS))]
        bar_low = min(geometry.pads["D"].y0, geometry.pads["S"].y0) - geometry.diff.cy
        gate_mid = geometry.pads["G"].cy - geometry.diff.cy
        gate_half = geometry.pads["G"].h / 2

        # rows in pairs, the upper one turned over onto the shared gate bridge
        lower_bits = sorted(set(LOWER_BITS))
        upper_bits = sorted(set(UPPER_BITS))
        bottom_bus = {bit: magic.snap(inner_y + BUS_GAP + (len(lower_bits) - 1 - k) * BUS_P)
                      for k, bit in enumerate(lower_bits)}
        row_y0 = magic.snap(max(bottom_bus.values()) + BUS_GAP - bar_low)
        pair_pitch = magic.snap(2 * gate_mid - 2 * bar_low + BAR_SPACE)
        rows_total = LOWER_ROWS + UPPER_ROWS
        row_y = [magic.snap(row_y0 + (r // 2) * pair_pitch + (r % 2) * 2 * gate_mid)
                 for r in range(rows_total)]
        bridge_y = [magic.snap(y + gate_mid) for y in row_y[::2]]
        top_bus = {bit: magic.snap(row_y[-1] - bar_low + BUS_GAP + k * BUS_P)
                   for k, bit in enumerate(upper_bits)}

        # trim banks
        slots = bank_slots(self.comparator.bits)
        counters = {"DP": {}, "VDD": 0, "VSS": 2 ** (self.comparator.bits - 1)}
        segments = {}     # (side, column, upper) -> (net, [via y])
        for bit, column, row in sorted(slots, key=lambda slot: (slot[2], slot[1])):
            for side in ("DP", "DN"):
                if side == "DP":
                    count = counters["DP"].get(bit, 0)
                    counters["DP"][bit] = count + 1
                    net = f"TRIM{bit}"
                    name = f"xtp{bit}_{count}"
                    x = column_x[column]
                else:
                    net = "VDD" if bit == self.comparator.bits - 1 else "VSS"
                    name = f"xtn{counters[net]}"
                    counters[net] += 1
                    x = wires.mirror_x(column_x[column], AXIS)
                unit = Unit(self.varactor, name, net, side, net)
                placed = wires.place(cell, unit, x - unit_w / 2, row_y[row], turned=row % 2 == 1)
                d, s = placed.pad("D"), placed.pad("S")
                bar = Rect(min(d.x0, s.x0), min(d.y0, s.y0), max(d.x1, s.x1), max(d.y1, s.y1))
                cell.paint("metal2", bar)
                wires.via(cell, "metal2", x, bar.cy)
                key = (side, column, row >= LOWER_ROWS)
                segments.setdefault(key, (net, bit, []))[2].append(bar.cy)

        # column lines and buses; DN's VDD bus ties to the ring's left side, past the VSS line
        vdd_ties = []
        for (side, column, upper), (net, bit, heights) in segments.items():
            x = column_x[column] if side == "DP" else wires.mirror_x(column_x[column], AXIS)
            bus_y = top_bus[bit] if upper else bottom_bus[bit]
            low, high = (min(heights), bus_y) if upper else (bus_y, max(heights))
            vline(cell, "metal3", x, low - wires.VIA_END, high + wires.VIA_END)
            wires.via(cell, "metal3", x, bus_y)
        for side in ("DP", "DN"):
            for bit in list(top_bus) + list(bottom_bus):
                bus_y = top_bus.get(bit) if bit in top_bus else bottom_bus[bit]
                columns = [c for (s, c, upper), (_, b, _) in segments.items()
                           if s == side and b == bit]
                inner = min(column_x[c] for c in columns)
                if side == "DP":
                    hline(cell, "metal4", bus_y, inner - wires.VIA_END, X_RANGE[1])
                    continue
                inner = wires.mirror_x(inner, AXIS)
                if bit == self.comparator.bits - 1:
                    end = DN_VDD_END
                    hline(cell, "metal4", bus_y, end, inner + wires.VIA_END)
                    wires.via(cell, "metal3", end + wires.VIA_END, bus_y)
                    hline(cell, "metal3", bus_y, tie_x["ntap"][0] - 0.15, end + 2 * wires.VIA_END)
                    vdd_ties.append(bus_y)
                else:
                    hline(cell, "metal4", bus_y, VSS_LINE - TRACK_W / 2, inner + wires.VIA_END)

        # gate bridges onto the DP and DN lines
        for y in bridge_y:
            for side in ("DP", "DN"):
                line = LINES[side]
                outer = column_x[0] + geometry.pads["G"].x1
                if side == "DN":
                    outer = wires.mirror_x(column_x[0], AXIS) + geometry.pads["G"].x0
                cell.paint("metal2", Rect(min(line - 0.15, outer), y - gate_half,
                                          max(line + 0.15, outer), y + gate_half))
                stack(cell, "metal2", "metal4", line, y)

        # rows above the banks
        rows = self.rows()
        reach = self.reach(tie_x)
        for row in rows.values():
            row.plan({key: points for key, points in reach.items()})
        core_p, core_n, logic_n, logic_p = (rows[k] for k in ("core_p", "core_n", "logic_n",
                                                                "logic_p"))
        low, high = core_p.extent()
        core_p_dy = magic.snap(max(top_bus.values()) + wires.VIA_END + ROW_SPACE - low)
        core_p.draw(cell, core_p_dy)
        bank_top = magic.snap(core_p_dy + high + BAND_GAP + band)
        bank_ring = Rect(ring_n[0], bank_y0, ring_n[1], bank_top)

        # ptap ring with the core and logic NMOS rows
        ptap_y0 = magic.snap(bank_top + guardring.NW_ENC + RING_SPACE)
        sink_y = ptap_y0 + band / 2
        low, high = core_n.extent()
        core_n_dy = magic.snap(ptap_y0 + band + BAND_GAP - low)
        core_n.draw(cell, core_n_dy, sink_y)
        low_l, high_l = logic_n.extent()
        logic_n_dy = magic.snap(core_n_dy + high + ROW_SPACE - low_l)
        logic_n.draw(cell, logic_n_dy)
        ptap_top = magic.snap(logic_n_dy + high_l + BAND_GAP + band)
        ptap_ring = Rect(ring_p[0], ptap_y0, ring_p[1], ptap_top)

        # top ntap ring with the logic PMOS row
        top_y0 = magic.snap(ptap_top + RING_SPACE + guardring.NW_ENC)
        low, high = logic_p.extent()
        logic_p_dy = magic.snap(top_y0 + band + BAND_GAP - low)
        logic_p.draw(cell, logic_p_dy)
        top_ring = Rect(ring_n[0], top_y0, ring_n[1], magic.snap(logic_p_dy + high + BAND_GAP
                                                                   + band))
        height = magic.snap(top_ring.y1 + guardring.NW_ENC)
        self.size = (X_RANGE[1] - X_RANGE[0], height)

        for y in vdd_ties:
            guardring.via_to_ring(cell, bank_ring, "left", y)
        for outer, kind, net in ((bank_ring, "ntap", "VDD"), (ptap_ring, "ptap", "VSS"),
                                 (top_ring, "ntap", "VDD")):
            guardring.ring(cell, Rect(outer.x0 + band, outer.y0 + band, outer.x1 - band,
                                      outer.y1 - band), kind, net, clear=0.0, label=False)
        rings = {"core_p": bank_ring, "core_n": ptap_ring, "logic_n": ptap_ring,
                 "logic_p": top_ring}

        # supply tracks onto their rings
        for name, row in rows.items():
            for key in row.tracks:
                if key[1] in ("VDD", "VSS"):
                    for side_name in ("left", "right"):
                        guardring.via_to_ring(cell, rings[name], side_name, row.track_y(key))

        # Metal4 lines and lanes
        heights = {}
        for row in rows.values():
            for key in row.tracks:
                if key[1] in LINES:
                    heights.setdefault(key[1], []).append(row.track_y(key))
        heights["DP"].append(exits["DP"][1])
        heights["DN"].append(exits["DN"][1])
        for net, x in LINES.items():
            found = heights[net]
            y0, y1 = min(found) - wires.VIA_END, max(found) + wires.VIA_END
            if net in TOP_PORTS:
                y1 = height
            vline(cell, "metal4", x, y0, y1)
            for y in found:
                wires.via(cell, "metal3", x, y)

        # shield between DP and DN through the bank ring
        y_low, y_high = bank_y0 + band / 2, bank_top - band / 2
        vline(cell, "metal4", AXIS, y_low - wires.VIA_END, y_high + wires.VIA_END)
        for y in (y_low, y_high):
            stack(cell, "metal1", "metal4", AXIS, y, upright=False)

        # CKB down both sides to the tail gates, on Metal5
        ckb_y = core_n.track_y(("t", "CKB"))
        for left, x in zip((True, False), CKB_EDGE):
            tail_x, tail_y = turned(*pair.exits[("TG", left)])
            hline(cell, "metal3", tail_y, tail_x, x + (wires.VIA_END if x > tail_x
                                                      else -wires.VIA_END))
            for y in (tail_y, ckb_y):
                stack(cell, "metal3", "metal5", x, y)
            vline(cell, "metal5", x, tail_y - wires.VIA_END, ckb_y + wires.VIA_END)

        # supplies: rings strapped to comp_input's, the VSS line, the VDD line
        pair_band = magic.snap(pair_top - band / 2)
        for side_name in ("left", "right"):
            x = magic.snap(guardring.centre_x(pair.ring, side_name) + shift_x)
            cell.paint("metal1", Rect(x - 0.15, pair_band, x + 0.15, bank_y0 + band / 2))
        vss_low = min(bottom_bus.values()) - wires.VIA_END
        vline(cell, "metal4", VSS_LINE, vss_low, sink_y + wires.VIA_END)
        stack(cell, "metal1", "metal4", VSS_LINE, sink_y)
        for y in (bank_top - band / 2, top_y0 + band / 2):
            stack(cell, "metal1", "metal4", VDD_LINE, y, upright=False)
        vline(cell, "metal4", VDD_LINE, bank_top - band / 2 - wires.VIA_END,
              top_y0 + band / 2 + wires.VIA_END)

        # input ports at the bottom edge, each between two VDD shields
        shield_y = turned(0.0, pair.shield_y)[1]
        for net, port in (("INP", "INP"), ("INN", "VCMP")):
            x, y = exits[net]
            wires.via(cell, "metal3", x, y)
            vline(cell, "metal4", x, 0.0, y + wires.VIA_END)
            for side in (-1, 1):
                vline(cell, "metal4", x + side * 0.5, 0.0, shield_y + wires.VIA_END)
                wires.via(cell, "metal3", x + side * 0.5, shield_y)
        self.label_ports(cell, exits, top_bus, bottom_bus, height, ptap_ring, bank_ring)
        return cell

    def reach(self, tie_x: dict) -> dict:
        """x values that each side's track of a net must reach: its line or lane, the ring
        sides for the supplies, both cell sides for CKB's tail feeds."""
        reach = {}
        for net, x in LINES.items():
            for side in ("b", "t"):
                reach[(side, net)] = [x]
        reach[("t", "CKB")] = [LINES["CKB"], *CKB_EDGE]
        for side in ("b", "t"):
            reach[(side, "VDD")] = list(tie_x["ntap"])
            reach[(side, "VSS")] = list(tie_x["ptap"])
        return reach

    def label_ports(self, cell: Cell, exits: dict, top_bus: dict, bottom_bus: dict,
                    height: float, ptap_ring: Rect, bank_ring: Rect) -> None:
        for port in self.comparator.ports():
            if port in ("INP", "VCMP"):
                x = exits["INP" if port == "INP" else "INN"][0]
                cell.label(port, "metal4", centred(x, EDGE_PORT, 0.1, 0.1))
            elif port.startswith("TRIM"):
                bit = int(port[4:])
                y = top_bus.get(bit, bottom_bus.get(bit))
                cell.label(port, "metal4", centred(X_RANGE[1] - EDGE_PORT, y, 0.1, 0.1))
            elif port in TOP_PORTS:
                cell.label(port, "metal4", centred(LINES[port], height - EDGE_PORT, 0.1, 0.1))
            elif port == "VDD":
                metal = guardring.metal_strip(bank_ring, "bottom")
                cell.label(port, "metal1", centred(AXIS + 3.0, metal.cy, 0.2, 0.2))
            elif port == "VSS":
                cell.label(port, "metal4", centred(VSS_LINE, ptap_ring.y0 - 1.0, 0.1, 0.1))


RINGS = {"comp_input": {"ntap": 1}, "comparator": {"ntap": 3, "ptap": 1}}


def cells() -> dict:
    """Name -> (layout factory, template, schematic parameters)."""
    pair = comp_input()
    comparator = Comparator()
    return {pair.name: (pair.cell, "comp_input", pair.spice_params()),
            comparator.name: (comparator.cell, "comparator", comparator.spice_params())}
