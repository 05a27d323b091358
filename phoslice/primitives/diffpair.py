# ==============================================================================
# diffpair.py
# Common-centroid differential pairs with an optional tail
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product

from phoslice.layout import magic, wires
from phoslice.layout.magic import Cell, Rect
from phoslice.layout.row import MODELS, TRACK_W, Dev, Row, Unit, interleave
from phoslice.primitives import guardring


@dataclass
class DiffPair:
    """Pair A (INP, DP) and B (INN, DN) on TAIL, tail fingers outside the dummies."""

    name: str
    kind: str = "p"
    w: float = 0.5
    l: float = 0.13
    units: int = 2            # fingers of each side, even for a common centroid
    tail_w: float | None = 1.0
    tail_l: float = 0.13
    tail_units: int = 2       # split over both ends, so even
    gate: str = "CLK"         # tail gate

    def __post_init__(self):
        if self.units < 2 or self.units % 2:
            raise ValueError("a common-centroid pair needs an even number of fingers a side")
        if self.tail_w is not None and (self.tail_units < 2 or self.tail_units % 2):
            raise ValueError("the tail's fingers split over both ends: an even number")

    @property
    def supply(self) -> str:
        return "VDD" if self.kind == "p" else "VSS"

    @property
    def tailed(self) -> bool:
        return self.tail_w is not None

    def order(self) -> list[str]:
        core = ["DUM"] + interleave(self.units, self.units) + ["DUM"]
        if not self.tailed:
            return core
        tail = ["T"] * (self.tail_units // 2)
        return tail + core + tail

    def row_units(self) -> list[Unit]:
        device = Dev(self.kind, self.w, self.l)
        supply = self.supply
        out = []
        for k, role in enumerate(self.order()):
            if role == "A":
                out.append(Unit(device, f"xa{k}", "DP", "INP", "TAIL"))
            elif role == "B":
                out.append(Unit(device, f"xb{k}", "DN", "INN", "TAIL"))
            elif role == "DUM":
                out.append(Unit(device, f"xdum{k}", supply, supply, supply))
            else:
                tail = Dev(self.kind, self.tail_w, self.tail_l)
                out.append(Unit(tail, f"xt{k}", "TAIL", self.gate, supply))
        return out

    def ports(self) -> list[str]:
        clock = [self.gate] if self.tailed else []
        return ["INP", "INN", "DP", "DN", "TAIL"] + clock + [self.supply]

    def cell(self) -> Cell:
        cell = Cell(self.name)
        supply = self.supply

        # Inputs go nearest the row at a wide pitch to keep the wiring on INP and INN least
        top = ["INP", "INN", supply] + ([self.gate] if self.tailed else [])
        row = Row(self.row_units(), bottom=[supply, "TAIL", "DP", "DN"], top=top,
                  supplies=(supply,), top_pitch=0.8)
        box = row.draw(cell)

        outer = guardring.ring(cell, box, "ntap" if self.kind == "p" else "ptap", supply)
        guardring.tie_tracks(cell, row, outer, supply)

        for net in self.ports():
            if net != supply:
                row.label(cell, net)
        return cell

    def spice_params(self) -> dict:
        return {"name": self.name, "model": MODELS[self.kind], "supply": self.supply,
                "w": self.w, "l": self.l, "n": self.units, "ports": " ".join(self.ports()),
                "tail": self.tailed, "tw": self.tail_w, "tl": self.tail_l,
                "nt": self.tail_units, "gate": self.gate, "order": " ".join(self.order())}


# ---- Mirrored pair -----------------------------------------------------------
#
# The core order is anti-palindromic and the right half is drawn mirrored, so every A
# finger of the left half has a B finger at its mirror place. Each pair net runs on an
# inner track over one half and an outer track over the other, the order of the two
# tracks mirrored about the centre. At the centre the A net steps between its tracks on
# Metal3 and the B net crosses over it on Metal4.
#
# The tail fingers sit in a row of their own beyond the outer gate-side shield, centred
# on the pair and mirrored like it, with their drains and sources facing the pair and
# the gate track on the far side. TAIL leaves the pair between its two middle fingers,
# whose facing sources are bridged, and runs up the centre on Metal5 to the tail row.

TRACK_GAP   = 0.35   # pads and diffusion to the nearest track centre
PAIR_PITCH  = 0.50   # track pitch
DIFF_CLEAR  = 0.40   # diffusion to the ring's inner edge
WIRE_CLEAR  = 0.20   # outermost track edge to the ring's inner edge
HOP         = 0.50   # centre to each Via3 of the B net's crossing
SHIELD_CUT  = 0.35   # centre to each end of the cut middle shield
OUTER_LEVEL = 3      # gate-side level of the whole outer shield


def mirrored_order(units: int) -> list[str]:
    """An anti-palindromic order of units 'A' and units 'B' with a common centroid,
    fewest equal neighbours first (ABBABAAB for four a side)."""
    size = 2 * units
    found = []
    for choice in product((False, True), repeat=units):
        order = ["B"] * size
        for k, upper in enumerate(choice):
            order[size - 1 - k if upper else k] = "A"
        for k in range(size):
            if order[size - 1 - k] == order[k]:
                break
        else:
            positions = [k for k, role in enumerate(order) if role == "A"]
            if 2 * sum(positions) == units * (size - 1):
                same = sum(1 for k in range(size - 1) if order[k] == order[k + 1])
                found.append((same, "".join(order)))
    if not found:
        raise ValueError(f"no mirrored common-centroid order of {units} units a side")
    return list(min(found)[1])


def mirrored(units: list[Unit]) -> list[Unit]:
    """A row whose right half is drawn as the mirror of its left half."""
    half = len(units) // 2
    return units[:half] + [wires.flipped(unit) for unit in units[half:]]


@dataclass
class MirroredPair(DiffPair):
    """Pair with mirrored halves and tracks of equal length and neighbours on each side."""

    tracks: dict = field(default_factory=dict, repr=False)   # (side, level, net, half) -> Rect
    exits: dict = field(default_factory=dict, repr=False)    # net -> (x, y) of its port
    ring: Rect | None = field(default=None, repr=False)
    shield_y: float = field(default=0.0, repr=False)             # outer gate-side shield

    def __post_init__(self):
        super().__post_init__()
        mirrored_order(self.units)

    def order(self) -> list[str]:
        """The pair row; the tail fingers have a row of their own."""
        return ["DUM"] + mirrored_order(self.units) + ["DUM"]

    def row_units(self) -> list[Unit]:
        return mirrored(super().row_units())

    def tail_row_units(self) -> list[Unit]:
        tail = Dev(self.kind, self.tail_w, self.tail_l)
        return mirrored([Unit(tail, f"xt{k}", "TAIL", self.gate, self.supply)
                         for k in range(self.tail_units)])

    def spice_params(self) -> dict:
        params = super().spice_params()
        if self.tailed:
            params["order"] += ", tail row " + " ".join(["T"] * self.tail_units)
        return params

    # ---- Levels --------------------------------------------------------------

    def level(self, net: str, side: str, left: bool) -> int:
        """Track level of a pad's net, counted from the row outwards."""
        if side == "b":
            if net == self.supply:
                return 0
            if net == "TAIL":
                return 1
            return 2 if net == ("DP" if left else "DN") else 3
        if net == self.supply:
            return 0
        return 0 if net == ("INP" if left else "INN") else 2

    @staticmethod
    def crossing(side: str) -> tuple[int, int]:
        """Inner and outer level of the pair nets on one side."""
        return (2, 3) if side == "b" else (0, 2)

    def cell(self) -> Cell:
        cell = Cell(self.name)
        supply = self.supply
        self.tracks, self.exits = {}, {}
        a_net, b_net = {"b": "DP", "t": "INP"}, {"b": "DN", "t": "INN"}

        # pair row
        placed = wires.place_row(cell, self.row_units(), 0.0, 0.0)
        diff = Rect(placed[0].diff.x0, min(p.diff.y0 for p in placed),
                    placed[-1].diff.x1, max(p.diff.y1 for p in placed))
        centre = magic.snap(diff.cx)
        floor = min(p.floor() for p in placed)
        ceiling = max(p.ceiling() for p in placed)

        def height(side: str, level: int) -> float:
            if side == "b":
                return magic.snap(floor - TRACK_GAP - level * PAIR_PITCH)
            return magic.snap(ceiling + TRACK_GAP + level * PAIR_PITCH)

        # tail row: its supply track nearest, TAIL next, then the pair's outer shield
        outer = height("t", OUTER_LEVEL)
        top = outer
        if self.tailed:
            units = self.tail_row_units()
            x0 = magic.snap(centre - wires.span(units) / 2)
            trial = wires.place_row(Cell("plan"), units, x0, 0.0)
            tail_floor = magic.snap(outer + TRACK_GAP + 2 * PAIR_PITCH)
            tail_row = wires.place_row(cell, units, x0,
                                       magic.snap(tail_floor - min(p.floor() for p in trial)))
            tail_height = {"supply": magic.snap(tail_floor - TRACK_GAP),
                           "TAIL": magic.snap(tail_floor - TRACK_GAP - PAIR_PITCH),
                           "gate": magic.snap(max(p.ceiling() for p in tail_row) + TRACK_GAP)}
            top = tail_height["gate"]

        # ring around the diffusion and the outermost tracks
        inner = Rect(diff.x0 - DIFF_CLEAR, height("b", 3) - TRACK_W / 2 - WIRE_CLEAR,
                     diff.x1 + DIFF_CLEAR, top + TRACK_W / 2 + WIRE_CLEAR)
        self.ring = guardring.ring(cell, inner, "ntap" if self.kind == "p" else "ptap",
                                   supply, clear=0.0)
        tie = {True: guardring.centre_x(self.ring, "left"),
               False: guardring.centre_x(self.ring, "right")}

        # pads grouped by track; the tail track runs whole
        groups: dict = {}
        for unit in placed:
            left = unit.diff.cx < centre
            for terminal in "DSG":
                net = unit.net(terminal)
                side = "t" if terminal == "G" else "b"
                key = (side, self.level(net, side, left), net, None if net == "TAIL" else left)
                groups.setdefault(key, []).append((unit, terminal))

        # points each track reaches beyond its strips: the centre crossing and the ring
        reach = {}
        for side in ("b", "t"):
            low, high = self.crossing(side)
            reach[(side, low, a_net[side], True)] = [centre + TRACK_W / 2 - wires.VIA_END]
            reach[(side, high, a_net[side], False)] = [centre - TRACK_W / 2 + wires.VIA_END]
            reach[(side, high, b_net[side], True)] = [centre - HOP]
            reach[(side, low, b_net[side], False)] = [centre + HOP]
        for key in (("b", 0), ("t", 0)):
            for left in (True, False):
                reach[key + (supply, left)] = [tie[left]]

        spans = {}
        for key, members in groups.items():
            points = [magic.snap(unit.pad(terminal).cx) for unit, terminal in members]
            points += reach.get(key, [])
            spans[key] = self.span(points)

        # the B net's tracks grow at their outer ends to the A net's track length; the A
        # net's step and the B net's Metal4 crossing are left out of both
        for side in ("b", "t"):
            low, high = self.crossing(side)
            a_parts = [spans[(side, low, a_net[side], True)],
                       spans[(side, high, a_net[side], False)]]
            b_left, b_right = (spans[(side, high, b_net[side], True)],
                               spans[(side, low, b_net[side], False)])
            a_length = sum(x1 - x0 for x0, x1 in a_parts)
            b_length = sum(x1 - x0 for x0, x1 in (b_left, b_right))
            grow = max(a_length - b_length, 0.0) / 2
            b_left[0] = magic.snap(b_left[0] - grow)
            b_right[1] = magic.snap(b_right[1] + grow)

        # strips and tracks
        for key, members in groups.items():
            side, level, net, left = key
            y = height(side, level)
            for unit, terminal in members:
                wires.strip(cell, unit, terminal, y)
            self.tracks[key] = wires.hline(cell, "metal3", y, *spans[key])
            if net == supply:
                guardring.via_to_ring(cell, self.ring, "left" if left else "right", y)

        # gate-side shields: cut at the centre between the input tracks, whole outside
        middle = height("t", 1)
        for left, x0, x1 in ((True, tie[True], centre - SHIELD_CUT),
                             (False, centre + SHIELD_CUT, tie[False])):
            self.tracks[("t", 1, supply, left)] = wires.hline(cell, "metal3", middle, x0, x1)
            guardring.via_to_ring(cell, self.ring, "left" if left else "right", middle)
        self.shield_y = outer
        self.tracks[("t", OUTER_LEVEL, supply, None)] = wires.hline(cell, "metal3", outer,
                                                                     tie[True], tie[False])
        for side_name in ("left", "right"):
            guardring.via_to_ring(cell, self.ring, side_name, outer)

        # centre crossings: A steps between its tracks, B crosses over on Metal4
        for side in ("b", "t"):
            low, high = self.crossing(side)
            y_low, y_high = height(side, low), height(side, high)
            cell.paint("metal3", Rect(centre - TRACK_W / 2, min(y_low, y_high) + TRACK_W / 2,
                                      centre + TRACK_W / 2, max(y_low, y_high) - TRACK_W / 2))
            outward = 1 if y_high > y_low else -1
            wires.via(cell, "metal3", centre - HOP, y_high)
            wires.via(cell, "metal3", centre + HOP, y_low)
            wires.vline(cell, "metal4", centre - HOP, y_high + outward * wires.VIA_END,
                        y_low - outward * TRACK_W / 2)
            wires.hline(cell, "metal4", y_low, centre - HOP - TRACK_W / 2,
                        centre + HOP + wires.VIA_END)

        if self.tailed:
            self.draw_tail(cell, placed, centre, tail_row, tail_height, tie)

        # ports: each pair net on its outer track, the tail on its track
        for side in ("b", "t"):
            _, high = self.crossing(side)
            a_rect = self.tracks[(side, high, a_net[side], False)]
            b_rect = self.tracks[(side, high, b_net[side], True)]
            x = magic.snap(a_rect.x1 - 0.3)
            for net, rect, x_port in ((a_net[side], a_rect, x),
                                      (b_net[side], b_rect, wires.mirror_x(x, centre))):
                self.exits[net] = (x_port, rect.cy)
                cell.label(net, "metal3", magic.centred(x_port, rect.cy, 0.1, 0.1))
        tail = self.tracks[("b", 1, "TAIL", None)]
        cell.label("TAIL", "metal3", magic.centred(tail.cx, tail.cy, 0.1, 0.1))
        return cell

    @staticmethod
    def span(points: list[float]) -> list[float]:
        x0, x1 = min(points) - wires.VIA_END, max(points) + wires.VIA_END
        if x1 - x0 < wires.MIN_LINE:
            middle = (x0 + x1) / 2
            x0, x1 = middle - wires.MIN_LINE / 2, middle + wires.MIN_LINE / 2
        return [magic.snap(x0), magic.snap(x1)]

    def draw_tail(self, cell: Cell, placed: list, centre: float, tail_row: list,
                  heights: dict, tie: dict) -> None:
        """Tracks of the tail row, TAIL up from the pair's centre and the gate's exits."""
        supply = self.supply

        # tail tracks
        for key, name in ((("tail_b", 0, supply, None), "supply"),
                          (("tail_b", 1, "TAIL", None), "TAIL"),
                          (("tail_t", 0, self.gate, None), "gate")):
            net = key[2]
            y = heights[name]
            members = [(unit, terminal) for unit in tail_row for terminal in "DSG"
                       if unit.net(terminal) == net]
            points = [magic.snap(unit.pad(terminal).cx) for unit, terminal in members]
            if net == supply:
                points += [tie[True], tie[False]]
            if net == "TAIL":
                points.append(centre)
            for unit, terminal in members:
                wires.strip(cell, unit, terminal, y)
            self.tracks[key] = wires.hline(cell, "metal3", y, *self.span(points))
            if net == supply:
                for side_name in ("left", "right"):
                    guardring.via_to_ring(cell, self.ring, side_name, y)

        # TAIL from the bridged sources of the two middle fingers, up the centre
        half = len(placed) // 2
        left, right = placed[half - 1], placed[half]
        if left.net("S") != "TAIL" or right.net("D") != "TAIL":
            raise ValueError("the middle fingers of a mirrored pair do not face on TAIL")
        one, two = left.pad("S"), right.pad("D")
        bridge = Rect(one.x0, min(one.y0, two.y0), two.x1, max(one.y1, two.y1))
        cell.paint("metal2", bridge)
        wires.stack(cell, "metal2", "metal5", centre, bridge.cy)
        wires.stack(cell, "metal3", "metal5", centre, heights["TAIL"], upright=False)
        wires.vline(cell, "metal5", centre, bridge.cy - wires.VIA_END,
                    heights["TAIL"] + wires.VIA_END)

        # the gate leaves at both ends of its track
        gate = self.tracks[("tail_t", 0, self.gate, None)]
        for left_end in (True, False):
            x = gate.x0 + wires.VIA_END if left_end else gate.x1 - wires.VIA_END
            self.exits[(self.gate, left_end)] = (x, gate.cy)
        cell.label(self.gate, "metal3", magic.centred(gate.cx, gate.cy, 0.1, 0.1))


# ---- Instances ---------------------------------------------------------------

def comp_pair() -> DiffPair:
    """Comparator input pair: PMOS, since its inputs sit near VCM, with a clocked tail."""
    return DiffPair("comp_pair", kind="p", w=0.5, l=0.13, units=2, tail_w=1.0, tail_units=2)


def npair() -> DiffPair:
    """The NMOS pair without a tail."""
    return DiffPair("npair", kind="n", w=1.0, l=0.13, units=2, tail_w=None)


def cells() -> dict:
    """Name -> (layout factory, template, schematic parameters)."""
    out = {}
    for pair in (comp_pair(), npair()):
        out[pair.name] = (pair.cell, pair.name, pair.spice_params())
    return out
