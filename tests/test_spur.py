"""Reference spur readouts: the sideband, the ripple's fref component, the worst Kvco"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import spur as bench  # noqa: E402
from coquel import spur as S  # noqa: E402
from coquel.measure import MeasureError  # noqa: E402

FREF = 250e6


# ---- the sideband ----

def test_known_spur():
    # 400 MHz/V and 1 mV at 250 MHz: beta = 1.6e-3, sideband 0.8e-3 = -61.94 dBc
    print("known answer: 400 MHz/V, 1 mV, 250 MHz")
    assert S.ref_spur_dbc(400e6, 1e-3, FREF) == pytest.approx(-61.9382, abs=1e-3)


def test_factor_of_two_is_six_db():
    base = S.ref_spur_dbc(400e6, 1e-3, FREF)
    assert S.ref_spur_dbc(800e6, 1e-3, FREF) - base == pytest.approx(6.0206, abs=1e-3)
    assert S.ref_spur_dbc(400e6, 2e-3, FREF) - base == pytest.approx(6.0206, abs=1e-3)
    assert S.ref_spur_dbc(400e6, 1e-3, 2 * FREF) - base == pytest.approx(-6.0206, abs=1e-3)


def test_sign_and_reference():
    spur = S.ref_spur_dbc(400e6, 1e-3, FREF)
    assert spur < 0
    assert S.ref_spur_dbc(400e6, 1e-3, 245e6) == pytest.approx(spur + 20 * math.log10(250 / 245), abs=1e-6)
    assert S.ref_spur_dbc(400e6, 1e-3, 245e6) != pytest.approx(spur, abs=0.1)


@pytest.mark.parametrize("args", [(-400e6, 1e-3, FREF), (400e6, 0.0, FREF), (400e6, 1e-3, 0.0),
                                  (float("nan"), 1e-3, FREF), (400e6, float("inf"), FREF), (None, 1e-3, FREF),
                                  ("fast", 1e-3, FREF)])
def test_bad_inputs_fail(args):
    with pytest.raises(MeasureError):
        S.ref_spur_dbc(*args)


# ---- the ripple's fref component ----

def ripple(a1=1e-3, drift=2e4, harmonic=0.4e-3, phase=0.7, cycles=14, points=400, jitter=True):
    """A ripple at FREF with a second harmonic, on a straight drift, on an uneven time grid."""
    n = cycles * points
    t = np.linspace(0, cycles / FREF, n)
    if jitter:
        rng = np.random.default_rng(3)
        t[1:-1] += rng.uniform(-0.3, 0.3, n - 2) * (t[1] - t[0])
    w = 2 * np.pi * FREF
    v = 0.55 + drift * t + a1 * np.cos(w * t + phase) + harmonic * np.sin(2 * w * t)
    return t, v


def test_known_ripple_on_a_drift():
    t, v = ripple()
    a1, slope, mean = S.fref_ripple(t, v, FREF, 1 / FREF, 12)
    print(f"ripple 1 mV on 20 mV/us: read {a1 * 1e6:.2f} uV, {slope * 1e-3:.3f} mV/us")
    assert a1 == pytest.approx(1e-3, rel=2e-3)
    assert slope == pytest.approx(2e4, rel=1e-3)
    assert mean == pytest.approx(0.55 + 2e4 * 7 / FREF, abs=1e-5)


def test_ripple_scales_and_ignores_the_harmonic():
    t, v = ripple(a1=2e-3)
    assert S.fref_ripple(t, v, FREF, 1 / FREF, 12)[0] == pytest.approx(2e-3, rel=2e-3)
    t, v = ripple(a1=1e-3, harmonic=3e-3)
    assert S.fref_ripple(t, v, FREF, 1 / FREF, 12)[0] == pytest.approx(1e-3, rel=2e-3)


def test_drift_alone_reads_no_ripple():
    t, v = ripple(a1=0.0, harmonic=0.0, drift=1e5)
    assert S.fref_ripple(t, v, FREF, 0.0, 10)[0] < 1e-7


def test_wrong_reference_reads_low():
    t, v = ripple(harmonic=0.0)
    assert S.fref_ripple(t, v, 2 * FREF, 1 / FREF, 12)[0] < 0.1e-3
    assert S.fref_ripple(t, v, FREF * 1.1, 1 / FREF, 10)[0] < 0.5e-3


@pytest.mark.parametrize("case", ["outside", "one cycle", "fractional", "nan", "short", "backwards", "shape"])
def test_bad_ripple_input_fails(case):
    t, v = ripple(cycles=6)
    kw = dict(fref_hz=FREF, t0=0.0, cycles=4)
    if case == "outside":
        kw["cycles"] = 7
    elif case == "one cycle":
        kw["cycles"] = 1
    elif case == "fractional":
        kw["cycles"] = 3.5
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "short":
        t, v = t[:3], v[:3]
    elif case == "backwards":
        t = t[::-1]
    elif case == "shape":
        v = v[:-1]
    with pytest.raises(MeasureError):
        S.fref_ripple(t, v, **kw)


# ---- the worst Kvco ----

def test_worst_kvco_both_orders():
    a = {"band": 5, "kvco": 418e6}
    b = {"band": 6, "kvco": 407e6}
    assert S.worst_kvco([a, b])["band"] == 5
    assert S.worst_kvco([b, a])["band"] == 5
    c = {"band": 4, "kvco": 430e6}
    assert S.worst_kvco([a, c, b])["band"] == 4
    assert S.worst_kvco([c, b, a])["band"] == 4


@pytest.mark.parametrize("points", [[], [{"band": 1}], [{"band": 1, "kvco": float("nan")}],
                                    [{"band": 1, "kvco": -4e8}], [{"band": 1, "kvco": "4e8"}], [None]])
def test_worst_kvco_bad_input_fails(points):
    with pytest.raises(MeasureError):
        S.worst_kvco(points)


# ---- the targets a band can be kept for ----

def test_choice_span_known():
    f_mid = {4: 8.138e9, 5: 8.040e9, 6: 7.948e9}
    count = 8.0e9 / 256
    lo, hi = S.choice_span(f_mid, 5, 7.68e9, 8.0e9, count)
    assert lo == pytest.approx(8.040e9 - 0.046e9 - count)
    assert hi == 8.0e9
    assert S.choice_span(f_mid, 4, 7.68e9, 7.9e9, count) is None


def test_choice_span_missing_neighbour_takes_the_other_step():
    lo, hi = S.choice_span({5: 8.040e9, 6: 7.948e9}, 5, 7.0e9, 9.0e9, 0.0)
    assert (lo, hi) == (pytest.approx(7.994e9), pytest.approx(8.086e9))


@pytest.mark.parametrize("f_mid", [{5: 8.04e9}, {4: 7.9e9, 5: 8.04e9}, {6: 7.9e9}])
def test_choice_span_bad_input_fails(f_mid):
    with pytest.raises(MeasureError):
        S.choice_span(f_mid, 5, 7.68e9, 8.0e9, 3e7)


# ---- fb's source delay ----

def test_source_delay_maps_one_to_one():
    lock = {"offset_s": 4.2e-12, "phases": [-5.4e-12, 5.4e-12]}
    assert bench.source_delay(lock, 0.0) == pytest.approx(4.2e-12)
    lock = {"offset_s": 152e-12, "phases": [144e-12, 156e-12]}
    assert bench.source_delay(lock, 146e-12) == pytest.approx(148e-12)


def test_source_delay_needs_a_moving_edge():
    with pytest.raises(MeasureError):
        bench.source_delay({"offset_s": 1e-12, "phases": [5e-12, -5e-12]}, 0.0)


def test_bracket_takes_the_nearest_pair():
    points = [(-5e-12, -40e-15), (5e-12, -36e-15), (320e-12, 10e-15), (210e-12, -5e-15), (330e-12, 14e-15)]
    delay, width = bench.bracket(points)
    assert width == pytest.approx(110e-12)
    assert delay == pytest.approx(210e-12 + 110e-12 * 5 / 15)
    assert bench.bracket(list(reversed(points)))[0] == pytest.approx(delay)


def test_bracket_one_sign_is_none_and_a_falling_charge_fails():
    assert bench.bracket([(0.0, -1e-15), (5e-12, -0.5e-15)]) is None
    with pytest.raises(MeasureError):
        bench.bracket([(0.0, 1e-15), (5e-12, -1e-15)])



# ---- the search for zero net charge ----

def fake_pfd_lock(charge, skew_s=1.5e-12):
    """pfd_lock on a charge curve charge(source delay), the buffered edge skew_s after
    its source; the readout's line through its two points as pfd_readout gives it."""
    def lock(ctx, code, vctrl, fref, center=0.0, cycles=None, rising=True):
        x = [center - bench.PFD_STEP, center + bench.PFD_STEP]
        q = [charge(v) for v in x]
        phases = [v + skew_s for v in x]
        gain = (q[1] - q[0]) / (phases[1] - phases[0])
        if rising and not gain > 0:
            raise MeasureError("falls")
        offset = phases[0] - q[0] * (phases[1] - phases[0]) / (q[1] - q[0])
        return {"offset_s": offset, "phases": phases, "charges": q, "gain_a": gain, "wall": 1.0}
    return lock


