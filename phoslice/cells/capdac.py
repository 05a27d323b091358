# ==============================================================================
# capdac.py
# Redundant DAC laid out whole at the slice's width
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property

from phoslice.cells import ctlbuf, grpdrv, sampler as sampler_cell, vcmsw
from phoslice.layout import magic
from phoslice.layout.magic import Cell, Rect, centred
from phoslice.layout.row import Dev, Row, Unit
from phoslice.primitives import guardring, mim_array

X_RANGE   = (-1.75, 17.75)      # every part of the cell, um
SUPPLY_W  = 0.60                # full-height VDD and VSS lines on Metal4
LINE_W    = 0.20                # gate and VCM lines on Metal4
TRUNK_W   = mim_array.DROP_W    # top-plate trunks on Metal4
STRIP_P   = 0.50                # Metal3 jog pitch in the routing strips
STACK_GAP = 1.20                # cell to cell in the driver stack, with the strip between
BUFFER_GAP = 0.40               # control buffer to control buffer
PAD_HALF  = 0.13                # half width of the Metal4 and Metal5 pads of a track drop
ROW_GAP   = 0.80                # switch row to switch row, with the ring's VSS tie between

VDD_X = (-1.75, -1.15)
VSS_X = (17.15, 17.75)


# ---- Top-plate switches ------------------------------------------------------
#
# VCM switch k ties TOPk to VCM, series switch k joins TOPk-1 and TOPk. The sizes of the
# VCM switches are those of the vcmsw cells. At R7 the charge of section 7 reaches TOP0
# through every series switch, so the ladder is sized as a whole for the join's 15 ns at
# ss_cold: with Sp1 to Sp3 at 0.15 um TOP0 took 22.2 ns on the schematic.

SERIES = {
    #  k: (W um, fingers)
    1: (0.30, 1),
    2: (0.50, 1),
    3: (1.00, 1),
    4: (1.00, 1),
    5: (1.00, 2),
    6: (1.00, 3),
    7: (1.00, 3),
}

# gate and VCM lines from the control buffers above the array, Metal4 x (um), clear of
# the array's Metal4 in the upper half and of the trunks in the channel
LINES = {"SPG1": 5.15, "SPG2": 5.70, "SPG3": 7.80, "SPG4": 8.30, "SPG5": 8.80,
         "SPG6": 9.30, "SPG7": 9.80, "VCMG": 15.60, "VCM": 14.60}

# VSS shields on Metal4 either side of TOP0's trunk, from its pad down to the switches
SHIELDS = (10.60, 11.60)


def _vcm_units(k: int) -> list[Unit]:
    w, fingers, _ = vcmsw.SIZES[k]
    return [Unit(Dev("n", w, 0.13), f"xv{k}{chr(97 + j)}", f"TOP{k}", "VCMG", "VCM")
            for j in range(fingers)]


def _series_units(k: int) -> list[Unit]:
    w, fingers = SERIES[k]
    return [Unit(Dev("n", w, 0.13), f"xs{k}{chr(97 + j)}", f"TOP{k - 1}", f"SPG{k}", f"TOP{k}")
            for j in range(fingers)]


def switch_rows() -> list[list[Unit]]:
    """TOP0 to TOP3 in the upper row, TOP3 to TOP6 in the middle, TOP5 to TOP7 below."""
    upper = _vcm_units(0)
    for k in (1, 2, 3):
        upper += _series_units(k) + _vcm_units(k)
    middle = _vcm_units(4) + _series_units(4) + _vcm_units(5) + _series_units(5) + _vcm_units(6)
    lower = _series_units(6) + _vcm_units(7) + _series_units(7)
    return [upper, middle, lower]


def _row(units: list[Unit]) -> Row:
    bottom, top = [], []
    for unit in units:
        for net in (unit.d, unit.s):
            if net not in bottom:
                bottom.append(net)
        if unit.g not in top:
            top.append(unit.g)
    return Row(units, bottom=bottom, top=top, supplies=())


