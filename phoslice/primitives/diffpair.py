# ==============================================================================
# diffpair.py
# Common-centroid differential pairs with an optional tail
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass

from phoslice.layout.magic import Cell
from phoslice.layout.row import MODELS, Dev, Row, Unit, interleave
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
