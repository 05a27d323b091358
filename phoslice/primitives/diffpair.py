"""Differential pairs: common-centroid, a dummy at each end, tail device optional.

Devices A (gate INP, drain DP) and B (gate INN, drain DN) of `units` fingers each share
the source TAIL and sit in a symmetric order (ABBA for two fingers a side, ABABBABA for
four) between one dummy at each end. With a tail, its fingers (gate CLK, drain TAIL,
source at the supply) are split over both ends, outside the dummies:

    T .. DUM A B B A DUM .. T

kind "p": sources of the tail and bulk at VDD, in an NWell inside an ntap ring;
kind "n": at VSS, inside a ptap ring. Dummies have every terminal at the supply.

comp_pair is the input stage of the slice's StrongARM comparator (architecture.md,
section 2): a PMOS pair, since its inputs sit near VCM <= 0.3 V, with its clocked tail.
"""
from __future__ import annotations

from dataclasses import dataclass

from phoslice.layout.magic import Cell
from phoslice.primitives import guardring
from phoslice.primitives.mirror import MODELS, Dev, Row, Unit, _ll, interleave


@dataclass
class DiffPair:
    name: str
    kind: str = "p"
    w: float = 0.5
    l: float = 0.13
    units: int = 2            # fingers of each side, even for a common centroid
    tail_w: float | None = 1.0
    tail_l: float = 0.13
    tail_units: int = 2       # split over both ends, so even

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
        t = ["T"] * (self.tail_units // 2)
        return t + core + t

    def row_units(self) -> list[Unit]:
        dev = Dev(self.kind, self.w, self.l)
        s = self.supply
        out = []
        for k, r in enumerate(self.order()):
            if r == "A":
                out.append(Unit(dev, f"xa{k}", "DP", "INP", "TAIL"))
            elif r == "B":
                out.append(Unit(dev, f"xb{k}", "DN", "INN", "TAIL"))
            elif r == "DUM":
                out.append(Unit(dev, f"xdum{k}", s, s, s))
            else:
                out.append(Unit(Dev(self.kind, self.tail_w, self.tail_l), f"xt{k}", "TAIL", "CLK", s))
        return out

    def ports(self) -> list[str]:
        return ["INP", "INN", "DP", "DN", "TAIL"] + (["CLK"] if self.tailed else []) + [self.supply]

    def cell(self) -> Cell:
        c = Cell(self.name)
        s = self.supply
        # inputs nearest the row and a wide pitch: the least wiring on INP and INN
        top = ["INP", "INN", s] + (["CLK"] if self.tailed else [])
        row = Row(self.row_units(), bottom=[s, "TAIL", "DP", "DN"], top=top, supplies=(s,),
                  top_pitch=0.8)
        box = row.draw(c)
        outer = guardring.ring(c, box, "ntap" if self.kind == "p" else "ptap", s)
        row.to_ring(c, outer, s)
        for net in self.ports():
            if net != s:
                row.label(c, net)
        c.ll = _ll(outer, self.kind == "p")
        return c

    def spice_params(self) -> dict:
        return {"name": self.name, "model": MODELS[self.kind], "supply": self.supply,
                "w": self.w, "l": self.l, "n": self.units, "ports": " ".join(self.ports()),
                "tail": self.tailed, "tw": self.tail_w, "tl": self.tail_l,
                "nt": self.tail_units, "order": " ".join(self.order())}


def comp_pair() -> DiffPair:
    """The StrongARM input stage: PMOS pair, 2 x 0.5 um a side, clocked tail 2 x 1 um."""
    return DiffPair("comp_pair", kind="p", w=0.5, l=0.13, units=2, tail_w=1.0, tail_units=2)


def npair() -> DiffPair:
    """An NMOS pair without tail, 2 x 1 um a side: the pair primitive's other polarity."""
    return DiffPair("npair", kind="n", w=1.0, l=0.13, units=2, tail_w=None)


def cells() -> dict:
    out = {}
    for p in (comp_pair(), npair()):
        out[p.name] = (p.cell, p.name, p.spice_params())
    return out
