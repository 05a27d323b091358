"""Second method for the converter: a scalar conversion written straight from eqs. (3)
and (4) and the group list, with V(TOP0) - VCM = sum over joined groups of
C_g (V_g - VIN) / C_joined, and transition levels by bisection on the input.

It shares no code with search.convert beyond the step plan and the group list."""
from __future__ import annotations

import numpy as np

from . import array as arr
from .search import plan


def scalar_code(vin: float, caps, n: int, r: int, vref: float = 1.0) -> int:
    caps = [float(c) for c in caps]
    grp = arr.groups(n)
    steps = plan(n, r)
    lines = []            # b_0 .. b_(x-1)
    cl, cr = 0, 1
    h = 1
    decisions = []
    for st in steps:
        x = st.x
        if st.index:
            d = decisions[-1]
            if st.kind == "R":
                h = 2 * h + (2 if d else -2)
                if all(e == 0 for e in decisions):
                    h = 2
                elif all(e == 1 for e in decisions):
                    h = st.D - 2
                lines.append(d)
                cl = cr = (h - 2 * _word(lines)) // 2
                if cl not in (0, 1):
                    raise AssertionError(f"{st.name}: no C-1L/C-1R drive gives node {h}")
            elif st.after == "R":
                h = h + (1 if d else -1)
                lines = _bits((h - 1) // 2, x)
                cl, cr = 0, 1
            else:
                h = 2 * h + (1 if d else -1)
                lines.append(d)
                cl, cr = 0, 1
        if 2 * _word(lines) + cl + cr != h:
            raise AssertionError(f"{st.name}: drive gives {2 * _word(lines) + cl + cr}, node {h}")
        num = 0.0
        tot = 0.0
        for g in grp:
            if g.section > x:
                continue
            if g.line == -1:
                on = cl
            elif g.line == -2:
                on = cr
            else:
                on = lines[g.line]
            num += caps[g.index] * ((vref if on else 0.0) - vin)
            tot += caps[g.index]
        decisions.append(1 if num / tot < 0 else 0)
    return 2 * _word(lines) + decisions[-1]


def _word(bits) -> int:
    v = 0
    for b in bits:
        v = 2 * v + int(b)
    return v


def _bits(v: int, x: int) -> list:
    return [(v >> (x - 1 - j)) & 1 for j in range(x)]


def bisection_transitions(caps, n: int, r: int, vref: float = 1.0, iterations: int = 40):
    """Transition level k (k = 1 .. 2^n - 1): the input at which the code first reaches
    k, by bisection on [0, vref]; NaN when code(0) >= k or code(vref) < k."""
    lo0, hi0 = 0.0, vref
    c_lo = scalar_code(lo0, caps, n, r, vref)
    c_hi = scalar_code(hi0 * (1 - 1e-12), caps, n, r, vref)
    T = np.full(2 ** n - 1, np.nan)
    for k in range(1, 2 ** n):
        if not (c_lo < k <= c_hi):
            continue
        lo, hi = lo0, hi0
        for _ in range(iterations):
            mid = 0.5 * (lo + hi)
            if scalar_code(mid, caps, n, r, vref) >= k:
                hi = mid
            else:
                lo = mid
        T[k - 1] = 0.5 * (lo + hi)
    return T
