"""Build every cell: Magic layout (build/gds, build/mag) and schematic (build/spice).

    python3 -m phoslice.build [--build DIR] [CELL ...]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from phoslice.layout import magic, spice
from phoslice.primitives import diffpair, guardring, mim_array, mirror, tgate


def cells():
    """Each cell: name -> (layout Cell factory, template, schematic parameters)."""
    arr = mim_array.CapdacArray(n=8)
    table = {
        "mim_unit": (lambda: mim_array.mim_unit(), "mim_unit", mim_array.mim_unit_spice()),
        "capdac_array": (lambda: arr.cell(), "capdac_array", arr.spice_params()),
    }
    for mod in (mirror, diffpair, tgate, guardring):
        table.update(mod.cells())
    return table


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--build", default="build")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    table = cells()
    names = a.cells or list(table)
    for name in names:
        if name not in table:
            print(f"unknown cell {name}", file=sys.stderr)
            return 2
        make, template, params = table[name]
        spice.render(template, params, Path(a.build))
        gds = magic.run(make(), Path(a.build))
        print(f"{name}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
