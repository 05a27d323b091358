"""The study behind the reference's abstract and Figs. 13 to 17: missing codes, accuracy
(eq. 14) and peak DNL and INL of the 10-bit converter against redundant steps, unit
mismatch, comparator input capacitance and top-plate switch capacitance.

Mismatch: every unit Cu (1 + e), e ~ N(0, sigma^2) (the reference, eq. 7); the
reference's "mismatch ratio" is e_max = 3 sigma (section IV; Table 1 is in e_max).
Sample k of a run draws its capacitors from numpy.random.default_rng([seed, k]), so
every redundant-step count sees the same capacitor sets.
"""
from __future__ import annotations

import math

import numpy as np

from . import adc
from . import array as arr
from . import linearity

SEED = 1


def accuracy(lin: linearity.Linearity, n: int, vref: float = 1.0) -> tuple[float, float]:
    """Eq. (14), read as Accuracy = -log2(Error_MAX / VREF): Error_MAX is the largest
    distance between an ideal transition level k VREF / 2^n and the converter's, a
    transition outside the sweep taken at the sweep's end. Returns (bits, Error_MAX in
    LSB); bits is capped at n (Error_MAX <= 1 LSB reads as n bits)."""
    K = 2 ** n - 1
    T = lin.T.copy()
    inside = np.flatnonzero(np.isfinite(T))
    T[: inside[0]] = 0.0
    T[inside[-1] + 1:] = vref
    ideal = np.arange(1, K + 1) * vref / 2 ** n
    e = float(np.max(np.abs(T - ideal)) / (vref / 2 ** n))
    bits = n if e <= 1.0 else n - math.log2(e)
    return bits, e


def run(n, r, caps=None, c_in=0.0, c_sw=0.0, model="charge", points_per_lsb=16):
    """One converter: returns dict(missing, dnl_peak, inl_peak, acc_bits, err_lsb)."""
    w, vw = arr.weights_from_caps(n, caps, arr.node_parasitics(n, c_in, c_sw), model)
    lin, _, _ = adc.linearity_from_weights(w, n=n, r=r, points_per_lsb=points_per_lsb,
                                           vin_weight=vw)
    bits, e = accuracy(lin, n)
    return dict(missing=lin.missing_codes, dnl_peak=lin.dnl_peak, inl_peak=lin.inl_peak,
                acc_bits=bits, err_lsb=e, lin=lin)


def mismatch(n, rs, sigma, samples, seed=SEED, points_per_lsb=16):
    """Per r: arrays over samples of missing, dnl_peak, inl_peak, acc_bits, err_lsb."""
    out = {r: {k: [] for k in ("missing", "dnl_peak", "inl_peak", "acc_bits", "err_lsb")}
           for r in rs}
    for k in range(samples):
        caps = arr.mismatched_caps(n, sigma, np.random.default_rng([seed, k]))
        for r in rs:
            res = run(n, r, caps, points_per_lsb=points_per_lsb)
            for key in out[r]:
                out[r][key].append(res[key])
    return {r: {k: np.array(v) for k, v in d.items()} for r, d in out.items()}


def parasitic(n, rs, values, kind, model="dilute"):
    """No mismatch; kind "c_in" (comparator input, Cu) or "c_sw" (each top-plate switch
    terminal, Cu). Returns {r: {value: run dict}}."""
    out = {}
    for r in rs:
        out[r] = {}
        for v in values:
            kw = {kind: v}
            out[r][v] = run(n, r, None, model=model, **kw)
    return out
