"""Known-answer tests of the divider sweep's reader (benches/div_fmax.py)."""
import importlib.util
import os

import numpy as np
import pytest

from coquel.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("div_fmax", os.path.join(ROOT, "benches", "div_fmax.py"))
dm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dm)

F = 8e9


def grid(n_periods=40, pts=64, f=F):
    return np.arange(n_periods * pts) / (pts * f)


def square(t, f, delay=0.0, amp=0.3):
    """Centred square wave of frequency f, rising at delay + k/f."""
    return np.where(((t - delay) * f) % 1.0 < 0.5, amp, -amp)


def test_divide_by_two_known_answer():
    t = grid()
    vin = 0.35 * np.sin(2 * np.pi * F * t)
    r = dm.division(t, vin, square(t, F / 2, delay=13e-12), 2, t0=1e-9)
    assert r.ok
    assert r.ratio == pytest.approx(2.0, abs=1e-3)
    assert r.swing == pytest.approx(0.6, abs=1e-9)
    # the same output is not a divide-by-4, nor a divide-by-1 of a faster input
    assert not dm.division(t, vin, square(t, F / 2, delay=13e-12), 4, t0=1e-9).ok
    assert not dm.division(t, 0.35 * np.sin(2 * np.pi * F / 2 * t), square(t, F / 2), 2, t0=1e-9).ok


def test_divide_by_three_is_not_two():
    t = grid(60)
    vin = np.sin(2 * np.pi * F * t)
    r = dm.division(t, vin, square(t, F / 3), 2, t0=1e-9)
    assert not r.ok
    assert r.ratio == pytest.approx(3.0, abs=1e-2)


def test_divide_by_eight_cmos_levels():
    f = 2e9
    t = grid(160, 64, f)
    vclk = square(t, f, amp=0.6)
    r = dm.division(t, vclk, square(t, f / 8, delay=0.3e-9, amp=0.6), 8, t0=10e-9)
    assert r.ok and r.ratio == pytest.approx(8.0, abs=1e-3)


def test_one_missed_output_edge_fails():
    t = grid(80)
    vin = np.sin(2 * np.pi * F * t)
    vout = square(t, F / 2)
    # remove one output cycle in the window: one period of 4 input periods
    k = (t > 4.9e-9) & (t < 5.2e-9)
    vout[k] = -0.3
    r = dm.division(t, vin, vout, 2, t0=1e-9)
    assert not r.ok
    assert r.worst == pytest.approx(2.0, abs=0.05)


def test_flat_or_tiny_output_fails_without_error():
    t = grid()
    vin = np.sin(2 * np.pi * F * t)
    flat = dm.division(t, vin, np.full_like(t, 0.2), 2, t0=1e-9)
    assert not flat.ok and flat.periods == 0
    # a 10 mV square at the right rate is not a divider output
    tiny = dm.division(t, vin, square(t, F / 2, amp=0.005), 2, t0=1e-9, min_swing=0.05)
    assert not tiny.ok
    assert tiny.ratio == pytest.approx(2.0, abs=1e-3)


def test_garbled_input_raises():
    t = grid()
    vin = np.sin(2 * np.pi * F * t)
    vout = square(t, F / 2)
    bad = vin.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        dm.division(t, bad, vout, 2)
    with pytest.raises(MeasureError):
        dm.division(t, vin[:-1], vout, 2)
    with pytest.raises(MeasureError):       # no input edges: nothing to measure against
        dm.division(t, np.zeros_like(t), vout, 2)
    with pytest.raises(MeasureError):       # window outside the data
        dm.division(t, vin, vout, 2, t0=1.0)
    with pytest.raises(MeasureError):
        dm.division(t, vin, vout, 2.5)


def test_fmax_contiguous_from_the_bottom_in_any_order():
    pts = {6.8: True, 7.0: True, 7.2: False, 7.4: True}
    assert dm.fmax(pts) == (7.0, 7.2)
    rev = dict(reversed(list(pts.items())))
    assert dm.fmax(rev) == (7.0, 7.2)
    assert dm.fmax({9.0: True, 8.0: True}) == (9.0, None)
    assert dm.fmax({8.0: True, 9.0: True}) == (9.0, None)
    with pytest.raises(MeasureError):       # lowest point fails: no fmax
        dm.fmax({6.8: False, 7.0: True})
    with pytest.raises(MeasureError):
        dm.fmax({})


def test_set_fin_and_parse_ghz():
    deck = "* x\n.param fin=7.84e9\n.param amp=0.35\n"
    out = dm.set_fin(deck, 9.6e9)
    assert ".param fin=9.6e+09" in out and ".param amp=0.35" in out
    with pytest.raises(MeasureError):
        dm.set_fin("* no fin here\n", 1e9)
    with pytest.raises(MeasureError):
        dm.set_fin(deck + ".param fin=1e9\n", 1e9)
    assert dm.parse_ghz("6.8:7.4:0.2") == [6.8, 7.0, 7.2, 7.4]
    assert dm.parse_ghz("4,1,2,2") == [1.0, 2.0, 4.0]
    with pytest.raises(ValueError):
        dm.parse_ghz("7:6:0.2")


