# ==============================================================================
# guardring.py
# Closed ptap and ntap guard rings around a box
# ==============================================================================
from __future__ import annotations

from functools import partial

from phoslice.layout.magic import Cell, Rect
from phoslice.layout.row import TRACK_W, Dev, Row, Unit

BAND       = 0.40   # tap diffusion width of each segment
CONT_W     = 0.16   # contact strip width (Cnt.a)
M1_W       = 0.30   # Metal1 over the contact row, at most 0.30 to stay clear of M1.e
CLEAR      = 0.40   # content box to the ring's inner edge
NW_ENC     = 0.30   # NWell beyond an ntap ring (NW.e 0.24)
CORNER_GAP = 0.25   # vertical contact strips stop this far inside the horizontal bands
CONT_PITCH = 0.34   # Magic's contact array pitch (Cnt.a 0.16 + Cnt.b 0.18)

# Magic tap diffusion and contact layers of each kind
KINDS = {"ptap": ("psd", "psc"), "ntap": ("nsd", "nsc")}

# Sides of a ring, in drawing order. Each side is one tap segment with its contact row
# and Metal1.
SIDES = ("bottom", "right", "top", "left")


def segment(outer: Rect, side: str) -> Rect:
    """The tap band of one side of a ring with outer edge `outer`."""
    if side == "bottom":
        return Rect(outer.x0, outer.y0, outer.x1, outer.y0 + BAND)
    if side == "top":
        return Rect(outer.x0, outer.y1 - BAND, outer.x1, outer.y1)
    if side == "left":
        return Rect(outer.x0, outer.y0, outer.x0 + BAND, outer.y1)
    if side == "right":
        return Rect(outer.x1 - BAND, outer.y0, outer.x1, outer.y1)
    raise ValueError(f"no side {side}")


def contact_strip(outer: Rect, side: str) -> Rect:
    """Contacts of one side; only the horizontal sides run through the corners."""
    band = segment(outer, side)
    inset = (BAND - CONT_W) / 2
    if side in ("bottom", "top"):
        return Rect(band.x0 + inset, band.y0 + inset, band.x1 - inset, band.y1 - inset)
    return Rect(band.x0 + inset, outer.y0 + BAND + CORNER_GAP,
                band.x1 - inset, outer.y1 - BAND - CORNER_GAP)


def metal_strip(outer: Rect, side: str) -> Rect:
    band = segment(outer, side)
    inset = (BAND - M1_W) / 2
    return Rect(band.x0 + inset, band.y0 + inset, band.x1 - inset, band.y1 - inset)


def outer_box(inner: Rect, clear: float = CLEAR) -> Rect:
    """Outer edge of the ring drawn around content box `inner`."""
    return inner.grown(clear + BAND)


def centre_x(outer: Rect, side: str) -> float:
    """x of the Metal1 centre line of the left or right side."""
    return outer.x0 + BAND / 2 if side == "left" else outer.x1 - BAND / 2


# ---- Ring --------------------------------------------------------------------

def ring(cell: Cell, inner: Rect, kind: str, net: str, clear: float = CLEAR,
         label: bool = True) -> Rect:
    """Draw a closed guard ring around `inner` and return its outer edge."""
    if kind not in KINDS:
        raise ValueError(f"guard ring kind is ptap or ntap, not {kind}")
    diff, contact = KINDS[kind]
    outer = outer_box(inner, clear)
    if kind == "ntap":
        cell.paint("nwell", outer.grown(NW_ENC))

    # the segments overlap at the corners, so the tap diffusion is one closed loop
    for side in SIDES:
        cell.paint(diff, segment(outer, side))
        cell.paint(contact, contact_strip(outer, side))
        cell.paint("metal1", metal_strip(outer, side))

    if label:
        metal = metal_strip(outer, "bottom")
        cell.label(net, "metal1", Rect(metal.cx - 0.1, metal.y0 + 0.05,
                                       metal.cx + 0.1, metal.y1 - 0.05))
    return outer


def via_to_ring(cell: Cell, outer: Rect, side: str, y: float) -> None:
    """Land a Metal3 track at height y on the ring's left or right Metal1."""
    x = centre_x(outer, side)
    cell.paint("metal2", Rect(x - 0.15, y - 0.25, x + 0.15, y + 0.25))
    cell.paint("via1", Rect(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.paint("via2", Rect(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.paint("metal3", Rect(x - 0.15, y - 0.1, x + 0.15, y + 0.1))


def tie_tracks(cell: Cell, row: Row, outer: Rect, net: str, side: str = "left") -> None:
    """Run every track of a supply net onto the ring's Metal1 on one side."""
    x_ring = centre_x(outer, side)
    for (_, track_net), track in row.tracks.items():
        if track_net != net:
            continue
        if side == "left":
            cell.paint("metal3", Rect(x_ring - 0.15, track.y - TRACK_W / 2,
                                      track.x0 + 0.1, track.y + TRACK_W / 2))
        else:
            cell.paint("metal3", Rect(track.x1 - 0.1, track.y - TRACK_W / 2,
                                      x_ring + 0.15, track.y + TRACK_W / 2))
        via_to_ring(cell, outer, side, track.y)


# ---- Ring cells --------------------------------------------------------------

def ring_cell(name: str, kind: str, w: float, h: float) -> Cell:
    """A guard ring around a box of at least w x h, ports D G S and the ring's net."""
    net = "VSS" if kind == "ptap" else "VDD"
    cell = Cell(name)

    # LVS needs a device to match, so the box holds one finger of the ring's own polarity
    device = Dev("n" if kind == "ptap" else "p", 1.0, 0.13)
    row = Row([Unit(device, "x0", "D", "G", "S")], bottom=["D", "S"], top=["G"], supplies=())
    box = row.draw(cell)

    inner = Rect(box.x0, box.y0, max(box.x1, box.x0 + w), max(box.y1, box.y0 + h))
    outer = ring(cell, inner, kind, net)
    for port in ("D", "G", "S"):
        row.label(cell, port)
    return cell


def ring_spice(name: str, kind: str) -> dict:
    return {"name": name, "net": "VSS" if kind == "ptap" else "VDD",
            "model": "sg13_lv_nmos" if kind == "ptap" else "sg13_lv_pmos"}


# guard rings of each cell, for the ring-closure check
RINGS = {
    "ptap_ring":      {"ptap": 1},
    "ntap_ring":      {"ntap": 1},
    "colsink_mirror": {"ptap": 1},
    "comp_pair":      {"ntap": 1},
    "tgate_sample":   {"ptap": 1, "ntap": 1},
    "nsw_sp7":        {"ptap": 1},
    "nsw_sp1":        {"ptap": 1},
    "pmirror_1x2":    {"ntap": 1},
    "npair":          {"ptap": 1},
}


def cells() -> dict:
    """Name -> (layout factory, template, schematic parameters)."""
    out = {}
    for name, kind in (("ptap_ring", "ptap"), ("ntap_ring", "ntap")):
        out[name] = (partial(ring_cell, name, kind, 4.0, 2.0), name, ring_spice(name, kind))
    return out
