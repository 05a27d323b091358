"""Capacitor-switching energy, the "C-level simulator" of the reference, section V.1.

A switched-capacitor network: every bottom-plate group is a capacitor between a top
plate (a node) and a driven bottom plate (VSS, VREF or VIN); top plates float during
conversion and join by the series switches; each isolated set of joined top plates
keeps its charge. At every transition the top-plate voltages follow from charge
conservation, and the charge that each source delivers into the bottom plates it drives
is C (dV_bottom - dV_top). Energy drawn from VREF = VREF x that charge, summed from the
sampled state (every bottom plate at VIN, every top plate at VCM) to the state of the
last comparison. Units: Cu VREF^2. The VIN source's energy is kept apart; it is not
DAC reference energy.

Arrays, n bits, 2^n Cu each:
- conventional [22] (the reference, section II.1, Fig. 2): 2^(n-1) .. 1 and a dummy 1;
- splitting [7, 8]: the MSB capacitor split into a copy of the rest of the array; a 1
  decision switches the main array's next capacitor up, a 0 switches the sub-array's
  capacitor of the same bit down;
- JS (r = 0) and redundant (r > 0) arrays of array.py, driven by search.py, with the
  reference's shared bottom-plate lines (unjoined="lines") or the slice's per-section
  drivers with unjoined sections held at VIN and every bottom plate reset to VSS at the
  end (unjoined="vin", architecture.md section 2).
Inputs: the centre of every code, ideal comparator.
"""
from __future__ import annotations

import numpy as np

from . import array as arr
from . import search

# the reference, Table 2, column "Normalized Average Power" (10-bit)
TABLE2 = {"conventional": 1.000, "splitting": 0.625, "js": 0.250, "redundant": 0.350}


def simulate(caps, node_of, n_nodes, transitions, vin, vref=1.0, c_node=None):
    """Energy of a sequence of states.

    caps (G,) in Cu; node_of (G,) top-plate node of each group; transitions: list of
    (drive (N, G) int8 of array.VSS/VREF/VIN, x) where nodes 0..x are joined and every
    other node floats alone; the state before the first one is the sampled state.
    Returns (e_ref (N,), e_vin (N,)) in Cu VREF^2 when vref = 1."""
    caps = np.asarray(caps, dtype=float)
    node_of = np.asarray(node_of, dtype=int)
    vin = np.asarray(vin, dtype=float)
    N, G = len(vin), len(caps)
    cp = np.zeros(n_nodes) if c_node is None else np.asarray(c_node, dtype=float)
    M = np.zeros((G, n_nodes))
    M[np.arange(G), node_of] = 1.0
    c_nodes = caps @ M
    vb = np.repeat(vin[:, None], G, axis=1)      # sampled: bottoms at VIN
    vt_node = np.zeros((N, n_nodes))             # tops at VCM = 0
    q = -(caps * vb) @ M                         # node charge, top side
    e_ref = np.zeros(N)
    e_vin = np.zeros(N)
    for drive, x in transitions:
        drive = np.asarray(drive)
        vb_new = np.where(drive == arr.VREF, vref, np.where(drive == arr.VIN, vin[:, None], 0.0))
        cv = (caps * vb_new) @ M                 # sum C_g V_g per node
        vt_new = (q + cv) / (c_nodes + cp)       # every node alone
        j = slice(0, x + 1)
        vt_new[:, j] = ((q[:, j].sum(1) + cv[:, j].sum(1)) /
                        (c_nodes[j].sum() + cp[j].sum()))[:, None]
        vt_old_g = vt_node[:, node_of]
        vt_new_g = vt_new[:, node_of]
        dq = caps * ((vb_new - vt_new_g) - (vb - vt_old_g))
        e_ref += vref * np.where(drive == arr.VREF, dq, 0.0).sum(1)
        e_vin += vin * np.where(drive == arr.VIN, dq, 0.0).sum(1)
        q = (caps * (vt_new_g - vb_new)) @ M + cp * vt_new
        vb, vt_node = vb_new, vt_new
    return e_ref, e_vin


def code_centres(n: int) -> np.ndarray:
    return (np.arange(2 ** n) + 0.5) / 2 ** n


def conventional(n: int, vin=None):
    vin = code_centres(n) if vin is None else np.asarray(vin)
    code = np.floor(vin * 2 ** n).astype(np.int64)
    N = len(vin)
    caps = np.array([2.0 ** (n - 1 - k) for k in range(n)] + [1.0])
    bits = (code[:, None] >> np.arange(n - 1, -1, -1)) & 1
    trans = []
    for k in range(n):
        dr = np.zeros((N, n + 1), dtype=np.int8)
        dr[:, :k] = np.where(bits[:, :k] == 1, arr.VREF, arr.VSS)
        dr[:, k] = arr.VREF
        trans.append((dr, 0))
    return simulate(caps, np.zeros(n + 1, dtype=int), 1, trans, vin)


def splitting(n: int, vin=None):
    vin = code_centres(n) if vin is None else np.asarray(vin)
    code = np.floor(vin * 2 ** n).astype(np.int64)
    N = len(vin)
    # main: bits 1..n-1 then dummy; sub: bits 1..n-1 then its unit
    caps = np.array([2.0 ** (n - 1 - i) for i in range(1, n)] + [1.0]
                    + [2.0 ** (n - 1 - i) for i in range(1, n)] + [1.0])
    m = n  # sub-array starts at index n
    bits = (code[:, None] >> np.arange(n - 1, -1, -1)) & 1
    dr = np.zeros((N, 2 * n), dtype=np.int8)
    dr[:, m:] = arr.VREF
    trans = [(dr.copy(), 0)]
    for k in range(1, n):
        d = bits[:, k - 1]
        dr[:, k - 1] = np.where(d == 1, arr.VREF, arr.VSS)
        dr[:, m + k - 1] = np.where(d == 1, arr.VREF, arr.VSS)
        trans.append((dr.copy(), 0))
    return simulate(caps, np.zeros(2 * n, dtype=int), 1, trans, vin)


def js_array(n: int, r: int, unjoined: str = "lines", vin=None, caps=None, reset=None):
    """JS (r = 0) or redundant (r > 0) array, ideal comparator unless caps are given
    (then the comparator sees those caps by charge conservation). reset: append the
    transition of every bottom plate to VSS after the last comparison (default: with the
    slice's drive); it draws nothing from VREF."""
    vin = code_centres(n) if vin is None else np.asarray(vin)
    c = arr.unit_counts(n) if caps is None else np.asarray(caps, dtype=float)
    cmp = search.ideal() if caps is None else search.weighted(*arr.weights_from_caps(n, c))
    rec = search.convert(n, r, vin, cmp)
    trans = [(rec.node(s).drive(unjoined), st.x) for s, st in enumerate(rec.steps)]
    if reset is None:
        reset = unjoined == "vin"
    if reset:
        trans.append((np.zeros_like(trans[-1][0]), n - 1))
    return simulate(c, arr.section_of(n), n, trans, vin)


def table(n: int, r: int | None = None, unjoined: str = "lines") -> dict:
    """Average VREF energy of the four arrays (Cu VREF^2) and normalised to the
    conventional. r defaults to n-2."""
    r = n - 2 if r is None else r
    e = {"conventional": conventional(n)[0].mean(),
         "splitting": splitting(n)[0].mean(),
         "js": js_array(n, 0, unjoined)[0].mean(),
         "redundant": js_array(n, r, unjoined)[0].mean()}
    return {k: dict(e_cu=v, norm=v / e["conventional"]) for k, v in e.items()}
