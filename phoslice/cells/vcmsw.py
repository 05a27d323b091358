# ==============================================================================
# vcmsw.py
# NMOS switches from each top plate to VCM
# ==============================================================================
from __future__ import annotations

from phoslice.primitives.tgate import NSwitch

# Each switch is sized for about 4 ns with its top plate at ss_cold (308 uS/um at VCM
# 0.3 V and VDD 1.08 V). Below 0.15 um the floor is the kit's least width, and those
# switches are bare, so that they add the least capacitance to the small top plates.
# TOP4 to TOP7 take more: at DONE every bottom plate goes to VSS while the VCM switches
# hold the joined top plates, and with 0.15 to 1.0 um they dipped to -0.355 V at tt.

SIZES = {
    #  top plate: (W um, fingers, bare)
    0: (0.15, 1, True),
    1: (0.15, 1, True),
    2: (0.15, 1, True),
    3: (0.15, 1, True),
    4: (0.30, 1, True),
    5: (0.50, 1, False),
    6: (1.00, 1, False),
    7: (1.00, 2, False),
}


def switch(top: int) -> NSwitch:
    if top not in SIZES:
        raise ValueError(f"no VCM switch for TOP{top}")
    w, fingers, bare = SIZES[top]
    return NSwitch(f"vcmsw_top{top}", w=w, n=fingers, bare=bare)


RINGS = {f"vcmsw_top{top}": {"ptap": 1} for top in SIZES}


def cells() -> dict:
    """Name -> (layout factory, template, schematic parameters)."""
    out = {}
    for top in SIZES:
        sw = switch(top)
        out[sw.name] = (sw.cell, "vcmsw", sw.spice_params())
    return out