def test_zero_charge_search_on_a_line(monkeypatch):
    # 300 uA of gain, zero net charge at a source delay of +3 ps: found in the first run
    monkeypatch.setattr(bench, "pfd_lock", fake_pfd_lock(lambda x: 300e-6 * (x - 3e-12)))
    delay, offset, wall = bench.zero_charge_delay(None, 3, 0.59, 250e6)
    assert delay == pytest.approx(3e-12, abs=1e-15) and offset == pytest.approx(4.5e-12, abs=1e-15)
    assert wall == 1.0


def test_zero_charge_search_steps_past_a_dip(monkeypatch):
    # the charge of tt sample 9 (spur bench, CI run of 2026-12-23): it falls from -0.47 fC at
    # -5 ps to -1.03 fC at +5 ps, then rises to +5.0 fC at +15 ps; zero at +6.71 ps
    xs = [-25e-12, -15e-12, -5e-12, 5e-12, 15e-12, 25e-12]
    qs = [-5.47e-15, -2.9e-15, -0.47e-15, -1.03e-15, 5.0e-15, 7.7e-15]
    monkeypatch.setattr(bench, "pfd_lock", fake_pfd_lock(lambda x: float(np.interp(x, xs, qs))))
    delay, offset, wall = bench.zero_charge_delay(None, 3, 0.59, 250e6)
    assert delay == pytest.approx(5e-12 + 10e-12 * 1.03 / 6.03, abs=1e-15)
    assert offset == pytest.approx(delay + 1.5e-12, abs=1e-15)
    assert wall == 2.0
    # mirrored (positive charge on both points of the first run): it steps earlier
    monkeypatch.setattr(bench, "pfd_lock", fake_pfd_lock(lambda x: -float(np.interp(-x, xs, qs))))
    delay, _, _ = bench.zero_charge_delay(None, 3, 0.59, 250e6)
    assert delay == pytest.approx(-(5e-12 + 10e-12 * 1.03 / 6.03), abs=1e-15)


def test_zero_charge_search_that_never_brackets_fails(monkeypatch):
    monkeypatch.setattr(bench, "pfd_lock", fake_pfd_lock(lambda x: -1e-15 - 1e3 * (x + 1e-12) ** 2))
    with pytest.raises(MeasureError):
        bench.zero_charge_delay(None, 3, 0.59, 250e6)
