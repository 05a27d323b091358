# ==============================================================================
# grpdrv.py
# Three-state bottom-plate drivers of the DAC groups
# ==============================================================================
from __future__ import annotations

from collections import Counter, defaultdict
from dataclasses import dataclass

from phoslice.layout import magic, packed
from phoslice.layout.magic import Cell, Rect, centred
from phoslice.layout.packed import PackedRow
from phoslice.layout.row import TRACK_W, VIA, Dev, Row, Unit
from phoslice.primitives import guardring

ROW_GAP    = 0.60   # box to box between the rows of one well
LANE_P     = 0.50   # Metal4 lane pitch
LANE_W     = 0.20   # Metal4 lane width
LANE_CLEAR = 0.60   # rows to the nearest lane
RING_SPACE = 0.40   # ptap ring to the NWell of the ntap ring (NW.f 0.24)

# ---- Driver frame ------------------------------------------------------------
#
# Every driver size has the same outline in x and the same full-height Metal4 lines, so
# that the drivers stack by abutment below the array. BOT leaves at the top edge.

X_RANGE = (-1.75, 17.75)
FRAME = {
    "VDD":  (-1.75, -1.15),
    "VIN":  (-0.60, -0.20),
    "BOT":  ( 0.45,  0.85),
    "VREF": ( 1.50,  2.10),
    "VSS":  (17.15, 17.75),
}
LINES      = ("VDD", "VIN", "VREF", "VSS")   # full height
QUIET      = ("VIN", "BOT")
QUIET_GAP  = 2.00   # quiet lane edge to any logic lane edge, against their coupling
EDGE_LOW   = 0.25   # bbox bottom to the ptap ring, NW.f 0.24 to the driver below
PACK_GAP   = 0.25   # box to box between packed rows of one well (Mn.b 0.21)
RING_GAP   = 0.05   # packed row box to the ring band
DIFF_GAP   = 0.40   # device diffusion to the ring band
M4_SPACE   = 0.30   # lane to a frame line (Mn.b 0.21)
PSD_ENC    = 0.03   # pSD that Magic writes beyond a ptap ring (pSD.c1)
LANE_REACH = 1.50   # farthest a lane is tried beyond the pads it joins
TRACK_COST = 0.02   # height in um that one um of track is worth
APART_COST = 0.05   # height in um that one um of an APART pair side by side is worth

# NG rises as SEL falls, while only the long hold PMOS, turning off, keeps SELP at VDD.
# With their tracks side by side SELP rose 0.29 V past VDD at ff (grpdrv_ratings), so
# their tracks keep packed.APART_GAP more space and their lanes a free slot.
APART = frozenset({frozenset(("NG", "SELP"))})

L_MIN   = 0.13
LOGIC_N = 0.15          # logic NMOS, every finger
LOGIC_P = 0.30          # logic PMOS
L_UP    = 0.20          # output PMOS, against its leakage from VREF at VDD 1.08 V
L_PASS  = 0.26          # VIN switch PMOS, see the sizes
HOLD_P  = (0.20, 1.0)   # SELP pull-up, W x L (0.15 um at this length breaks Cnt.b)
STACK   = 4             # series NMOS in each pull-down that is off in power-down
PORTS   = ("SEL", "D")  # logic ports, labelled where they leave at the right edge

# The lane search takes seconds a driver, so each frame is planned once a process
_FRAMES: dict = {}


# ---- Two-well layout ---------------------------------------------------------
#
# NMOS rows sit in one ptap ring and PMOS rows above them in one ntap ring. Each row
# carries its own Metal3 tracks. A net used by more than one row runs on a Metal4 lane
# left of the rows, with a Metal3 stub and Via3 onto one track of each row.

def _unique(nets) -> list[str]:
    out = []
    for net in nets:
        if net not in out:
            out.append(net)
    return out


def _row(units: list[Unit], supply: str) -> Row:
    ends = [net for unit in units for net in (unit.d, unit.s)]
    bottom = _unique(([supply] if supply in ends else []) + ends)
    top = _unique(unit.g for unit in units)
    return Row(units, bottom=bottom, top=top, supplies=(supply,))