@dataclass
class SwitchBlock:
    """The 15 top-plate switches in three rows inside one ptap ring."""

    rows: list[Row] = field(default_factory=list)
    outer: Rect | None = None

    def draw(self, cell: Cell, x0: float, y_top: float) -> Rect:
        """Draw with the ring's outer top edge at y_top and its inner left at x0."""
        clear = guardring.CLEAR + guardring.BAND
        y = y_top - clear
        boxes = []
        for units in switch_rows():
            dry = _row(units).draw(Cell("dry"))
            row = _row(units)
            box = row.draw(cell, x0 - dry.x0, y - dry.y1)
            boxes.append(box)
            self.rows.append(row)
            y = box.y0 - ROW_GAP
        inner = Rect(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                     max(b.x1 for b in boxes), max(b.y1 for b in boxes))
        self.outer = guardring.ring(cell, inner, "ptap", "VSS", label=False)
        return self.outer

    def tracks(self, net: str) -> list:
        return [track for row in self.rows for (side, name), track in row.tracks.items()
                if name == net]


# ---- Cell --------------------------------------------------------------------

@dataclass
class Capdac:
    """Array, switches, control buffers, group drivers and sampler in one column."""

    name: str = "capdac"

    @cached_property
    def array(self) -> mim_array.CapdacArray:
        return mim_array.CapdacArray(n=8)

    def groups(self) -> list[tuple[str, int, int]]:
        return mim_array.group_names(self.array.n)

    def buffers(self) -> list[tuple[str, str, int]]:
        """(control port, buffered line, strength) of each control buffer."""
        out = [(f"SP{k}", f"SPG{k}", 1) for k in range(1, 7)]
        return out + [("SP7", "SPG7", 4), ("VCMSW", "VCMG", 4)]

    def ports(self) -> list[str]:
        controls = [port for port, _, _ in self.buffers()]
        groups = [f"{kind}_{net}" for net, _, _ in self.groups() for kind in ("SEL", "D")]
        return (["COL", "VIN", "SAMPLE"] + controls + groups
                + [f"TOP{k}" for k in range(self.array.n)] + ["VCM", "VREF", "VDD", "VSS"])

    # ---- Layout --------------------------------------------------------------

    def cell(self) -> Cell:
        cell = Cell(self.name)
        array = self.array
        array_cell = array.cell()
        cell.use(array_cell, "xarray", 0.0, 0.0)

        block = SwitchBlock()
        zone_low, zone_high = array.switch_zone
        block.draw(cell, mim_array.WINDOW_X + 0.45, zone_high)
        if block.outer.y0 < zone_low:
            raise ValueError(f"switch block reaches {block.outer.y0:.2f}, below the zone "
                             f"at {zone_low:.2f}")
        self._channel_wiring(cell, block)

        y_array_top = array.grid_rows * mim_array.PITCH_Y
        y_lines_top = self._buffers(cell, y_array_top)
        self._lines(cell, block, y_array_top)

        y_bottom = self._stack(cell)
        for x0, x1 in (VDD_X, VSS_X):
            cell.paint("metal4", Rect(x0, y_bottom, x1, y_lines_top))
        cell.label("VDD", "metal4", centred(sum(VDD_X) / 2, y_bottom + 1.0, 0.3, 0.3))
        cell.label("VSS", "metal4", centred(sum(VSS_X) / 2, y_bottom + 1.0, 0.3, 0.3))
        self._array_ties(cell)
        return cell

    # ---- Channel -------------------------------------------------------------

    def _channel_wiring(self, cell: Cell, block: SwitchBlock) -> None:
        """Top-plate trunks from the array's pads onto the switch tracks, and the
        block's ring onto VSS."""
        pads = self.array.channel_pads()
        half = TRUNK_W / 2
        for net, (x, y_pad) in pads.items():
            ys = [track.y for track in block.tracks(net)]
            low = min(ys) - 0.15
            cell.paint("metal4", Rect(x - half, low, x + half, y_pad))
            cell.label(net, "metal4", centred(x, y_pad - 0.2, 0.1, 0.1))
            for track in block.tracks(net):
                self._land(cell, track, x)

        # VSS shields beside TOP0's trunk, tied to the ring's top side
        y_top = pads["TOP0"][1] + 0.3
        y_ring = block.outer.y1 - guardring.BAND / 2
        for x in SHIELDS:
            cell.paint("metal4", Rect(x - LINE_W / 2, y_ring - 0.15, x + LINE_W / 2, y_top))
            cell.paint("via1", centred(x, y_ring, 0.2, 0.2))
            cell.paint("metal2", centred(x, y_ring, 0.4, 0.4))
            cell.paint("via2", centred(x, y_ring, 0.2, 0.2))
            cell.paint("metal3", centred(x, y_ring, 0.4, 0.4))
            cell.paint("via3", centred(x, y_ring, 0.2, 0.2))

        # VSS: Metal3 from the ring's right side to the full-height line, between the rows
        y = (block.rows[0].box.y0 + block.rows[1].box.y1) / 2
        guardring.via_to_ring(cell, block.outer, "right", y)
        cell.paint("metal3", Rect(guardring.centre_x(block.outer, "right"), y - 0.1,
                                  VSS_X[1] - 0.1, y + 0.1))
        cell.paint("via3", centred(sum(VSS_X) / 2, y, 0.2, 0.2))

    @staticmethod
    def _land(cell: Cell, track, x: float) -> None:
        """Stretch a Metal3 track to x and put a Via3 there."""
        if x < track.x0 + 0.15 or x > track.x1 - 0.15:
            cell.paint("metal3", Rect(min(track.x0, x - 0.15), track.y - 0.1,
                                      max(track.x1, x + 0.15), track.y + 0.1))
        cell.paint("via3", centred(x, track.y, 0.2, 0.2))

    def _lines(self, cell: Cell, block: SwitchBlock, y_array_top: float) -> None:
        """Gate and VCM lines from above the array down to their switch tracks."""
        half = LINE_W / 2
        for net, x in LINES.items():
            ys = [track.y for track in block.tracks(net)]
            top = y_array_top + 0.3 + STRIP_P * self._strip_index(net) + 0.15
            cell.paint("metal4", Rect(x - half, min(ys) - 0.15, x + half, top))
            if net == "VCM":
                cell.label("VCM", "metal4", centred(x, top - 0.2, 0.1, 0.1))
            for track in block.tracks(net):
                self._land(cell, track, x)

    def _strip_index(self, line: str) -> int:
        """Level of a line's jog in the strip above the array; VCM comes in on top."""
        order = [port for pair in self.PAIRS for port in pair]
        for port, name, _ in self.buffers():
            if name == line:
                return order.index(port)
        return len(order)

    # ---- Control buffers -----------------------------------------------------
    #
    # Two buffers a row above the array. Each output leaves its buffer on Metal5 at an
    # x of its own and meets its Metal4 line through a Metal3 jog in a strip between
    # the buffers and the array.

    PAIRS = (("SP1", "SP2"), ("SP3", "SP4"), ("SP5", "SP6"), ("SP7", "VCMSW"))
    OUT_X = ((3.40, 12.50), (4.00, 13.10), (4.60, 13.70), (6.50, 16.20))

    def _buffers(self, cell: Cell, y_strip: float) -> float:
        """Draw the buffers above the strip that starts at y_strip; return their top."""
        lines = {port: (line, strength) for port, line, strength in self.buffers()}
        order = [port for pair in self.PAIRS for port in pair]
        jog_y = {port: y_strip + 0.3 + STRIP_P * k for k, port in enumerate(order)}
        y = max(jog_y.values()) + 0.8
        built: dict[int, tuple[Cell, Rect, Rect]] = {}
        for pair, out_x in zip(self.PAIRS, self.OUT_X):
            strength = lines[pair[0]][1]
            if strength not in built:
                buf = ctlbuf.buffer(strength)
                ring_n, ring_p = grpdrv.two_wells(Cell("dry"), [buf.nmos()], [buf.pmos()],
                                                  ["IN", "OUT"])
                built[strength] = (buf.cell(), ring_n, ring_p)
            sub, ring_n, ring_p = built[strength]
            x0 = -1.0 - (ring_p.x0 - guardring.NW_ENC)
            width = ring_p.x1 - ring_p.x0 + 2 * guardring.NW_ENC
            origins = (x0, x0 + width + BUFFER_GAP)
            y0 = y - ring_n.y0 + 0.05
            for port, x, x_out in zip(pair, origins, out_x):
                cell.use(sub, f"xbuf_{port.lower()}", x, y0)
                self._buffer_wiring(cell, sub, x, y0, port, lines[port][0], x_out, jog_y[port])
            self._buffer_power(cell, origins, y0, ring_n, ring_p)
            y = y0 + ring_p.y1 + guardring.NW_ENC + 0.8
        return y

    def _buffer_wiring(self, cell: Cell, sub: Cell, x: float, y: float, port: str,
                       line: str, x_out: float, y_jog: float) -> None:
        _, pin = sub.pin("IN")
        cell.paint("metal3", Rect(x + pin.x0, y + pin.y0, x + pin.x1, y + pin.y1))
        cell.label(port, "metal3", Rect(x + pin.x0, y + pin.y0, x + pin.x1, y + pin.y1))

        # OUT: Via3 on its track, Metal4 across to x_out, Metal5 down to the strip
        _, pin = sub.pin("OUT")
        px, py = x + pin.cx, y + pin.cy
        cell.paint("via3", centred(px, py, 0.2, 0.2))
        cell.paint("metal4", Rect(min(px, x_out) - 0.15, py - 0.15,
                                  max(px + 0.35, x_out + 0.15), py + 0.15))   # M4.d
        cell.paint("via4", centred(x_out, py, 0.2, 0.2))
        cell.paint("metal5", Rect(x_out - 0.15, y_jog - 0.15, x_out + 0.15, py + 0.15))
        cell.paint("via4", centred(x_out, y_jog, 0.2, 0.2))
        cell.paint("metal4", centred(x_out, y_jog, 0.4, 0.4))
        cell.paint("via3", centred(x_out, y_jog, 0.2, 0.2))
        x_line = LINES[line]
        cell.paint("metal3", Rect(min(x_out, x_line) - 0.15, y_jog - 0.1,
                                  max(x_out, x_line) + 0.15, y_jog + 0.1))
        cell.paint("via3", centred(x_line, y_jog, 0.2, 0.2))

    def _buffer_power(self, cell: Cell, origins, y: float, ring_n: Rect, ring_p: Rect) -> None:
        """Rings of a pair bridged on Metal1, the left ntap onto VDD, the right ptap onto VSS."""
        left, right = origins
        band = guardring.BAND
        for ring in (ring_n, ring_p):
            y_mid = y + (ring.y0 + ring.y1) / 2
            cell.paint("metal1", Rect(left + ring.x1 - band, y_mid - 0.3,
                                      right + ring.x0 + band, y_mid + 0.3))
        cell.paint("nwell", Rect(left + ring_p.x1, y + ring_p.y0 - guardring.NW_ENC,
                                 right + ring_p.x0, y + ring_p.y1 + guardring.NW_ENC))
        for (x0, x1), x_ring, ring in ((VDD_X, left + ring_p.x0 + band / 2, ring_p),
                                       (VSS_X, right + ring_n.x1 - band / 2, ring_n)):
            x_line = (x0 + x1) / 2
            y_mid = y + (ring.y0 + ring.y1) / 2
            cell.paint("metal1", Rect(min(x_line, x_ring) - 0.15, y_mid - 0.15,
                                      max(x_line, x_ring) + 0.15, y_mid + 0.15))
            cell.paint("via1", centred(x_line, y_mid, 0.2, 0.2))
            cell.paint("metal2", centred(x_line, y_mid, 0.4, 0.4))
            cell.paint("via2", centred(x_line, y_mid, 0.2, 0.2))
            cell.paint("metal3", centred(x_line, y_mid, 0.4, 0.4))
            cell.paint("via3", centred(x_line, y_mid, 0.2, 0.2))

    # ---- Driver stack and sampler --------------------------------------------
    #
    # The drivers stack below the array, the smallest groups nearest, so that the
    # weakest drivers see the shortest tracks. Below the array the group tracks move
    # onto Metal5, clear of the drivers' frame lines, and each ends in the strip above
    # its driver, where a Metal3 jog meets the driver's BOT lane. The sampler closes the
    # stack and feeds VIN, which runs through every driver on its frame line.

    TRACK_X0 = 2.50      # first Metal5 track, right of the frame lines
    TRACK_P  = 0.48      # Metal5 track pitch (Mn.e 0.24 beside a 0.20 um line)

    def stack_order(self) -> list[tuple[str, int]]:
        """(group, units) from the array downwards."""
        order = sorted(enumerate(self.groups()), key=lambda item: (item[1][2], item[0]))
        return [(net, units) for _, (net, _, units) in order]

    def metal5_x(self) -> dict[str, float]:
        nets = sorted((net for net, _, _ in self.groups()), key=self.array.track_x)
        return {net: self.TRACK_X0 + self.TRACK_P * k for k, net in enumerate(nets)}

    def fan_levels(self) -> dict[str, int]:
        """Jog level of each track below the array; spans on one level stay apart."""
        x_new = self.metal5_x()
        levels: list[list[tuple[float, float]]] = []
        out = {}
        for net in sorted(x_new, key=self.array.track_x):
            x_old = self.array.track_x(net)
            span = (min(x_old, x_new[net]) - 0.35, max(x_old, x_new[net]) + 0.35)
            for level, spans in enumerate(levels):
                if all(span[1] < other[0] or other[1] < span[0] for other in spans):
                    spans.append(span)
                    out[net] = level
                    break
            else:
                levels.append([span])
                out[net] = len(levels) - 1
        return out

    def _stack(self, cell: Cell) -> float:
        """Draw the tracks, drivers and sampler below the array; return the stack's
        lowest point of the full-height lines."""
        y_array = mim_array.TAB_Y0 - 1.0
        x_new = self.metal5_x()
        levels = self.fan_levels()

        # Metal2 tracks onto Metal5
        level_y = {net: y_array - 0.5 - STRIP_P * level for net, level in levels.items()}
        for net, y in level_y.items():
            x_old, x = self.array.track_x(net), x_new[net]
            cell.paint("metal2", Rect(x_old - 0.1, y - 0.15, x_old + 0.1, y_array + 0.1))
            cell.paint("via2", centred(x_old, y, 0.2, 0.2))
            cell.paint("metal3", Rect(min(x_old, x) - 0.15, y - 0.1, max(x_old, x) + 0.15, y + 0.1))
            self._metal3_to_metal5(cell, x, y)
        y_top = min(level_y.values()) - 0.5 - STACK_GAP / 2

        # drivers
        frame = grpdrv.FRAME
        x_bot = sum(frame["BOT"]) / 2
        sizes: dict[int, tuple[Cell, Rect]] = {}
        y_lines_top = y_top
        for net, units in self.stack_order():
            size = grpdrv.size_for(units)
            if size not in sizes:
                sub = grpdrv.driver(size).cell()
                sizes[size] = (sub, magic.bbox(sub))
            sub, box = sizes[size]
            y0 = y_top - box.y1
            cell.use(sub, f"xdrv_{net.lower()}", 0.0, y0)

            # track end, Metal3 jog onto BOT
            y_strip = y_top + STACK_GAP / 2
            x = x_new[net]
            cell.paint("metal5", Rect(x - 0.1, y_strip - 0.15, x + 0.1, level_y[net] + 0.15))
            self._metal5_to_metal3(cell, x, y_strip)
            cell.paint("metal3", Rect(x_bot - 0.15, y_strip - 0.1, x + 0.15, y_strip + 0.1))
            cell.paint("via3", centred(x_bot, y_strip, 0.2, 0.2))
            cell.paint("metal4", Rect(frame["BOT"][0], y_top - 0.1, frame["BOT"][1],
                                      y_strip + 0.15))

            for pin in ("SEL", "D"):
                layer, rect = sub.pin(pin)
                placed = Rect(rect.x0, y0 + rect.y0, rect.x1, y0 + rect.y1)
                cell.paint(layer, placed)
                cell.label(f"{pin}_{net}", layer, placed)
            y_top = y0 + box.y0 - STACK_GAP

        # sampler, then VIN and VREF on their frame lines from its top to the array's
        sub = sampler_cell.Sampler().cell()
        box = magic.bbox(sub)
        y0 = y_top - box.y1
        cell.use(sub, "xsampler", 0.0, y0)
        for pin in ("COL", "SAMPLE"):
            layer, rect = sub.pin(pin)
            placed = Rect(rect.x0, y0 + rect.y0, rect.x1, y0 + rect.y1)
            cell.paint(layer, placed)
            cell.label(pin, layer, placed)
        y_sampler = y0 + box.y1
        for net in ("VIN", "VREF"):
            x0, x1 = frame[net]
            bottom = y_sampler - 0.3 if net == "VIN" else y_top + STACK_GAP
            cell.paint("metal4", Rect(x0, bottom, x1, y_lines_top))
            cell.label(net, "metal4", centred((x0 + x1) / 2, y_lines_top - 0.5, 0.1, 0.1))
        return y_sampler - 0.3

    @staticmethod
    def _metal3_to_metal5(cell: Cell, x: float, y: float) -> None:
        cell.paint("via3", centred(x, y, 0.2, 0.2))
        cell.paint("metal4", centred(x, y, 2 * PAD_HALF, 0.6))   # M4.d at the track pitch
        cell.paint("via4", centred(x, y, 0.2, 0.2))
        cell.paint("metal5", centred(x, y, 2 * PAD_HALF, 0.6))

    _metal5_to_metal3 = _metal3_to_metal5

    def _array_ties(self, cell: Cell) -> None:
        """Both halves of the array's Metal5 ring onto the VSS line, at the ring rows."""
        x = (self.array.grid_cols - 1) * mim_array.PITCH_X + mim_array.PLATE
        for row in (0, self.array.grid_rows - 1):
            y = self.array.row_y(row)
            cell.paint("metal5", Rect(x - 0.5, y - 0.4, VSS_X[1], y + 0.4))
            cell.paint("via4", centred(sum(VSS_X) / 2, y, 0.2, 0.2))

    # ---- Schematic -----------------------------------------------------------

    def spice_params(self) -> dict:
        switches = [{"name": unit.name[1:].upper(), "d": unit.d, "g": unit.g, "s": unit.s,
                     "w": unit.dev.w, "l": unit.dev.l}
                    for units in switch_rows() for unit in units]
        buffers = [{"port": port, "line": line, "strength": strength}
                   for port, line, strength in self.buffers()]
        groups = [{"net": net, "driver": grpdrv.size_for(units)}
                  for net, _, units in self.groups()]
        return {"name": self.name, "ports": self.ports(),
                "tops": [f"TOP{k}" for k in range(self.array.n)],
                "switches": switches, "buffers": buffers, "groups": groups}


def _rings() -> dict:
    """Every ring of the stack and the buffers, and the switch block's ptap ring."""
    groups = mim_array.group_names(8)
    count = {"ptap": 1, "ntap": 0}
    parts = ([grpdrv.RINGS[f"grpdrv_{grpdrv.size_for(units)}"] for _, _, units in groups]
             + [ctlbuf.RINGS[f"ctlbuf_{strength}"] for _, _, strength in Capdac().buffers()]
             + [sampler_cell.RINGS["sampler"]])
    for part in parts:
        for kind, n in part.items():
            count[kind] += n
    return {"capdac": count}


RINGS = _rings()


def cells() -> dict:
    """Name -> (layout factory, template, schematic parameters)."""
    dac = Capdac()
    return {dac.name: (dac.cell, "capdac", dac.spice_params())}
