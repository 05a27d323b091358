"""The linearity command's entry points and the cross-check of item 8: the 8-bit,
6-step model with one fixed set of mismatched weights against a plain transition search
(bisection on the input) of the same weights."""
import numpy as np
import pytest

from phoslice.model import adc, crosscheck, linearity, study
from phoslice.model import array as arr

SEED = 8


def test_ideal_weights_are_ideal():
    w, vw = arr.weights_from_caps(8)
    lin, v, c = adc.linearity_from_weights(w)
    assert (c == np.floor(v * 256)).all()
    assert lin.missing == [] and lin.dnl_peak < 1e-9 and lin.inl_peak < 1e-9


def test_crosscheck_bisection():
    caps = arr.mismatched_caps(8, 0.01, np.random.default_rng(SEED))
    w, vw = arr.weights_from_caps(8, caps)
    lin, v, codes = adc.linearity_from_weights(w, points_per_lsb=16)
    assert (np.diff(codes) >= 0).all()            # monotonic: bisection is well posed
    T = crosscheck.bisection_transitions(caps, 8, 6, iterations=30)
    step = 1 / (256 * 16)
    assert np.isfinite(T).all()
    assert np.max(np.abs(T - lin.T)) <= step / 2 + 1e-9
    # the scalar converter agrees code for code on random inputs
    x = np.random.default_rng(SEED + 1).uniform(0, 1, 200)
    assert [crosscheck.scalar_code(a, caps, 8, 6) for a in x] == adc.codes_from_weights(w, x).tolist()


def test_vin_weight_and_offset_api():
    w, vw = arr.weights_from_caps(8)
    v = linearity.sweep(8, 4)
    base = adc.codes_from_weights(w, v)
    assert (adc.codes_from_weights(w, v, vin_weight=vw) == base).all()
    # +1/512 VREF added to V(TOP0) - VCM at every connectivity: every transition half a
    # LSB higher
    off = adc.codes_from_weights(w, v, offset=np.full(8, 1 / 512))
    lin0 = linearity.from_sweep(v, base, 8)
    lin1 = linearity.from_sweep(v, off, 8)
    assert np.allclose(lin1.T - lin0.T, 1 / 512, atol=1 / 1024 / 4 + 1e-12)


def test_weights_with_unjoined_coupling_ignored():
    # a weight on a group not yet joined multiplies VIN - VIN: no effect
    w, vw = arr.weights_from_caps(8)
    w2 = w.copy()
    w2[0, 10] = 0.3
    v = linearity.sweep(8, 4)
    assert (adc.codes_from_weights(w2, v, vin_weight=vw) ==
            adc.codes_from_weights(w, v)).all()


def test_charge_model_parasitics_change_no_decision():
    n = 8
    for kw in ({"c_in": 1.0}, {"c_sw": 0.2}):
        res = study.run(n, 0, None, model="charge", **kw)
        assert res["err_lsb"] == 0.0 and res["missing"] == 0


def test_dilute_model_parasitics_hurt_js_more():
    n = 10
    js = study.run(n, 0, None, c_in=0.05, model="dilute")
    red = study.run(n, 8, None, c_in=0.05, model="dilute")
    assert js["missing"] > 0 and red["missing"] == 0
    assert red["acc_bits"] == 10


def test_study_mismatch_small():
    out = study.mismatch(10, [0, 8], 0.03, 2, seed=study.SEED)
    assert out[0]["missing"].shape == (2,)
    assert out[8]["missing"].sum() < out[0]["missing"].sum()
    # fixed seeds: the same run twice gives the same numbers
    again = study.mismatch(10, [0], 0.03, 2, seed=study.SEED)
    assert (again[0]["missing"] == out[0]["missing"]).all()


def test_accuracy_reading():
    w, _ = arr.weights_from_caps(10)
    lin, _, _ = adc.linearity_from_weights(w, n=10)
    bits, e = study.accuracy(lin, 10)
    assert bits == 10 and e == 0.0