def _stack_rows(cell: Cell, specs: list[list[Unit]], supply: str, y_start: float) -> list[Row]:
    """Draw rows bottom-up, the first box starting at y_start."""
    rows, y = [], y_start
    for units in specs:
        dry = _row(units, supply).draw(Cell("dry"))
        row = _row(units, supply)
        box = row.draw(cell, 0.0, y - dry.y0)
        rows.append(row)
        y = box.y1 + ROW_GAP
    return rows


def _landing(row: Row, net: str):
    for side in ("b", "t"):
        if (side, net) in row.tracks:
            return row.tracks[(side, net)]
    return None


def lane_positions(shared: list[str], x_rows: float) -> dict[str, float]:
    """x of each lane left of the rows, from the rows outwards."""
    return {net: x_rows - LANE_CLEAR - k * LANE_P for k, net in enumerate(shared)}


def two_wells(cell: Cell, nmos: list[list[Unit]], pmos: list[list[Unit]],
              ports: list[str]) -> tuple[Rect, Rect]:
    """Draw NMOS rows in a ptap ring and PMOS rows in an ntap ring; label the ports."""
    n_rows = _stack_rows(cell, nmos, "VSS", 0.0)
    rows = list(n_rows)

    # nets shared by rows get lanes, in a fixed order
    shared = []
    all_units = [unit for units in nmos + pmos for unit in units]
    for net in _unique(n for unit in all_units for n in (unit.g, unit.d, unit.s)):
        if net in ("VSS", "VDD"):
            continue
        count = sum(1 for units in nmos + pmos
                    if any(net in (unit.g, unit.d, unit.s) for unit in units))
        if count > 1:
            shared.append(net)

    # ptap ring around the NMOS rows and the lanes
    x_rows = min(row.box.x0 for row in n_rows)
    lane_x = lane_positions(shared, x_rows)
    x_left = min(lane_x.values(), default=x_rows) - 0.3
    x_right = max(row.box.x1 for row in n_rows)
    inner_n = Rect(x_left, min(row.box.y0 for row in n_rows), x_right,
                   max(row.box.y1 for row in n_rows))

    # PMOS rows above the ptap ring, the NWell space and the ntap ring
    ring_n = guardring.outer_box(inner_n)
    y_pmos = (ring_n.y1 + RING_SPACE + guardring.NW_ENC + guardring.BAND
              + guardring.CLEAR)
    p_rows = _stack_rows(cell, pmos, "VDD", y_pmos)
    rows += p_rows
    x_right = max(x_right, max(row.box.x1 for row in p_rows))
    inner_n = Rect(x_left, inner_n.y0, x_right, inner_n.y1)
    inner_p = Rect(x_left, min(row.box.y0 for row in p_rows), x_right,
                   max(row.box.y1 for row in p_rows))

    # rings and supply ties
    outer_n = guardring.ring(cell, inner_n, "ptap", "VSS")
    outer_p = guardring.ring(cell, inner_p, "ntap", "VDD")
    for row in n_rows:
        guardring.tie_tracks(cell, row, outer_n, "VSS")
    for row in p_rows:
        guardring.tie_tracks(cell, row, outer_p, "VDD")

    # lanes
    for net, x in lane_x.items():
        heights = []
        for row in rows:
            track = _landing(row, net)
            if track is None:
                continue
            cell.paint("metal3", Rect(x - 0.15, track.y - TRACK_W / 2,
                                      track.x0 + 0.1, track.y + TRACK_W / 2))
            cell.paint("via3", centred(x, track.y, VIA, VIA))
            heights.append(track.y)
        cell.paint("metal4", Rect(x - 0.1, min(heights) - 0.15, x + 0.1, max(heights) + 0.15))

    # port labels on the first row that carries each
    for net in ports:
        if net in ("VSS", "VDD"):
            continue
        for row in rows:
            if _landing(row, net) is not None:
                row.label(cell, net)
                break
        else:
            raise ValueError(f"port {net} is on no row")
    return outer_n, outer_p


