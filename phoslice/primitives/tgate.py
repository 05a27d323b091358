# ==============================================================================
# tgate.py
# Transmission gate and NMOS switches
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass

from phoslice.layout.magic import Cell, Rect, centred
from phoslice.layout.row import VIA, Dev, Row, Unit
from phoslice.primitives import guardring

RING_SPACE = 0.40    # ptap ring to the NWell of the ntap ring (NW.f 0.24)


def _row(kind: str, w: float, n: int, l: float, gate: str, tag: str, bare: bool = False) -> Row:
    """Parallel fingers, drain on A and source on B."""
    device = Dev(kind, w, l)
    units = [Unit(device, f"x{tag}{k}", "A", gate, "B") for k in range(n)]
    return Row(units, bottom=["A", "B"], top=[gate], supplies=(), bare=bare)


# ---- NMOS switch -------------------------------------------------------------

@dataclass
class NSwitch:
    """NMOS switch of n fingers, w x l, between A and B, gate G, bulk at VSS.

    A bare switch (one finger under 0.58 um) has no tracks. Its ports are the finger's
    own Metal1 pads, so that the least wiring loads A and B.
    """

    name: str
    w: float = 1.0
    n: int = 2
    l: float = 0.13
    bare: bool = False

    def cell(self) -> Cell:
        cell = Cell(self.name)
        row = _row("n", self.w, self.n, self.l, "G", "n", self.bare)
        box = row.draw(cell)
        outer = guardring.ring(cell, box, "ptap", "VSS")
        for net in ("A", "B", "G"):
            row.label(cell, net)
        return cell

    def spice_params(self) -> dict:
        return {"name": self.name, "w": self.w, "n": self.n, "l": self.l}


# ---- Transmission gate -------------------------------------------------------

@dataclass
class TGate:
    """NMOS nn x wn (gate CK) under PMOS np x wp (gate CKB), both from A to B."""

    name: str
    wn: float = 2.0
    nn: int = 3
    wp: float = 3.0
    np: int = 4
    l: float = 0.13

    def cell(self) -> Cell:
        cell = Cell(self.name)
        nmos = _row("n", self.wn, self.nn, self.l, "CK", "n")
        pmos = _row("p", self.wp, self.np, self.l, "CKB", "p")

        # NMOS row, widened to the PMOS row's box from a dry run at y0 = 0
        box_n = nmos.draw(cell)
        box_dry = _row("p", self.wp, self.np, self.l, "CKB", "p").draw(Cell("dry"))
        x_left, x_right = min(box_n.x0, box_dry.x0), max(box_n.x1, box_dry.x1)
        box_n = Rect(x_left, box_n.y0, x_right, box_n.y1)
        ring_n = guardring.outer_box(box_n)

        # PMOS row above the ptap ring, the NWell space and the ntap ring
        y_pmos = (ring_n.y1 + RING_SPACE + guardring.NW_ENC + guardring.BAND
                  + guardring.CLEAR)
        box_p = pmos.draw(cell, 0.0, y_pmos - box_dry.y0)
        box_p = Rect(x_left, box_p.y0, x_right, box_p.y1)

        # rings
        guardring.ring(cell, box_n, "ptap", "VSS")
        outer_p = guardring.ring(cell, box_p, "ntap", "VDD")

        # A joined at the left end, B at the right: Metal3 out, Metal4 up
        for net, x in (("A", x_left + 0.1), ("B", x_right - 0.1)):
            heights = []
            for row in (nmos, pmos):
                track = row.tracks[("b", net)]
                cell.paint("metal3", Rect(min(track.x0, x - 0.15), track.y - 0.1,
                                          max(track.x1, x + 0.15), track.y + 0.1))
                cell.paint("via3", centred(x, track.y, VIA, VIA))
                heights.append(track.y)
            cell.paint("metal4", Rect(x - 0.1, min(heights) - 0.15,
                                      x + 0.1, max(heights) + 0.15))

        for net in ("A", "B", "CK"):
            nmos.label(cell, net)
        pmos.label(cell, "CKB")
        self.top = outer_p.y1 + guardring.NW_ENC
        return cell

    def spice_params(self) -> dict:
        return {"name": self.name, "wn": self.wn, "nn": self.nn, "wp": self.wp,
                "np": self.np, "l": self.l}


# ---- Instances ---------------------------------------------------------------

def tgate_sample() -> TGate:
    """The transmission-gate primitive, NMOS 4 x 4 um and PMOS 5 x 4 um.

    It is never placed on COL. With COL above VDD in power-down its PMOS conducts from
    COL, so the slice samples through a bootstrapped NMOS instead.
    """
    return TGate("tgate_sample", wn=4.0, nn=4, wp=4.0, np=5)


def nsw_sp7() -> NSwitch:
    """Top-plate series switch Sp7."""
    return NSwitch("nsw_sp7", w=1.0, n=2)


def nsw_sp1() -> NSwitch:
    """Top-plate series switch Sp1, bare for the least parasitic on the top plates."""
    return NSwitch("nsw_sp1", w=0.15, n=1, bare=True)


def cells() -> dict:
    """Name -> (layout factory, template, schematic parameters)."""
    out = {}
    gate = tgate_sample()
    out[gate.name] = (gate.cell, gate.name, gate.spice_params())
    for switch in (nsw_sp7(), nsw_sp1()):
        out[switch.name] = (switch.cell, switch.name, switch.spice_params())
    return out
