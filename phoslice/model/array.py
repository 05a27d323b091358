"""The JS capacitor array of the reference, section II.2 (Figs. 3 and 4, eq. 2) and
section III.2 (Fig. 7, C-1L and C-1R).

An n-bit array has 2^n Cu in all:

- C-1L and C-1R, one Cu each, on TOP0 with the comparator;
- sections i = 1 .. n-1 of 2^i Cu each, each on its own top plate TOPi, joined to
  TOP(i-1) by the series switch Spi.

Section i holds i bottom-plate groups; group j (j = 0 .. i-1) follows line b_j:
2^(i-1-j) Cu for j < i-1 and 2 Cu for j = i-1 (eq. 2: the left-most capacitor of a
section has its own switch pair, the others share the lines of the earlier bits).
Section 1 is one group of 2 Cu. For n = 8 that is 30 groups: C-1L, C-1R, then
S1.g0, S2.g0, S2.g1, S3.g0 .. S3.g2, ..., S7.g0 .. S7.g6, in that order (the order
of every group vector in this package).

A connectivity x (x = 0 .. n-1) is the top-plate state with Sp1 .. Spx closed and
the rest open: sections 0 .. x on TOP0 (section 0 is C-1L and C-1R), total
2^(x+1) Cu. Step B0 uses x = 0, B1 x = 1, Rx and Bx use x.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

VSS, VREF, VIN = 0, 1, 2
DRIVE_NAMES = {VSS: "VSS", VREF: "VREF", VIN: "VIN"}


@dataclass(frozen=True)
class Group:
    index: int      # position in a group vector
    name: str       # "C-1L", "C-1R", "S3.g1"
    section: int    # 0 for C-1L and C-1R, else 1 .. n-1
    line: int       # line b_j it follows; -1 for C-1L, -2 for C-1R
    units: int      # Cu


def groups(n: int) -> tuple[Group, ...]:
    """Bottom-plate groups of the n-bit array, in vector order."""
    if n < 2:
        raise ValueError(f"n = {n}: the array needs at least 2 bits")
    out = [Group(0, "C-1L", 0, -1, 1), Group(1, "C-1R", 0, -2, 1)]
    for i in range(1, n):
        for j in range(i):
            units = 2 ** (i - 1 - j) if j < i - 1 else 2
            out.append(Group(len(out), f"S{i}.g{j}", i, j, units))
    return tuple(out)


def n_groups(n: int) -> int:
    return 2 + n * (n - 1) // 2


def unit_counts(n: int) -> np.ndarray:
    """Cu of every group, shape (G,)."""
    return np.array([g.units for g in groups(n)], dtype=float)


def section_of(n: int) -> np.ndarray:
    return np.array([g.section for g in groups(n)], dtype=int)


def line_of(n: int) -> np.ndarray:
    return np.array([g.line for g in groups(n)], dtype=int)


def mismatched_caps(n: int, sigma: float, rng: np.random.Generator) -> np.ndarray:
    """Group capacitances in Cu with unit mismatch: every unit is Cu (1 + e), e ~ N(0,
    sigma^2), independent (the reference, section IV, eqs. 7 and 8); a group of N units
    is drawn unit by unit and summed."""
    u = unit_counts(n).astype(int)
    e = rng.normal(0.0, sigma, size=int(u.sum()))
    edges = np.concatenate([[0], np.cumsum(u)])
    return np.array([u[k] + e[edges[k]:edges[k + 1]].sum() for k in range(len(u))])


def node_parasitics(n: int, c_in: float = 0.0, c_sw: float = 0.0) -> np.ndarray:
    """Capacitance from each top plate TOP0 .. TOP(n-1) to a fixed node, in Cu.
    c_in: comparator input, on TOP0. c_sw: each top-plate switch Spi puts c_sw on each of
    its two terminals (TOP(i-1) and TOPi)."""
    cp = np.zeros(n)
    cp[0] += c_in
    for i in range(1, n):
        cp[i - 1] += c_sw
        cp[i] += c_sw
    return cp


def weights_from_caps(n: int, caps=None, c_top=None, model: str = "charge"):
    """Per-connectivity group weights at TOP0 from capacitances (in Cu or farads).

    Returns (weights, vin_weight): weights shape (n, G), weights[x, g] =
    C_g / (C_conn(x) + Cp_conn(x)) for a group on TOP0 .. TOPx, 0 otherwise; vin_weight
    shape (n,).

    model "charge": bottom-plate sampling with every top plate sampled to VCM, the
    slice's scheme (architecture.md section 2). Charge conservation gives
    V(TOP0) - VCM = sum_g w_g (V_g - VIN), so vin_weight = sum_g w_g, and a linear
    capacitance from a top plate to a fixed node scales V(TOP0) - VCM without changing
    its sign: it changes no decision.

    model "dilute": the reference's eq. (1) with the parasitic added to C_tot,
    V_out = -VIN + C_H / (C_tot + C_p) VREF, so vin_weight = 1. This is the reading under
    which the reference's Figs. 13, 16 and 17 show errors from the comparator input
    capacitance and the top-plate switch capacitance.
    """
    if caps is None:
        caps = unit_counts(n)
    caps = np.asarray(caps, dtype=float)
    G = n_groups(n)
    if caps.shape != (G,):
        raise ValueError(f"caps has shape {caps.shape}, expected ({G},)")
    if c_top is None:
        c_top = np.zeros(n)
    c_top = np.asarray(c_top, dtype=float)
    if c_top.shape != (n,):
        raise ValueError(f"c_top has shape {c_top.shape}, expected ({n},)")
    sec = section_of(n)
    w = np.zeros((n, G))
    for x in range(n):
        on = sec <= x
        total = caps[on].sum() + c_top[: x + 1].sum()
        w[x, on] = caps[on] / total
    if model == "charge":
        vin_w = w.sum(axis=1)
    elif model == "dilute":
        vin_w = np.ones(n)
    else:
        raise ValueError(f"model {model!r}: expected 'charge' or 'dilute'")
    return w, vin_w