def chain(tag: str, device: Dev, top: str, gate: str, bottom: str, count: int) -> list[Unit]:
    """count devices in series from top to bottom, all on one gate."""
    nodes = [top] + [f"{tag}{k}" for k in range(1, count)] + [bottom]
    return [Unit(device, f"x{tag.lower()}{k}", nodes[k], gate, nodes[k + 1])
            for k in range(count)]


def flipped(unit: Unit) -> Unit:
    return Unit(unit.dev, unit.name, unit.s, unit.g, unit.d)


def abut(units: list[Unit], left: str) -> list[Unit]:
    """Turn each unit so that its left pad takes the net of its left neighbour's right pad
    where it can, starting from net `left`."""
    out = []
    for unit in units:
        if unit.s == left and unit.d != left:
            unit = flipped(unit)
        out.append(unit)
        left = unit.s
    return out


# ---- Framed layout -----------------------------------------------------------
#
# Packed rows stacked bottom-up: NMOS rows in a ptap ring at the bottom edge, PMOS rows
# in an ntap ring above it. A row is aligned left, under the VIN, BOT and VREF lines,
# or right. A net on tracks of more than one row or side gets a Metal4 lane, QUIET_GAP
# clear of the quiet lanes. Frame nets land on their lines, supplies on their rings.

SUPPLY = {"ptap": "VSS", "ntap": "VDD"}


def ring_x(kind: str) -> tuple[float, float]:
    """Outer x range of a ring; its NWell or pSD ends at the frame."""
    inset = guardring.NW_ENC if kind == "ntap" else PSD_ENC
    return X_RANGE[0] + inset, X_RANGE[1] - inset


def content_x(kind: str) -> tuple[float, float]:
    """x range open to the diffusions of one well."""
    x0, x1 = ring_x(kind)
    inset = guardring.BAND + guardring.CLEAR
    return x0 + inset, x1 - inset


def centre(net: str) -> float:
    x0, x1 = FRAME[net]
    return (x0 + x1) / 2


def lane_slots() -> list[float]:
    """Lane centres right of the quiet lanes, clear of every frame line."""
    low = max(FRAME[net][1] for net in QUIET) + QUIET_GAP + LANE_W / 2
    slots, k = [], 0
    while low + k * LANE_P <= FRAME["VSS"][0] - M4_SPACE - LANE_W / 2 + 1e-9:
        x = magic.snap(low + k * LANE_P)
        if all(x + LANE_W / 2 + M4_SPACE <= x0 + 1e-9 or x - LANE_W / 2 - M4_SPACE >= x1 - 1e-9
               for x0, x1 in FRAME.values()):
            slots.append(x)
        k += 1
    return slots


def assign_lanes(spans: dict[str, list[tuple[float, float]]], order: list[str]) -> dict[str, float]:
    """One slot per net, nearest the pad spans it joins, nets taken in the order given."""
    slots = lane_slots()
    lanes: dict[str, float] = {}
    for net in order:
        free = [x for x in slots if x not in lanes.values()
                and lanes_apart(dict(lanes, **{net: x}))]
        if not free:
            raise ValueError(f"no Metal4 lane left for {net}")
        lanes[net] = min(free, key=lambda x: sum(max(a - x, 0.0, x - b) for a, b in spans[net]))
    return lanes


def side_by_side(row: PackedRow) -> float:
    """Length over which tracks of an APART pair run on the same side of a row, um."""
    length = 0.0
    for (side, net, _), track in row.tracks.items():
        for (other_side, other, _), other_track in row.tracks.items():
            if side == other_side and frozenset((net, other)) in APART and net < other:
                length += max(0.0, min(track.x1, other_track.x1) - max(track.x0, other_track.x0))
    return length


def lanes_apart(lanes: dict) -> bool:
    """Lanes of each APART pair keep a free slot between them."""
    return all(abs(lanes[one] - lanes[two]) > LANE_P + 1e-6
               for one, two in (tuple(pair) for pair in APART)
               if one in lanes and two in lanes)


def tie_x(kind: str, side: str) -> float:
    x0, x1 = ring_x(kind)
    return x0 + guardring.BAND / 2 if side == "left" else x1 - guardring.BAND / 2


