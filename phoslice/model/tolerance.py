"""Mismatch tolerance of the reference, section IV (eqs. 12 and 13, Table 1).

e_max^(i-1) = MIN over H of 2^i / (sqrt(H) 2^n - (sqrt(H) - sqrt(2^i - H)) (H 2^(n-i) + 1))

is the largest unit mismatch (3 sigma) at which Step (i-1) of the binary search, total
capacitance 2^i Cu, errs by less than 1/2^n with 99.7 % confidence. H runs over the
numerators that the step compares with: the odd numbers 1, 3, .., 2^i - 1 (every node
of a binary step is (2k+1)/2^i, the reference, section III.1).

Row mapping of Table 1. With r redundant steps the search is B0, B1, R2, B2, ..,
R(r+1), B(r+1), then binary steps. A decision up to B(r) can still be corrected by a
later redundant step; B(r+1) and every later step cannot, and B(r+1) is the least
reliable of them (total capacitance 2^(r+2) Cu, the smallest). So the row "r steps"
is e_max at Step B(r+1), i = r + 2.
"""
from __future__ import annotations

import math

# the reference, Table 1: TABLE1[n][r] (n-bit ADC, r redundant steps)
TABLE1 = {
    5: {1: 0.1290, 2: 0.1778, 3: 0.2501},
    6: {1: 0.0648, 2: 0.0891, 3: 0.1252, 4: 0.1778},
    7: {1: 0.0325, 2: 0.0446, 3: 0.0626, 4: 0.0884, 5: 0.1250},
    8: {1: 0.0163, 2: 0.0223, 3: 0.0313, 4: 0.0442, 5: 0.0625, 6: 0.0884},
    9: {1: 0.0081, 2: 0.0112, 3: 0.0157, 4: 0.0221, 5: 0.0313, 6: 0.0332, 7: 0.0624},
    10: {1: 0.0041, 2: 0.0056, 3: 0.0078, 4: 0.0111, 5: 0.0156, 6: 0.0221, 7: 0.0313,
         8: 0.0442},
}


def bound(n: int, i: int, H: int) -> float:
    """Right-hand side of eq. (12) for one numerator H; inf where the denominator is
    not positive (no constraint)."""
    den = math.sqrt(H) * 2 ** n - (math.sqrt(H) - math.sqrt(2 ** i - H)) * (H * 2 ** (n - i) + 1)
    return 2 ** i / den if den > 0 else math.inf


def e_max_step(n: int, i: int) -> tuple[float, int]:
    """Eq. (13): (e_max at Step (i-1), the numerator H that sets it)."""
    if not 1 <= i <= n:
        raise ValueError(f"i = {i}: need 1 <= i <= n = {n}")
    best = min((bound(n, i, H), H) for H in range(1, 2 ** i, 2))
    return best


def e_max(n: int, r: int) -> float:
    """Table 1 entry: n bits, r redundant steps (1 <= r <= n-2)."""
    if not 1 <= r <= n - 2:
        raise ValueError(f"r = {r}: need 1 <= r <= n-2")
    return e_max_step(n, r + 2)[0]


def table1() -> list[dict]:
    """Every entry of Table 1, computed, with the reference's value and the relative
    difference."""
    out = []
    for n, row in TABLE1.items():
        for r, ref in row.items():
            val, H = e_max_step(n, r + 2)
            out.append(dict(n=n, r=r, step=f"B{r + 1}", i=r + 2, H=H, computed=val,
                            reference=ref, rel=(val - ref) / ref))
    return out
