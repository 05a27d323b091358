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
# Metal3 and the B net crosses over it on Metal4. Each tail finger has its own gate
# piece, joined by the level above, so that no clock track runs beside the input tracks.

TRACK_GAP   = 0.35   # pads and diffusion to the nearest track centre
PAIR_PITCH  = 0.50   # track pitch
DIFF_CLEAR  = 0.40   # diffusion to the ring's inner edge
WIRE_CLEAR  = 0.20   # outermost track edge to the ring's inner edge
HOP         = 0.50   # centre to each Via3 of the B net's crossing
SHIELD_CUT  = 0.35   # centre to each end of the cut middle shield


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
        core = ["DUM"] + mirrored_order(self.units) + ["DUM"]
        if not self.tailed:
            return core
        tail = ["T"] * (self.tail_units // 2)
        return tail + core + tail

    def row_units(self) -> list[Unit]:
        units = super().row_units()
        half = len(units) // 2
        return units[:half] + [wires.flipped(unit) for unit in units[half:]]

    # ---- Levels --------------------------------------------------------------

    def level(self, net: str, side: str, left: bool) -> int:
        """Track level of a pad's net, counted from the row outwards."""
        if side == "b":
            if net == self.supply:
                return 0
            if net == "TAIL":
                return 1
            return 2 if net == ("DP" if left else "DN") else 3
        if net == self.gate:
            return 0
        if net == self.supply:
            return 1
        return 1 if net == ("INP" if left else "INN") else 3

    @staticmethod
    def crossing(side: str) -> tuple[int, int]:
        """Inner and outer level of the pair nets on one side."""
        return (2, 3) if side == "b" else (1, 3)

    def cell(self) -> Cell:
        cell = Cell(self.name)
        supply = self.supply
        self.tracks, self.exits = {}, {}
        a_net, b_net = {"b": "DP", "t": "INP"}, {"b": "DN", "t": "INN"}

        # row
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

        # ring around the diffusion and the outermost tracks
        outermost = 4
        inner = Rect(diff.x0 - DIFF_CLEAR, height("b", 3) - TRACK_W / 2 - WIRE_CLEAR,
                     diff.x1 + DIFF_CLEAR, height("t", outermost) + TRACK_W / 2 + WIRE_CLEAR)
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
        for key in (("b", 0), ("t", 1)):
            for left in (True, False):
                reach[key + (supply, left)] = [tie[left]]

        spans = {}
        for key, members in groups.items():
            points = [magic.snap(unit.pad(terminal).cx) for unit, terminal in members]
            points += reach.get(key, [])
            x0, x1 = min(points) - wires.VIA_END, max(points) + wires.VIA_END
            if x1 - x0 < wires.MIN_LINE:
                middle = (x0 + x1) / 2
                x0, x1 = middle - wires.MIN_LINE / 2, middle + wires.MIN_LINE / 2
            spans[key] = [magic.snap(x0), magic.snap(x1)]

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
        middle = height("t", 2)
        for left, x0, x1 in ((True, tie[True], centre - SHIELD_CUT),
                             (False, centre + SHIELD_CUT, tie[False])):
            self.tracks[("t", 2, supply, left)] = wires.hline(cell, "metal3", middle, x0, x1)
            guardring.via_to_ring(cell, self.ring, "left" if left else "right", middle)
        outer = height("t", outermost)
        self.shield_y = outer
        self.tracks[("t", outermost, supply, None)] = wires.hline(cell, "metal3", outer,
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

        # ports: each pair net on its outer track, the tail on its track, the tail gate on
        # both of its pieces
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
        if self.tailed:
            for left in (True, False):
                rect = self.tracks[("t", 0, self.gate, left)]
                self.exits[(self.gate, left)] = (rect.cx, rect.cy)
                cell.label(self.gate, "metal3", magic.centred(rect.cx, rect.cy, 0.1, 0.1))
        return cell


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