def row_options(row: PackedRow, kind: str, keys, lanes: dict, escapes: dict,
                splits: tuple | None = None, sink: bool = False) -> list:
    """(splits, specs, drops, sinks) to try for one row. Frame nets drop straight onto
    their lines where a pad lies under them. In the lowest row of a well (sink) the
    supply pads run straight down to the ring. Elsewhere the supply groups, left to
    right, tie to the left ring side up to a split and to the right side beyond it;
    every split is tried unless one is given."""
    frame_nets = set(FRAME) - set(SUPPLY.values())
    specs, drops, supply, sinks = [], [], [], []
    for key in keys:
        side, net = key
        groups = row.groups[key]
        if net == SUPPLY[kind] and sink and side == "b":
            sinks += [group[0] for group in groups]
            continue
        if net == SUPPLY[kind]:
            supply.append((key, sorted(groups, key=lambda group: group[0].rect.cx)))
            continue
        if net in frame_nets:
            rest = []
            for group in groups:
                drop = row.drop(group, *FRAME[net])
                if drop and all(drop.clear_of(other) for other in drops):
                    drops.append(drop)
                else:
                    rest.append(group)
            if rest:
                specs.append(packed.Spec((side, net, ""), rest, [centre(net)]))
            continue
        targets = [lanes[net]] if net in lanes else []
        if escapes.get(net) == key:
            targets.append(X_RANGE[1] - packed.END)
        specs.append(packed.Spec((side, net, ""), groups, targets))

    options = [((), specs)]
    for index, ((side, net), groups) in enumerate(supply):
        choices = [splits[index]] if splits else range(len(groups) + 1)
        options = [(chosen + (k,),
                    option + [packed.Spec((side, net, part), groups[a:b], [tie_x(kind, part)])
                              for part, a, b in (("left", 0, k), ("right", k, len(groups)))
                              if b > a])
                   for chosen, option in options for k in choices]
    return [(chosen, option, drops, sinks) for chosen, option in options]


def plan(rows, keys, lanes: dict, escapes: list, splits: list | None = None) -> tuple:
    """Lay every track for these lanes, each row in its best option. Return the rows'
    height plus a share of their track length, which breaks ties towards short tracks,
    and the supply split of each row."""
    cost, chosen = 0.0, []
    for index, ((row, kind), found, escape) in enumerate(zip(rows, keys, escapes)):
        lowest = index == next(k for k, (_, other) in enumerate(rows) if other == kind)
        best = None
        for split, specs, drops, sinks in row_options(row, kind, found, lanes, escape,
                                                      splits[index] if splits else None,
                                                      lowest):
            row.plan(specs, drops, sinks, APART)
            trial = (row.box().h + TRACK_COST * sum(track.x1 - track.x0
                                                    for track in row.tracks.values())
                     + APART_COST * side_by_side(row))
            if best is None or trial < best[0] - 1e-9:
                best = (trial, split, specs, drops, sinks)
        row.plan(*best[2:], APART)
        cost += best[0]
        chosen.append(best[1])
    return cost, chosen


def best_lanes(rows, keys, spans: dict, escapes: list) -> dict[str, float]:
    """Move or swap lanes while that lowers the cost of plan(), from two starts: nets on
    most tracks placed first, and nets placed left to right by the middle of their pads.
    The search keeps the supply splits of its start; the last plan tries them all."""
    middle = {net: sum(a + b for a, b in found) / (2 * len(found)) for net, found in spans.items()}
    starts = [sorted(spans, key=lambda net: (-len(spans[net]), net)),
              sorted(spans, key=lambda net: (middle[net], net))]
    slots = lane_slots()
    best_cost, best = None, None
    for order in starts:
        lanes = assign_lanes(spans, order)
        cost, splits = plan(rows, keys, lanes, escapes)
        while True:
            trials = []
            for net in sorted(lanes):
                low = min(a for a, _ in spans[net]) - LANE_REACH
                high = max(b for _, b in spans[net]) + LANE_REACH
                trials += [dict(lanes, **{net: x}) for x in slots
                           if x not in lanes.values() and low <= x <= high]
                trials += [dict(lanes, **{net: lanes[other], other: lanes[net]})
                           for other in sorted(lanes) if other > net]
            trials = [trial for trial in trials if lanes_apart(trial)]
            scored = [(plan(rows, keys, trial, escapes, splits)[0], trial) for trial in trials]
            trial_cost, trial = min(scored, key=lambda item: item[0], default=(cost, lanes))
            if trial_cost >= cost - 1e-6:
                break
            lanes, cost = trial, trial_cost
        cost = plan(rows, keys, lanes, escapes)[0]
        if best_cost is None or cost < best_cost - 1e-6:
            best_cost, best = cost, lanes
    plan(rows, keys, best, escapes)
    return best


