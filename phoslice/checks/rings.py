"""Guard-ring closure check on the built GDS (KLayout Python).

Tap diffusion of IHP SG13G2 is Activ (1/0) that no GatPoly (5/0) crosses: with pSD
(14/0) outside NWell (31/0) it is a ptap, inside NWell without pSD an ntap. Each merged
piece of tap diffusion that is not a plain rectangle is meant as a guard ring, and must
be one closed loop: one polygon with exactly one hole. A thin piece with no hole is an
open ring; the check names each gap, the stretch of the piece's bounding band that it
does not cover, by its centre in um. Contacts (Cont, 6/0) must run all round: no stretch
of a ring lies farther than PITCH / 2 from a contact, so no run of the loop longer than
PITCH goes uncontacted. With expect = {"ptap": n, "ntap": m}, the count of closed rings
of each kind must be that.

    python3 -m phoslice.checks.rings [--build DIR] [CELL ...]

checks DIR/gds/CELL.gds of every cell that phoslice.primitives.guardring.RINGS lists
(or of the cells named) and exits non-zero on any problem, or on a missing or
unreadable GDS.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from phoslice.checks.layout import LayoutError, read_top

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

PITCH = 1.0          # um: the longest run of a ring without a contact
THIN = 0.25          # a piece whose mean width is under THIN x its smaller side is thin


class RingError(LayoutError):
    """The GDS could not be read or holds no cell to check."""


def _read(gds: Path, cell: str | None):
    try:
        return read_top(gds, cell)
    except LayoutError as e:
        raise RingError(str(e)) from e


def _region(ly, top, lp) -> db.Region:
    li = ly.find_layer(*lp)
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def _um(ly, p: db.Point) -> str:
    return f"({p.x * ly.dbu:.2f}, {p.y * ly.dbu:.2f})"


def taps(gds: Path, cell: str | None = None):
    """(layout, {"ptap": Region, "ntap": Region}, contacts) of the cell."""
    ly, top = _read(gds, cell)
    activ = _region(ly, top, ACTIV)
    if activ.is_empty():
        raise RingError(f"{gds}: no Activ in {top.name}")
    tap = activ.not_interacting(_region(ly, top, GATPOLY))
    psd, nwell = _region(ly, top, PSD), _region(ly, top, NWELL)
    kinds = {"ptap": (tap & psd) - nwell, "ntap": (tap & nwell) - psd}
    return ly, kinds, _region(ly, top, CONT)


def check_rings(gds: Path, cell: str | None = None, expect: dict | None = None,
                pitch: float = PITCH) -> list[str]:
    """Problems with the guard rings of a cell; empty when every ring is clean."""
    ly, kinds, cont = taps(gds, cell)
    d = int(round(pitch / 2 / ly.dbu))
    problems = []
    closed = {"ptap": 0, "ntap": 0}
    for kind, reg in kinds.items():
        for poly in reg.merged().each():
            box = poly.bbox()
            if poly.holes() == 0:
                if poly.is_box():
                    continue        # a plain tap strip, no ring
                area, perim = poly.area(), poly.perimeter()
                t = 2 * area / perim
                if t > THIN * min(box.width(), box.height()):
                    continue        # a solid tap, not thin enough to be a ring
                band = db.Region(box) - db.Region(box.enlarged(-int(t), -int(t)))
                gaps = [g for g in (band - db.Region(poly)).merged().each() if g.area() > t * t]
                where = ", ".join(_um(ly, g.bbox().center()) for g in gaps) or "unknown"
                problems.append(f"{kind} ring open at {_um(ly, box.center())}: "
                                f"gap at {where}")
                continue
            if poly.holes() > 1:
                problems.append(f"{kind} ring at {_um(ly, box.center())}: {poly.holes()} holes, "
                                "not one closed loop")
                continue
            closed[kind] += 1
            ring = db.Region(poly)
            inside = cont & ring
            if inside.is_empty():
                problems.append(f"{kind} ring at {_um(ly, box.center())}: no contact")
                continue
            bare = (ring - inside.sized(d)).merged()
            for piece in bare.each():
                b = piece.bbox()
                if max(b.width(), b.height()) * ly.dbu < 0.05:
                    continue
                run = (max(b.width(), b.height()) + 2 * d) * ly.dbu
                problems.append(f"{kind} ring at {_um(ly, box.center())}: no contact over about "
                                f"{run:.2f} um at {_um(ly, b.center())} (pitch {pitch} um)")
    for kind, n in (expect or {}).items():
        if closed.get(kind, 0) != n:
            problems.append(f"{n} closed {kind} ring(s) expected, {closed.get(kind, 0)} found")
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    from phoslice.primitives.guardring import RINGS
    names = a.cells or list(RINGS)
    bad = 0
    for name in names:
        gds = Path(a.build) / "gds" / f"{name}.gds"
        try:
            probs = check_rings(gds, expect=RINGS.get(name))
        except RingError as e:
            probs = [str(e)]
        for p in probs:
            print(f"{name}: {p}")
        if probs:
            bad += 1
        else:
            rings = ", ".join(f"{n} {k}" for k, n in RINGS.get(name, {}).items())
            print(f"{name}: guard rings closed and contacted all round ({rings})")
    print("rings: FAIL" if bad else "rings: PASS")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
