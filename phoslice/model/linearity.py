"""DNL, INL (endpoint fit) and missing codes from code transition levels.

transition_levels(vin, codes, n_bits): transition levels T[k], k = 1 .. 2^n - 1, from a
uniform ascending input sweep by code density: T[k] = vin[0] - step/2 + step x (number
of samples with code < k). For a monotonic curve that is the midpoint between the last
sample below code k and the first at or above it; a non-monotonic curve is counted the
same way (a code's width is the number of samples that give it).

linearity(T, n_bits): LSB from the endpoint fit through the first and the last
transition inside the sweep; DNL[c] = (T[c+1] - T[c]) / LSB - 1 for c = 1 .. 2^n - 2;
INL[k] = (T[k] - T[k0]) / LSB - (k - k0). A code of zero width is missing and has DNL
-1; an end code that the sweep never shows is missing too. Peaks are the larger
magnitude of the most positive and the most negative value.

meets(result, dnl_max_lsb, inl_max_lsb): both peaks at or below their bars. The bars
are arguments; this module holds no limit.

A garbled or empty transfer curve raises ValueError: empty or unequal lengths,
non-finite values, an input that does not ascend in equal steps, codes that are not
integers in 0 .. 2^n - 1, a single code, or fewer than 2 samples a LSB.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass
class Linearity:
    n_bits: int
    T: np.ndarray            # (2^n - 1,) transition levels, NaN outside the sweep
    lsb: float               # endpoint-fit LSB, input units
    dnl: np.ndarray          # (2^n - 2,) codes 1 .. 2^n - 2, LSB
    inl: np.ndarray          # (2^n - 1,) transitions 1 .. 2^n - 1, LSB, NaN outside
    dnl_peak: float          # LSB, magnitude
    inl_peak: float
    missing: list            # missing codes

    @property
    def missing_codes(self) -> int:
        return len(self.missing)


def peak(values) -> float:
    """Larger magnitude of the most positive and the most negative value."""
    v = np.asarray(values, dtype=float)
    v = v[np.isfinite(v)]
    if v.size == 0:
        raise ValueError("no finite value to take a peak of")
    return float(max(abs(v.max()), abs(v.min())))


def _check_sweep(vin, codes, n_bits):
    vin = np.asarray(vin, dtype=float)
    c = np.asarray(codes)
    if vin.ndim != 1 or c.ndim != 1:
        raise ValueError("vin and codes must be one-dimensional")
    if vin.size == 0 or c.size == 0:
        raise ValueError("empty transfer curve")
    if vin.size != c.size:
        raise ValueError(f"{vin.size} inputs against {c.size} codes")
    if not np.all(np.isfinite(vin)):
        raise ValueError("non-finite input value")
    cf = c.astype(float)
    if not np.all(np.isfinite(cf)) or np.any(cf != np.round(cf)):
        raise ValueError("codes must be integers")
    c = cf.astype(np.int64)
    if c.min() < 0 or c.max() > 2 ** n_bits - 1:
        raise ValueError(f"code outside 0 .. {2 ** n_bits - 1}")
    if vin.size < 2:
        raise ValueError("a transfer curve needs at least two samples")
    dv = np.diff(vin)
    step = (vin[-1] - vin[0]) / (vin.size - 1)
    if not step > 0 or np.any(dv <= 0) or np.max(np.abs(dv - step)) > 1e-6 * step:
        raise ValueError("input must ascend in equal steps")
    if c.min() == c.max():
        raise ValueError("transfer curve shows a single code")
    if vin.size < 2 * (2 ** n_bits):
        raise ValueError(f"{vin.size} samples: fewer than 2 a LSB for {n_bits} bits")
    return vin, c, step


def transition_levels(vin, codes, n_bits: int) -> np.ndarray:
    """T[k-1] = transition level k (k = 1 .. 2^n - 1); NaN where the transition lies
    outside the sweep (every sample above, or every sample below, code k)."""
    vin, c, step = _check_sweep(vin, codes, n_bits)
    counts = np.bincount(c, minlength=2 ** n_bits)
    below = np.cumsum(counts)[:-1]          # samples with code < k, k = 1 .. 2^n-1
    T = vin[0] - step / 2 + step * below
    T = np.where((below == 0) | (below == vin.size), np.nan, T)
    return T


def linearity(T, n_bits: int) -> Linearity:
    T = np.asarray(T, dtype=float)
    K = 2 ** n_bits - 1
    if T.shape != (K,):
        raise ValueError(f"{T.shape} transition levels, expected ({K},)")
    inside = np.flatnonzero(np.isfinite(T))
    if inside.size < 2:
        raise ValueError("fewer than two transitions inside the sweep")
    k0, k1 = inside[0], inside[-1]
    if np.any(np.diff(T[k0:k1 + 1]) < 0) or not np.all(np.isfinite(T[k0:k1 + 1])):
        raise ValueError("transition levels must not descend")
    lsb = (T[k1] - T[k0]) / (k1 - k0)
    if not lsb > 0:
        raise ValueError("endpoint fit has no positive LSB")
    dnl = (T[1:] - T[:-1]) / lsb - 1.0       # dnl[c-1]: code c, edges T[c-1], T[c]
    zero = [int(t) + 1 for t in np.flatnonzero(T[1:] == T[:-1])]
    low = list(range(0, k0))                 # never shown: every sample above them
    high = list(range(k1 + 2, K + 1))        # never shown: every sample below them
    missing = sorted(set(low + zero + high))
    for c in missing:
        if 1 <= c <= K - 1:
            dnl[c - 1] = -1.0
    inl = (T - T[k0]) / lsb - (np.arange(K) - k0)
    return Linearity(n_bits, T, float(lsb), dnl, inl, peak(dnl), peak(inl), missing)


def from_sweep(vin, codes, n_bits: int) -> Linearity:
    return linearity(transition_levels(vin, codes, n_bits), n_bits)


def meets(result: Linearity, dnl_max_lsb: float, inl_max_lsb: float) -> bool:
    """True when both peaks are at or below their bars."""
    for name, v in (("dnl_max_lsb", dnl_max_lsb), ("inl_max_lsb", inl_max_lsb)):
        if v is None or not np.isfinite(v) or v <= 0:
            raise ValueError(f"{name} = {v!r}: need a positive bar")
    return bool(result.dnl_peak <= dnl_max_lsb and result.inl_peak <= inl_max_lsb)


def sweep(n_bits: int, points_per_lsb: int = 16, vref: float = 1.0, margin_lsb: float = 0.0):
    """Uniform input sweep over the full scale, points_per_lsb a LSB, sample centres."""
    N = 2 ** n_bits * points_per_lsb
    step = vref / N
    m = int(round(margin_lsb * points_per_lsb))
    return (np.arange(-m, N + m) + 0.5) * step
