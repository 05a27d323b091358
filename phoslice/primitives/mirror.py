# ==============================================================================
# mirror.py
# Current mirrors and the column sink's mirror
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass

from phoslice.layout.magic import Cell
from phoslice.layout.row import MODELS, Dev, Row, Unit, interleave
from phoslice.primitives import guardring


# ---- Mirror ------------------------------------------------------------------

@dataclass
class Mirror:
    """Diode A onto output B at ratio[0]:ratio[1], a dummy at each end of the row."""

    name: str
    kind: str = "n"
    w: float = 1.0
    l: float = 0.5
    ratio: tuple[int, int] = (1, 1)
    fingers: int = 2          # units of the diode for ratio[0] = 1

    @property
    def supply(self) -> str:
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def counts(self) -> tuple[int, int]:
        return self.ratio[0] * self.fingers, self.ratio[1] * self.fingers

    def order(self) -> list[str]:
        return ["DUM"] + interleave(*self.counts) + ["DUM"]

    def units(self, drain_a: str = "IN", drain_b: str = "OUT", gate: str = "IN") -> list[Unit]:
        device = Dev(self.kind, self.w, self.l)
        supply = self.supply
        out = []
        for k, role in enumerate(self.order()):
            if role == "DUM":
                out.append(Unit(device, f"xdum{k}", supply, supply, supply))
            elif role == "A":
                out.append(Unit(device, f"xa{k}", drain_a, gate, supply))
            else:
                out.append(Unit(device, f"xb{k}", drain_b, gate, supply))
        return out

    def cell(self) -> Cell:
        cell = Cell(self.name)
        supply = self.supply
        row = Row(self.units(), bottom=[supply, "IN", "OUT"], top=["IN", supply],
                  supplies=(supply,))
        box = row.draw(cell)

        outer = guardring.ring(cell, box, "ptap" if self.kind == "n" else "ntap", supply)
        guardring.tie_tracks(cell, row, outer, supply)

        row.label(cell, "IN", "b")
        row.label(cell, "OUT")
        return cell

    def spice_params(self) -> dict:
        na, nb = self.counts
        return {"name": self.name, "model": MODELS[self.kind], "supply": self.supply,
                "w": self.w, "l": self.l, "na": na, "nb": nb, "ndum": 2,
                "order": " ".join(self.order())}


# ---- Column sink -------------------------------------------------------------

@dataclass
class ColsinkMirror:
    """NMOS mirror of IBIAS onto COL with its power-down switches.

    PD high opens both legs and the mirror gate, and parks the output gate NG at VSS.
    """

    name: str = "colsink_mirror"
    wm: float = 0.5           # MD, MO
    lm: float = 2.0
    ratio: tuple[int, int] = (1, 1)
    fingers: int = 2
    wsw: float = 1.0          # MSD, MSO
    wg: float = 0.3           # MG, MP
    lsw: float = 0.13

    def mirror(self) -> Mirror:
        return Mirror(self.name, "n", self.wm, self.lm, self.ratio, self.fingers)

    def units(self) -> list[Unit]:
        units = self.mirror().units(drain_a="IBIAS", drain_b="COL", gate="IBIAS")
        for unit in units:
            if unit.name.startswith("xa"):
                unit.s = "SD"
            elif unit.name.startswith("xb"):
                unit.g, unit.s = "NG", "SO"

        # The leg switches sit in the sources, where their gates see the whole of VDD, so
        # they pass IBIAS with a few mV and match each other. Every switch is thin oxide
        # at L 0.13, and off it cuts the leakage of the long-L mirror.
        leg = Dev("n", self.wsw, self.lsw)
        gate = Dev("n", self.wg, self.lsw)
        units += [Unit(leg,  "xsd", "SD",    "PDB", "VSS"),   # MSD, diode leg
                  Unit(leg,  "xso", "SO",    "PDB", "VSS"),   # MSO, output leg
                  Unit(gate, "xg",  "IBIAS", "PDB", "NG"),    # MG, mirror gate
                  Unit(gate, "xp",  "NG",    "PD",  "VSS")]   # MP, parks NG at VSS
        return units

    def cell(self) -> Cell:
        cell = Cell(self.name)
        row = Row(self.units(), bottom=["VSS", "SD", "SO", "NG", "IBIAS", "COL"],
                  top=["IBIAS", "NG", "VSS", "PDB", "PD"], supplies=("VSS",))
        box = row.draw(cell)

        outer = guardring.ring(cell, box, "ptap", "VSS")
        guardring.tie_tracks(cell, row, outer, "VSS")

        for net in ("IBIAS", "COL", "PD", "PDB"):
            row.label(cell, net, "b" if net == "IBIAS" else None)
        return cell

    def spice_params(self) -> dict:
        na, nb = self.mirror().counts
        return {"name": self.name, "wm": self.wm, "lm": self.lm, "na": na, "nb": nb,
                "wsw": self.wsw, "wg": self.wg, "lsw": self.lsw,
                "order": " ".join(self.mirror().order())}


# ---- Instances ---------------------------------------------------------------

def cells() -> dict:
    """Name -> (layout factory, template, schematic parameters)."""
    sink = ColsinkMirror()
    pmirror = Mirror("pmirror_1x2", kind="p", w=1.0, l=0.5, ratio=(1, 2), fingers=1)
    return {
        "colsink_mirror": (sink.cell,    "colsink_mirror", sink.spice_params()),
        "pmirror_1x2":    (pmirror.cell, "pmirror_1x2",    pmirror.spice_params()),
    }
