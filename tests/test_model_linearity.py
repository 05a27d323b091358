"""phoslice.model.linearity: DNL, INL (endpoint fit), missing codes, bars, and the
refusal of garbled or empty transfer curves."""
import numpy as np
import pytest

from phoslice.model import linearity as L

N = 4                      # 16 codes, 15 transitions
K = 2 ** N - 1


def ideal_T():
    return np.arange(1, K + 1, dtype=float)       # LSB = 1, T_k = k


def widen(T, code, by):
    """Widen code c (edges T[c-1], T[c]) by `by` LSB: every later transition but the
    last moves up, so the code before the last transition shrinks by as much and the
    endpoints stay."""
    T = T.copy()
    T[code:K - 1] += by
    return T


def test_ideal():
    r = L.linearity(ideal_T(), N)
    assert r.lsb == pytest.approx(1.0)
    assert r.dnl_peak == pytest.approx(0.0, abs=1e-12)
    assert r.inl_peak == pytest.approx(0.0, abs=1e-12)
    assert r.missing == []
    assert L.meets(r, 0.6, 1.0)


@pytest.mark.parametrize("dnl,passes", [(0.61, False), (0.59, True)])
def test_dnl_bar_edges(dnl, passes):
    # +dnl on code 5, -dnl on code 14 (the last-but-one transition is shifted back)
    T = widen(ideal_T(), 5, dnl)
    r = L.linearity(T, N)
    assert r.dnl[4] == pytest.approx(dnl)
    assert r.dnl_peak == pytest.approx(dnl)
    assert r.inl_peak == pytest.approx(dnl)
    assert L.meets(r, 0.6, 1.0) is passes


@pytest.mark.parametrize("inl,passes", [(1.01, False), (0.99, True)])
def test_inl_bar_edges(inl, passes):
    # transitions 4..11 pushed up by inl, in steps of at most 0.5 LSB so DNL stays < 0.6
    T = ideal_T()
    bump = np.zeros(K)
    bump[3:11] = inl
    bump[2] = inl / 2
    bump[11] = inl / 2
    r = L.linearity(T + bump, N)
    assert r.inl_peak == pytest.approx(inl)
    assert r.dnl_peak < 0.6
    assert L.meets(r, 0.6, 1.0) is passes


@pytest.mark.parametrize("pos,neg", [(0.3, -0.61), (0.61, -0.3)])
def test_dnl_peak_both_orders(pos, neg):
    """Peak from the larger magnitude: the negative side in one case, the positive in
    the other."""
    w = np.ones(K - 1)            # widths of codes 1 .. 14, LSB
    w[2] += pos
    w[9] += neg
    w[[5, 12]] -= (pos + neg) / 2  # keep the endpoints
    T = np.r_[1.0, 1.0 + np.cumsum(w)]
    r = L.linearity(T, N)
    assert r.lsb == pytest.approx(1.0)
    assert r.dnl.max() == pytest.approx(pos)
    assert r.dnl.min() == pytest.approx(neg)
    assert r.dnl_peak == pytest.approx(0.61)
    assert not L.meets(r, 0.6, 10.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_peak_both_orders(sign):
    bump = np.zeros(K)
    bump[1:6] = np.array([0.25, 0.5, 0.5, 0.5, 0.25]) * sign
    bump[7:13] = np.array([-0.5, -1.01, -1.01, -1.01, -0.5, -0.25]) * sign
    r = L.linearity(ideal_T() + bump, N)
    assert r.inl.max() == pytest.approx(0.5 if sign > 0 else 1.01)
    assert r.inl.min() == pytest.approx(-1.01 if sign > 0 else -0.5)
    assert r.inl_peak == pytest.approx(1.01)
    assert not L.meets(r, 10.0, 1.0)
    assert L.meets(r, 10.0, 1.02)


def test_missing_code_counts_dnl_minus_one():
    T = ideal_T()
    T[6] = T[5]                   # code 6 has zero width
    r = L.linearity(T, N)
    assert r.missing == [6]
    assert r.dnl[5] == -1.0
    assert r.dnl_peak >= 1.0
    assert not L.meets(r, 0.6, 1.0)


def test_from_sweep_matches_transitions():
    pts = 16
    v = L.sweep(N, pts)
    codes = np.floor(v * 2 ** N).astype(int)
    codes[(codes == 6)] = 7        # code 6 never appears
    r = L.from_sweep(v, codes, N)
    assert r.missing == [6]
    assert r.T[0] == pytest.approx(1 / 16)
    assert r.dnl[5] == -1.0


def test_missing_end_code_from_sweep():
    v = L.sweep(N, 16)
    codes = np.floor(v * 2 ** N).astype(int)
    codes[codes == 0] = 1
    r = L.from_sweep(v, codes, N)
    assert 0 in r.missing


def test_peak_refuses_empty():
    with pytest.raises(ValueError):
        L.peak([])


@pytest.mark.parametrize("case", ["empty", "lengths", "nan", "descending", "uneven",
                                  "fraction", "range", "negative", "flat", "coarse"])
def test_garbled_sweep_raises(case):
    v = L.sweep(N, 16)
    c = np.floor(v * 2 ** N).astype(float)
    if case == "empty":
        v, c = np.array([]), np.array([])
    elif case == "lengths":
        c = c[:-1]
    elif case == "nan":
        v = v.copy()
        v[10] = np.nan
    elif case == "descending":
        v = v[::-1]
    elif case == "uneven":
        v = v.copy()
        v[100] += 0.3 * (v[1] - v[0])
    elif case == "fraction":
        c = c.copy()
        c[3] = 0.5
    elif case == "range":
        c = c.copy()
        c[-1] = 2 ** N
    elif case == "negative":
        c = c.copy()
        c[0] = -1
    elif case == "flat":
        c = np.zeros_like(c)
    elif case == "coarse":
        v = L.sweep(N, 1)
        c = np.floor(v * 2 ** N)
    with pytest.raises(ValueError):
        L.from_sweep(v, c, N)


@pytest.mark.parametrize("T", [np.arange(1, 15, dtype=float), np.full(15, np.nan),
                               np.r_[np.arange(1, 8), 3.0, np.arange(9, 16)].astype(float)])
def test_garbled_transitions_raise(T):
    with pytest.raises(ValueError):
        L.linearity(T, N)


def test_bars_must_be_given():
    r = L.linearity(ideal_T(), N)
    for bad in ((None, 1.0), (0.6, None), (0.0, 1.0), (np.nan, 1.0)):
        with pytest.raises(ValueError):
            L.meets(r, *bad)
