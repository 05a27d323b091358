"""Closed ptap and ntap guard rings, drawn by the project around any box.

A ring is four tap-diffusion segments that overlap at the corners, so the tap diffusion
is one closed loop; a contact row runs along the middle of each segment, under a
Metal1 loop. A ptap ring is p+ diffusion in the substrate (Magic psd/psc: Activ with
pSD); an ntap ring is n+ diffusion (nsd/nsc: Activ in NWell) inside an NWell that
encloses the ring by NW_ENC. The ring's net is labelled on its Metal1.

Dimensions (um): tap band BAND wide, contact strip CONT_W wide on its centre line,
Metal1 M1_W wide (at most 0.30, so the wide-metal space rule M1.e does not apply).
Horizontal segments carry their contacts over the whole length, corners included;
vertical segments stop their contacts CORNER_GAP short of the horizontal bands.

    ring(cell, inner, "ptap", "VSS")   # ring whose inner edge is `inner` grown by CLEAR
"""
from __future__ import annotations

from phoslice.layout.magic import Cell, Rect

BAND = 0.40          # tap diffusion width of each segment
CONT_W = 0.16        # contact strip width (Cnt.a)
M1_W = 0.30          # Metal1 over the contact row
CLEAR = 0.40         # content box to the ring's inner edge
NW_ENC = 0.30        # NWell beyond an ntap ring (NW.e 0.24)
CORNER_GAP = 0.25    # vertical contact strips stop this far inside the horizontal bands
CONT_PITCH = 0.34    # Magic's contact array pitch (Cnt.a 0.16 + Cnt.b 0.18)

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
    seg = segment(outer, side)
    e = (BAND - CONT_W) / 2
    if side in ("bottom", "top"):
        return Rect(seg.x0 + e, seg.y0 + e, seg.x1 - e, seg.y1 - e)
    return Rect(seg.x0 + e, outer.y0 + BAND + CORNER_GAP, seg.x1 - e, outer.y1 - BAND - CORNER_GAP)


def metal_strip(outer: Rect, side: str) -> Rect:
    seg = segment(outer, side)
    e = (BAND - M1_W) / 2
    return Rect(seg.x0 + e, seg.y0 + e, seg.x1 - e, seg.y1 - e)


def outer_box(inner: Rect, clear: float = CLEAR) -> Rect:
    """Outer edge of the ring drawn around content box `inner`."""
    return inner.grown(clear + BAND)


def centre_x(outer: Rect, side: str) -> float:
    """x of the Metal1 centre line of a vertical side (left or right)."""
    return outer.x0 + BAND / 2 if side == "left" else outer.x1 - BAND / 2


def ring(c: Cell, inner: Rect, kind: str, net: str, clear: float = CLEAR,
         label: bool = True) -> Rect:
    """Draw a closed guard ring around `inner`; return its outer edge."""
    if kind not in KINDS:
        raise ValueError(f"guard ring kind is ptap or ntap, not {kind}")
    diff, cont = KINDS[kind]
    outer = outer_box(inner, clear)
    if kind == "ntap":
        c.paint("nwell", outer.grown(NW_ENC))
    for side in SIDES:
        c.paint(diff, segment(outer, side))
        c.paint(cont, contact_strip(outer, side))
        c.paint("metal1", metal_strip(outer, side))
    if label:
        m = metal_strip(outer, "bottom")
        c.label(net, "metal1", Rect(m.cx - 0.1, m.y0 + 0.05, m.cx + 0.1, m.y1 - 0.05))
    return outer


def via_to_ring(c: Cell, outer: Rect, side: str, y: float) -> None:
    """A Metal3 track at height y lands on the ring's left or right Metal1 (via1, via2)."""
    x = centre_x(outer, side)
    c.paint("metal2", Rect(x - 0.15, y - 0.25, x + 0.15, y + 0.25))
    c.paint("via1", Rect(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    c.paint("via2", Rect(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    c.paint("metal3", Rect(x - 0.15, y - 0.1, x + 0.15, y + 0.1))


# ---- ring cells ----------------------------------------------------------------------

def ring_cell(name: str, kind: str, w: float, h: float) -> Cell:
    """A guard ring around a box of at least w x h holding one kit device.

    LVS needs a device to match, so the box holds one finger (1 x 0.13 um) of the
    ring's own polarity: NMOS in a ptap ring, PMOS in an ntap ring; ports D G S and the
    ring's net (the device's bulk).
    """
    from phoslice.primitives.mirror import Dev, Row, Unit   # mirror imports this module

    net = "VSS" if kind == "ptap" else "VDD"
    c = Cell(name)
    row = Row([Unit(Dev("n" if kind == "ptap" else "p", 1.0, 0.13), "x0", "D", "G", "S")],
              bottom=["D", "S"], top=["G"], supplies=())
    box = row.draw(c)
    inner = Rect(box.x0, box.y0, max(box.x1, box.x0 + w), max(box.y1, box.y0 + h))
    outer = ring(c, inner, kind, net)
    for p in ("D", "G", "S"):
        row.label(c, p)
    e = NW_ENC if kind == "ntap" else 0.0
    c.ll = (outer.x0 - e, outer.y0 - e)
    return c


def ring_spice(name: str, kind: str) -> dict:
    return {"name": name, "net": "VSS" if kind == "ptap" else "VDD",
            "model": "sg13_lv_nmos" if kind == "ptap" else "sg13_lv_pmos", "kind": kind}


# Guard rings that each cell holds, for the ring-closure check (phoslice.checks.rings).
RINGS = {
    "ptap_ring": {"ptap": 1},
    "ntap_ring": {"ntap": 1},
    "colsink_mirror": {"ptap": 1},
    "comp_pair": {"ntap": 1},
    "tgate_sample": {"ptap": 1, "ntap": 1},
    "nsw_sp7": {"ptap": 1},
    "nsw_sp1": {"ptap": 1},
    "pmirror_1x2": {"ntap": 1},
    "npair": {"ptap": 1},
}


def cells() -> dict:
    """The ring instances: name -> (layout factory, template, schematic parameters)."""
    out = {}
    for name, kind in (("ptap_ring", "ptap"), ("ntap_ring", "ntap")):
        out[name] = (lambda n=name, k=kind: ring_cell(n, k, 4.0, 2.0), name, ring_spice(name, kind))
    return out