def aligned_row(segments: list[tuple[list[Unit], str]], kind: str) -> PackedRow:
    """One row of segments, each aligned left or right within the well."""
    left, right = content_x(kind)
    units = [unit for part, _ in segments for unit in part]
    row = PackedRow(units, left)
    aligns = [align for part, align in segments for _ in part]
    if "right" in aligns:
        first = aligns.index("right")
        slack = right - row.diff_box().x1
        if first == 0:
            row = PackedRow(units, magic.snap(left + slack))
        else:
            row = PackedRow(units, left, {first: magic.snap(slack)})
    if row.diff_box().x1 > right + 1e-6:
        raise ValueError(f"row of {len(units)} units is {row.diff_box().x1 - right:.2f} um "
                         "too wide for the frame")
    return row


def metal4_stack(cell: Cell, x: float, y: float) -> None:
    """Metal1 up to Metal4 at one point."""
    cell.paint("metal1", centred(x, y, 0.30, 0.30))
    for layer in ("metal2", "metal3"):
        cell.paint(layer, centred(x, y, 0.30, 0.50))
    for via in ("via1", "via2", "via3"):
        cell.paint(via, centred(x, y, VIA, VIA))


@dataclass
class Frame:
    """Rows of one driver, planned in the frame."""

    rows: list          # (PackedRow, ring kind), bottom-up
    keys: list          # (side, net) of each row that needs a track, a drop or a sink
    lanes: dict         # net -> lane x
    escapes: list       # per row, port -> (side, net) of the track that leaves right
    ports: tuple

    @classmethod
    def planned(cls, nmos: list, pmos: list, ports: tuple[str, ...]) -> "Frame":
        """Rows from their segments, with every track laid for the best lanes found."""
        rows = ([(aligned_row(segments, "ptap"), "ptap") for segments in nmos]
                + [(aligned_row(segments, "ntap"), "ntap") for segments in pmos])
        frame_nets = set(FRAME) - set(SUPPLY.values())

        # pad groups that need a track, a drop or a sink
        groups = Counter()
        for row, _ in rows:
            for (_, net), found in row.groups.items():
                groups[net] += len(found)
        keys = [[key for key in row.groups
                 if key[1] in (SUPPLY[kind], *frame_nets, *ports) or groups[key[1]] > 1]
                for row, kind in rows]
        places = defaultdict(list)
        for index, found in enumerate(keys):
            for key in found:
                places[key[1]].append((index, key))

        # lanes, each port leaving at the right edge from its rightmost track
        spans = {net: [rows[index][0].span(key) for index, key in found]
                 for net, found in places.items()
                 if net not in FRAME and net not in SUPPLY.values() and len(found) > 1}
        escapes = [dict() for _ in rows]
        for net in ports:
            index, key = max(places[net], key=lambda place: rows[place[0]][0].span(place[1])[1])
            escapes[index][net] = key
        lanes = best_lanes(rows, keys, spans, escapes)
        return cls(rows, keys, lanes, escapes, ports)

    def stack(self) -> tuple[list[float], dict, float]:
        """Offset of each row, outer edge of each ring and height of the cell."""
        offsets, outers, y = [], {}, EDGE_LOW
        for kind in ("ptap", "ntap"):
            x0, x1 = ring_x(kind)
            inner = y + guardring.BAND
            top = inner
            for row, row_kind in self.rows:
                if row_kind != kind:
                    continue
                box, diff = row.box(), row.diff_box()
                if top == inner:
                    dy = max(inner + RING_GAP - box.y0, inner + DIFF_GAP - diff.y0)
                else:
                    dy = top + PACK_GAP - box.y0
                dy = magic.snap(dy)
                offsets.append(dy)
                top = max(dy + box.y1 + RING_GAP, dy + diff.y1 + DIFF_GAP)
            outers[kind] = Rect(x0, y, x1, top + guardring.BAND)
            y = top + guardring.BAND + RING_SPACE + guardring.NW_ENC
        return offsets, outers, magic.snap(outers["ntap"].y1 + guardring.NW_ENC)

    @property
    def height(self) -> float:
        return self.stack()[2]

    @property
    def wiring(self) -> float:
        """Metal3 track length, um."""
        return sum(track.x1 - track.x0 for row, _ in self.rows for track in row.tracks.values())

    def draw(self, cell: Cell) -> None:
        offsets, outers, height = self.stack()
        frame_nets = set(FRAME) - set(SUPPLY.values())

        # rows and rings
        for (row, kind), dy in zip(self.rows, offsets):
            row.draw(cell, dy, outers[kind].y0 + guardring.BAND / 2)
        for kind, outer in outers.items():
            guardring.ring(cell, Rect(outer.x0 + guardring.BAND, outer.y0 + guardring.BAND,
                                      outer.x1 - guardring.BAND, outer.y1 - guardring.BAND),
                           kind, SUPPLY[kind], clear=0.0, label=False)

        # supply ties, and the supply lines onto their rings
        heights = defaultdict(list)
        for row, kind in self.rows:
            for key in row.tracks:
                y_track = row.track_y(key)
                heights[key[1]].append(y_track)
                if key[1] != SUPPLY[kind]:
                    continue
                guardring.via_to_ring(cell, outers[kind], key[2], y_track)
                if kind == "ptap" and key[2] == "right":
                    cell.paint("metal3", centred(tie_x(kind, "right"), y_track, 0.30, 0.30))
                    cell.paint("via3", centred(tie_x(kind, "right"), y_track, VIA, VIA))
        vss, vdd = outers["ptap"], outers["ntap"]
        for y_tie in (vss.y0 + guardring.BAND / 2, vss.y1 - guardring.BAND / 2):
            metal4_stack(cell, tie_x("ptap", "right"), y_tie)
        for y_tie in (vdd.y0 + guardring.BAND / 2, vdd.cy, vdd.y1 - guardring.BAND / 2):
            metal4_stack(cell, FRAME["VDD"][1] - 0.05 - VIA / 2, y_tie)

        # lanes, frame lines and BOT
        for net, x in self.lanes.items():
            cell.paint("metal4", Rect(x - LANE_W / 2, min(heights[net]) - 0.15,
                                      x + LANE_W / 2, max(heights[net]) + 0.15))
            for y_track in heights[net]:
                cell.paint("via3", centred(x, y_track, VIA, VIA))
        for net in sorted(frame_nets):
            for y_track in heights[net]:
                cell.paint("via3", centred(centre(net), y_track, VIA, VIA))
        for net in LINES:
            cell.paint("metal4", Rect(FRAME[net][0], 0.0, FRAME[net][1], height))
        bottom = heights["BOT"] + [row.dy + drop.rect.cy for row, _ in self.rows
                                   for drop in row.drops if drop.pad.net == "BOT"]
        cell.paint("metal4", Rect(FRAME["BOT"][0], min(bottom) - 0.25, FRAME["BOT"][1], height))

        # port labels in the schematic's order
        for net in ("VIN", "BOT", *self.ports, "VDD", "VREF", "VSS"):
            if net in self.ports:
                index = next(k for k, escape in enumerate(self.escapes) if net in escape)
                row = self.rows[index][0]
                y_port = row.track_y(self.escapes[index][net] + ("",))
                cell.label(net, "metal3", centred(X_RANGE[1] - 0.2, y_port, 0.1, 0.1))
            elif net == "BOT":
                cell.label(net, "metal4", centred(centre(net), height - 0.2, 0.1, 0.1))
            else:
                cell.label(net, "metal4", centred(centre(net), height / 2, 0.1, 0.1))