def test_check_point_reads_a_wrdata_file(tmp_path):
    t = grid(60)
    vin = 0.35 * np.sin(2 * np.pi * F * t)
    vd1 = square(t, F / 2, delay=10e-12)
    vd2 = square(t, F / 4, delay=30e-12)
    p = tmp_path / "div2_cml.txt"
    with open(p, "w") as f:
        f.write("time vin vd1 vd2\n")
        for row in zip(t, vin, vd1, vd2):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    res = dm.check_point("tb_div2_cml", str(p))
    assert [r.ok for r in res] == [True, True]
    # a missing column fails
    with open(p, "w") as f:
        f.write("time vin vd1\n")
        for row in zip(t, vin, vd1):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    with pytest.raises(MeasureError):
        dm.check_point("tb_div2_cml", str(p))
    with pytest.raises(MeasureError):
        dm.check_point("tb_div2_cml", str(tmp_path / "absent.txt"))


def from_rises(t, rises, amp=0.3):
    """Centred square that rises at each time in rises and falls halfway to the next."""
    v = np.full_like(t, -amp)
    for a, b in zip(rises[:-1], rises[1:]):
        v[(t >= a) & (t < (a + b) / 2)] = amp
    return v


def test_worst_period_found_in_either_order():
    t = grid(80)
    vin = np.sin(2 * np.pi * F * t)
    tin = 1 / F
    base = 1e-9 + 0.3 * tin
    for first, second in ((1.7, 2.3), (2.3, 1.7)):
        steps = [2.0] * 4 + [first, second] + [2.0] * 20
        rises = base + tin * np.concatenate(([0.0], np.cumsum(steps)))
        r = dm.division(t, vin, from_rises(t, rises), 2, t0=1e-9)
        assert r.worst == pytest.approx(0.3, abs=0.02)
        assert not r.ok                      # 0.3 of an input period is past tol = 0.2
        assert dm.division(t, vin, from_rises(t, rises), 2, t0=1e-9, tol=0.35).ok


def test_other_errors_tells_failed_measures_from_failed_runs(tmp_path):
    ok = tmp_path / "ok.log"
    ok.write_text("No. of Data Rows : 4000\n"
                  "Error: measure  to1  when(WHEN) : out of interval\n"
                  " meas tran to1 when v(outa)=5.7e-01 rise=1 td=1e-08 failed!\n"
                  "Error: RHS \"(to2 - to1) / (3 * tck)\" invalid\n")
    assert dm.other_errors(str(ok)) == []
    bad = tmp_path / "bad.log"
    bad.write_text("No. of Data Rows : 100\nError: Timestep too small; time = 1e-9\n")
    assert len(dm.other_errors(str(bad))) == 1
    unfinished = tmp_path / "unfinished.log"
    unfinished.write_text("Circuit: x\n")
    assert dm.other_errors(str(unfinished)) == ["the simulation did not complete"]
    assert dm.other_errors(str(tmp_path / "absent.log"))


def test_absolute_includes_keeps_the_corner_line():
    deck = ".include corners/tt.sp\n.include ../circuits/div2_cml.sp\n.lib /abs/x.lib tt\n.INCLUDE $PDK/y.sp\nR1 a b 1\n"
    out = dm.absolute_includes(deck, "/proj/benches").splitlines()
    assert out[0] == ".include corners/tt.sp"
    assert out[1] == ".include /proj/circuits/div2_cml.sp"
    assert out[2] == ".lib /abs/x.lib tt"
    assert out[3] == ".INCLUDE $PDK/y.sp"
    assert out[4] == "R1 a b 1"


def test_set_param_sets_only_its_own_line():
    deck = "* x\n.param fin=7.84e9\n.param seed=0.4\n.param kick=0\n.param seedling=3\n"
    out = dm.set_param(dm.set_param(deck, "seed", "0"), "kick", "20u")
    assert ".param seed=0\n" in out and ".param kick=20u\n" in out
    assert ".param seedling=3" in out and ".param fin=7.84e9" in out
    assert ".param amp=0.2" in dm.set_param(".param amp=0.35\n", "amp", 0.2)
    with pytest.raises(MeasureError):        # absent
        dm.set_param(deck, "amp", "0.2")
    with pytest.raises(MeasureError):        # twice
        dm.set_param(deck + ".param kick=1\n", "kick", "0")
    with pytest.raises(MeasureError):        # garbled value
        dm.set_param(deck, "kick", "20u; .end")
    with pytest.raises(MeasureError):        # garbled name
        dm.set_param(deck, "ki.ck", "0")


def test_least_amplitude_contiguous_from_the_top_in_any_order():
    pts = {0.05: False, 0.1: True, 0.15: False, 0.2: True, 0.25: True, 0.35: True}
    assert dm.least_amplitude(pts) == 0.2
    assert dm.least_amplitude(dict(reversed(list(pts.items())))) == 0.2
    assert dm.least_amplitude({0.1: True, 0.3: True}) == 0.1
    assert dm.least_amplitude({0.3: True, 0.1: True}) == 0.1
    assert dm.least_amplitude({0.1: False, 0.3: True}) == 0.3
    with pytest.raises(MeasureError):        # the largest fails: no figure
        dm.least_amplitude({0.1: True, 0.3: False})
    with pytest.raises(MeasureError):
        dm.least_amplitude({})


def test_every_corner_and_crossing_is_offered():
    for c in ("tt", "slow", "fast", "ss_cold", "ff_hot", "ss_bcs", "ff_wcs"):
        assert c in dm.tb.CORNERS
    assert "nokit" not in dm.tb.CORNERS
