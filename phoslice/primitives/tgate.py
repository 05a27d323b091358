"""Switches: a transmission gate, and an NMOS switch of the same form.

Each side of a switch is a row of parallel fingers, drain on A and source on B, gate on
its own track. The transmission gate stacks an NMOS row (gate CK) in a ptap ring under
a PMOS row (gate CKB) in an NWell with an ntap ring; Metal4 links join the rows' A
tracks at the left end and their B tracks at the right end. The NMOS switch is the
NMOS row and its ring alone (gate G).

    tgate_sample  sampling switch, COL side A, VIN side B: <= 8 kOhm over 0..1 V at
                  ss_cold (architecture.md, section 3, sampling)
    nsw_sp7       top-plate series switch Sp7: Ron <= 7 kOhm at 0.3 V at ss_cold
    nsw_sp1       top-plate series switch Sp1: parasitic <= 0.28 fF a side
"""
from __future__ import annotations

from dataclasses import dataclass

from phoslice.layout.magic import Cell, Rect, centred
from phoslice.primitives import guardring
from phoslice.primitives.mirror import VIA, Dev, Row, Unit, _ll

RING_SPACE = 0.40    # ptap ring to the NWell of the ntap ring (NW.f 0.24)


def _row(kind: str, w: float, n: int, l: float, gate: str, tag: str, bare: bool = False) -> Row:
    dev = Dev(kind, w, l)
    units = [Unit(dev, f"x{tag}{k}", "A", gate, "B") for k in range(n)]
    return Row(units, bottom=["A", "B"], top=[gate], supplies=(), bare=bare)


@dataclass
class NSwitch:
    """NMOS switch: n fingers of w x l between A and B, gate G, bulk at VSS.

    A bare switch (one finger under 0.58 um) has no tracks: its ports are the finger's
    own Metal1 pads, so the least wiring loads A and B (Sp1..Sp3).
    """

    name: str
    w: float = 1.0
    n: int = 2
    l: float = 0.13
    bare: bool = False

    def cell(self) -> Cell:
        c = Cell(self.name)
        row = _row("n", self.w, self.n, self.l, "G", "n", self.bare)
        box = row.draw(c)
        outer = guardring.ring(c, box, "ptap", "VSS")
        for net in ("A", "B", "G"):
            row.label(c, net)
        c.ll = _ll(outer, False)
        return c

    def spice_params(self) -> dict:
        return {"name": self.name, "w": self.w, "n": self.n, "l": self.l}


@dataclass
class TGate:
    """Transmission gate: NMOS nn x wn (gate CK) and PMOS np x wp (gate CKB), A to B."""

    name: str
    wn: float = 2.0
    nn: int = 3
    wp: float = 3.0
    np: int = 4
    l: float = 0.13

    def cell(self) -> Cell:
        c = Cell(self.name)
        rn = _row("n", self.wn, self.nn, self.l, "CK", "n")
        rp = _row("p", self.wp, self.np, self.l, "CKB", "p")
        bn = rn.draw(c)
        # a dry run gives the PMOS row's box at y0 = 0
        bp0 = _row("p", self.wp, self.np, self.l, "CKB", "p").draw(Cell("dry"))
        xl, xr = min(bn.x0, bp0.x0), max(bn.x1, bp0.x1)
        bn = Rect(xl, bn.y0, xr, bn.y1)
        ring_n = guardring.outer_box(bn)
        # PMOS content bottom: above the ptap ring, the NWell space and the ntap ring
        yp = ring_n.y1 + RING_SPACE + guardring.NW_ENC + guardring.BAND + guardring.CLEAR
        bp = rp.draw(c, 0.0, yp - bp0.y0)
        bp = Rect(xl, bp.y0, xr, bp.y1)
        guardring.ring(c, bn, "ptap", "VSS")
        outer_p = guardring.ring(c, bp, "ntap", "VDD")
        # Metal3 tracks out to the link columns, Metal4 links with via3 at each end
        for net, x in (("A", xl + 0.1), ("B", xr - 0.1)):
            ys = []
            for row in (rn, rp):
                t = row.tracks[("b", net)]
                c.paint("metal3", Rect(min(t.x0, x - 0.15), t.y - 0.1, max(t.x1, x + 0.15), t.y + 0.1))
                c.paint("via3", centred(x, t.y, VIA, VIA))
                ys.append(t.y)
            c.paint("metal4", Rect(x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 0.15))
        for net in ("A", "B", "CK"):
            rn.label(c, net)
        rp.label(c, "CKB")
        c.ll = _ll(ring_n, False)
        self.top = outer_p.y1 + guardring.NW_ENC
        return c

    def spice_params(self) -> dict:
        return {"name": self.name, "wn": self.wn, "nn": self.nn, "wp": self.wp,
                "np": self.np, "l": self.l}


def tgate_sample() -> TGate:
    return TGate("tgate_sample", wn=4.0, nn=4, wp=4.0, np=5)


def nsw_sp7() -> NSwitch:
    return NSwitch("nsw_sp7", w=1.0, n=2)


def nsw_sp1() -> NSwitch:
    return NSwitch("nsw_sp1", w=0.15, n=1, bare=True)


def cells() -> dict:
    out = {}
    t = tgate_sample()
    out[t.name] = (t.cell, t.name, t.spice_params())
    for s in (nsw_sp7(), nsw_sp1()):
        out[s.name] = (s.cell, s.name, s.spice_params())
    return out