# ---- Group driver ------------------------------------------------------------
#
# SEL high connects the bottom plate BOT to VIN. With SEL low, D high drives BOT to VREF
# and D low to VSS. The output stage is decoded by a NAND (PG) and a NOR (NG), so that
# its PMOS and NMOS are never on together in steady state.
#
# In power-down (SEL and D low) the pull-downs of SELN, PG and NG are off, so each is a
# stack of four to cut their leakage, and the SELP pull-up is a long PMOS for the same
# reason. Longer NMOS would leak more: the kit's lv NMOS has its highest threshold at
# the shortest length.

@dataclass
class GroupDriver:
    """Driver of a group of `units` unit capacitors; each size is (W, fingers)."""

    name: str
    units: int
    pull_up: tuple[float, int]           # output PMOS, VREF to BOT
    pull_down: tuple[float, int]         # output NMOS, BOT to VSS
    pass_p: tuple[float, int]            # VIN switch, PMOS
    pass_n: tuple[float, int]            # VIN switch, NMOS (W, devices in series)

    def __post_init__(self):
        for size in (self.pull_up, self.pull_down, self.pass_p, self.pass_n):
            if size[0] < 0.15 or size[1] < 1:
                raise ValueError(f"{self.name}: device size {size} below 0.15 um or 1 finger")

    # ---- Devices -------------------------------------------------------------

    def devices(self) -> dict[str, list[Unit]]:
        n, p = Dev("n", LOGIC_N, L_MIN), Dev("p", LOGIC_P, L_MIN)
        w_up, n_up = self.pull_up
        w_down, n_down = self.pull_down
        w_tp, n_tp = self.pass_p
        w_tn, s_tn = self.pass_n
        return {
            "seln":   chain("SA", n, "SELN", "SEL", "VSS", STACK),
            "selp":   [Unit(n, "xselp", "SELP", "SELN", "VSS")],
            "nand":   ([Unit(n, "xpgn", "PG", "SELN", "PB0")]
                       + chain("PB", n, "PB0", "D", "VSS", STACK)),
            "nor_d":  chain("NA", n, "NG", "D", "VSS", STACK),
            "nor_s":  chain("NB", n, "NG", "SEL", "VSS", STACK),
            "down":   [Unit(Dev("n", w_down, L_MIN), f"xdn{k}", "BOT", "NG", "VSS")
                       for k in range(n_down)],
            "pass_n": chain("TN", Dev("n", w_tn, L_MIN), "VIN", "SELP", "BOT", s_tn),
            "logic_p": [Unit(Dev("p", *HOLD_P), "xhold", "SELP", "SELN", "VDD"),
                        Unit(p, "xpgs", "PG", "SELN", "VDD"),
                        Unit(p, "xpgd", "PG", "D", "VDD"),
                        Unit(p, "xngd", "NG", "D", "PY"),
                        Unit(p, "xngs", "PY", "SEL", "VDD"),
                        Unit(p, "xseln", "SELN", "SEL", "VDD")],
            "pass_p": [Unit(Dev("p", w_tp, L_PASS), f"xtp{k}", "VIN", "SELN", "BOT")
                       for k in range(n_tp)],
            "up":     [Unit(Dev("p", w_up, L_UP), f"xup{k}", "BOT", "PG", "VREF")
                       for k in range(n_up)],
        }

    def fingers(self) -> int:
        return sum(len(units) for units in self.devices().values())

    # ---- Layout and schematic ------------------------------------------------

    def rows(self, up_first: bool) -> tuple[list, list]:
        """NMOS rows bottom-up and the PMOS row, each a list of (units, alignment). The
        VIN switch and output devices keep left, under the frame lines, and the logic
        right. up_first puts the output PMOS after the first VIN switch PMOS, not after
        the last."""
        dev = self.devices()
        select = abut(dev["nand"][::-1] + dev["selp"] + dev["seln"][::-1], "VSS")
        stage = abut(dev["pass_n"] + dev["down"] + dev["nor_d"][::-1] + dev["nor_s"], "VIN")
        split = 1 if up_first else len(dev["pass_p"])
        pmos = abut(dev["pass_p"][:split] + dev["up"] + dev["pass_p"][split:] + dev["logic_p"],
                    "VIN")
        split_n = len(dev["pass_n"]) + len(dev["down"])
        split_p = len(dev["pass_p"]) + len(dev["up"])
        return ([[(select, "right")], [(stage[:split_n], "left"), (stage[split_n:], "right")]],
                [[(pmos[:split_p], "left"), (pmos[split_p:], "right")]])

    def frame(self) -> Frame:
        """The lower of the two PMOS orders, then the one with less track."""
        key = (self.name, self.units, self.pull_up, self.pull_down, self.pass_p, self.pass_n)
        if key not in _FRAMES:
            frames = [Frame.planned(*self.rows(up_first), PORTS) for up_first in (True, False)]
            _FRAMES[key] = min(frames, key=lambda frame: (frame.height, frame.wiring))
        return _FRAMES[key]

    def cell(self) -> Cell:
        cell = Cell(self.name)
        self.frame().draw(cell)
        return cell

    def spice_params(self) -> dict:
        return {"name": self.name, "units": self.units, "stack": STACK,
                "wn": LOGIC_N, "wp": LOGIC_P, "w_hold": HOLD_P[0], "l_hold": HOLD_P[1],
                "w_up": self.pull_up[0], "n_up": self.pull_up[1], "l_up": L_UP,
                "w_down": self.pull_down[0], "n_down": self.pull_down[1],
                "w_pass_p": self.pass_p[0], "n_pass_p": self.pass_p[1], "l_pass_p": L_PASS,
                "w_pass_n": self.pass_n[0], "s_pass_n": self.pass_n[1]}


