"""Entry points for the linearity command: convert a dense sweep with given capacitor
weights, take DNL, INL and missing codes, and the DAC energy ratio.

Group order of every vector (8 bits, 30 groups; array.groups(8) names them):
C-1L, C-1R, S1.g0, S2.g0, S2.g1, S3.g0, S3.g1, S3.g2, ..., S7.g0 .. S7.g6.
Group S_i.g_j follows line b_j: 2^(i-1-j) Cu for j < i-1, 2 Cu for j = i-1.

Connectivity x (row x of a weights matrix, x = 0 .. 7): Sp1 .. Spx closed, the rest
open; steps B0 -> 0, B1 -> 1, Rx and Bx -> x.

weights[x, g]: the change of V(TOP0) - VCM per volt on group g, with every other group
and VIN held, at connectivity x. By charge conservation
V(TOP0) - VCM = sum_g weights[x, g] (V_g - VIN), so the VIN weight defaults to the
row sum; pass vin_weight to give it apart. Groups not joined (sections above x) stay
at VIN during the step and their weights, if any, multiply VIN - VIN = 0.
"""
from __future__ import annotations

import numpy as np

from . import energy, linearity, search


def codes_from_weights(weights, vin, n: int = 8, r: int = 6, vref: float = 1.0,
                       vin_weight=None, offset=None) -> np.ndarray:
    """Codes of the inputs vin (volts) for per-connectivity group weights.

    weights: (n, G) array, G = 2 + n(n-1)/2 (30 for n = 8); vin_weight: (n,) or None
    (row sums); offset: (n,) volts added to V(TOP0) - VCM at each connectivity, or None.
    Decision 1 when V(TOP0) - VCM < 0 (VIN above the node)."""
    cmp = search.weighted(weights, vin_weight, vref=vref, offset=offset)
    return search.convert(n, r, vin, cmp, record=False)


def linearity_from_weights(weights, n: int = 8, r: int = 6, points_per_lsb: int = 16,
                           vref: float = 1.0, vin_weight=None, offset=None):
    """Convert a uniform sweep of points_per_lsb points a LSB over 0 .. vref and return
    (Linearity, vin, codes). Linearity has dnl_peak, inl_peak (LSB, endpoint fit) and
    missing (list of missing codes); linearity.meets(result, dnl_bar, inl_bar) applies
    the bars."""
    if points_per_lsb < 2:
        raise ValueError("points_per_lsb must be at least 2")
    vin = linearity.sweep(n, points_per_lsb, vref)
    codes = codes_from_weights(weights, vin, n, r, vref, vin_weight, offset)
    return linearity.from_sweep(vin, codes, n), vin, codes


def caps_from_weights(weights) -> np.ndarray:
    """Relative group capacitances from the all-joined row (weights[n-1]), scaled to
    sum 2^n: the input of dac_energy_ratio when only weights are at hand."""
    w = np.asarray(weights, dtype=float)
    n = w.shape[0]
    c = w[n - 1]
    return c / c.sum() * 2 ** n


def dac_energy_ratio(caps, n: int = 8, r: int = 6, unjoined: str = "vin") -> float:
    """Average VREF energy over every code of the array with group capacitances caps
    (any unit), the comparator seeing the same caps, against a conventional array of the
    same total capacitance (energy.conventional scaled by sum(caps) / 2^n).
    unjoined "vin" is the slice's drive (architecture.md section 2)."""
    caps = np.asarray(caps, dtype=float)
    scale = 2 ** n / caps.sum()
    e = energy.js_array(n, r, unjoined, caps=caps * scale)[0].mean()
    return float(e / energy.conventional(n)[0].mean())
