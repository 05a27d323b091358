"""Own layout checks on the built GDS (KLayout Python).

Dummy ring: the MIM units of a capacitor array lie on a grid; the array's size demands
one dummy unit at every position of the grid's outer ring. The check reads every MIM
shape of the cell, infers the grid, compares its size with the size that the array's
parameters demand, and names every ring position that holds no unit.

    python3 -m phoslice.checks.layout [--build DIR]

runs every check of the project's cells on DIR/gds and exits non-zero on any problem.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

MIM_LAYER = (36, 0)     # IHP SG13G2 MIM


class LayoutError(Exception):
    """The layout could not be read or does not hold what the check needs."""


def read_top(gds: Path, cell: str | None = None):
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"{gds}: no such GDS")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise LayoutError(f"{gds}: unreadable GDS: {e}") from e
    if cell is None:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{gds}: {len(tops)} top cells; name one")
        top = tops[0]
    else:
        top = ly.cell(cell)
        if top is None:
            raise LayoutError(f"{gds}: no cell {cell}")
    return ly, top


def mim_centres(gds: Path, cell: str | None = None) -> list[tuple[float, float]]:
    ly, top = read_top(gds, cell)
    li = ly.find_layer(*MIM_LAYER)
    if li is None:
        raise LayoutError(f"{gds}: no MIM layer {MIM_LAYER}")
    reg = db.Region(top.begin_shapes_rec(li)).merged()
    out = [(p.bbox().center().x * ly.dbu, p.bbox().center().y * ly.dbu) for p in reg.each()]
    if not out:
        raise LayoutError(f"{gds}: no MIM shape in {top.name}")
    return out


def _axis(values: list[float], pitch: float, what: str) -> dict[float, int]:
    """Map each coordinate to its grid index; every value must lie on the pitch."""
    lo = min(values)
    idx = {}
    for v in values:
        k = (v - lo) / pitch
        if abs(k - round(k)) > 0.01:
            raise LayoutError(f"a MIM at {what} = {v:.3f} um is off the {pitch} um grid")
        idx[v] = int(round(k))
    return idx


def check_dummy_ring(gds: Path, cols: int, rows: int, pitch_x: float, pitch_y: float,
                     cell: str | None = None) -> list[str]:
    """Problems with the dummy ring of a cols x rows unit grid; empty when clean."""
    pts = mim_centres(gds, cell)
    ix = _axis([p[0] for p in pts], pitch_x, "x")
    iy = _axis([p[1] for p in pts], pitch_y, "y")
    x0, y0 = min(p[0] for p in pts), min(p[1] for p in pts)
    occupied = {(ix[x], iy[y]) for x, y in pts}
    problems = []
    ncols = max(i for i, _ in occupied) + 1
    nrows = max(j for _, j in occupied) + 1
    if (ncols, nrows) != (cols, rows):
        problems.append(f"unit grid is {ncols} x {nrows}; the array demands {cols} x {rows}")
    ring = [(i, j) for j in range(rows) for i in range(cols)
            if i in (0, cols - 1) or j in (0, rows - 1)]
    missing = [(i, j) for i, j in ring if (i, j) not in occupied]
    found = len(ring) - len(missing)
    if found != len(ring) or missing:
        where = ", ".join(f"({x0 + i * pitch_x:.2f}, {y0 + j * pitch_y:.2f})" for i, j in missing[:12])
        more = f" and {len(missing) - 12} more" if len(missing) > 12 else ""
        problems.append(f"dummy ring: {found} of {len(ring)} units; missing dummy units at {where}{more}")
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    from phoslice.primitives import mim_array
    gds_dir = Path(a.build) / "gds"
    bad = 0
    arr = mim_array.CapdacArray(n=8)
    try:
        probs = check_dummy_ring(gds_dir / "capdac_array.gds", arr.grid_cols, arr.grid_rows,
                                 mim_array.PITCH_X, mim_array.PITCH_Y)
    except LayoutError as e:
        probs = [str(e)]
    for p in probs:
        print(f"capdac_array: {p}")
    bad += bool(probs)
    if not probs:
        print(f"capdac_array: dummy ring complete, {len(arr.ring)} units")
    print("check-layout: FAIL" if bad else "check-layout: PASS")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