# ---- Sizes -------------------------------------------------------------------
#
# Output devices scale with the group. The VIN switch is sized at its ss_cold notch near
# 0.52 V, where both devices sit at threshold. Its PMOS is drawn at L 0.26: near
# threshold it conducts three times more than at 0.13 um, and with VIN at 1.0 V and VDD
# at 1.08 V it leaks six times less. The NMOS sets the power-down leakage from VIN, so
# the small groups take a stack of two.

SIZES = {
    #     pull_up     pull_down    pass_p      pass_n (W, series)
    2:  ((0.30, 1), (0.15, 1), (0.50, 1), (0.30, 2)),
    4:  ((0.30, 1), (0.15, 1), (1.00, 1), (0.30, 2)),
    8:  ((0.30, 1), (0.15, 1), (1.00, 1), (0.30, 1)),
    16: ((0.50, 1), (0.15, 1), (1.00, 2), (0.40, 1)),
    32: ((1.00, 1), (0.30, 1), (2.00, 2), (0.65, 1)),
    64: ((1.00, 2), (0.60, 1), (2.00, 4), (1.00, 1)),
}

# drivers of each size in the 8-bit array: groups of 1 and 2 units take grpdrv_2
COUNTS = {2: 15, 4: 5, 8: 4, 16: 3, 32: 2, 64: 1}


def driver(units: int) -> GroupDriver:
    if units not in SIZES:
        raise ValueError(f"no group driver for {units} units")
    return GroupDriver(f"grpdrv_{units}", units, *SIZES[units])


def size_for(group_units: int) -> int:
    """Smallest driver size that serves a group of that many units."""
    fits = [size for size in SIZES if size >= group_units]
    if not fits:
        raise ValueError(f"no group driver for {group_units} units")
    return min(fits)


RINGS = {f"grpdrv_{units}": {"ptap": 1, "ntap": 1} for units in SIZES}


def cells() -> dict:
    """Name -> (layout factory, template, schematic parameters)."""
    out = {}
    for units in SIZES:
        drv = driver(units)
        out[drv.name] = (drv.cell, "grpdrv", drv.spice_params())
    return out
