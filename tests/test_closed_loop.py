"""The loop bench's readout"""
import numpy as np
import pytest

from coquel import closed_loop as cl
from coquel.measure import MeasureError


def test_agreement_known_answer():
    t = np.array([100, 60, 30, 10, 0]) * 1e-12
    model = np.array([100, 70, 30, 5, 0]) * 1e-12
    assert cl.agreement_pct(t, model, 100e-12) == pytest.approx(10.0)
    assert cl.agreement_pct(model, t, 100e-12) == pytest.approx(10.0)      # either order
    assert cl.agreement_pct(t, model, -100e-12) == pytest.approx(10.0)     # a step of either sign
    assert cl.agreement_pct(t, model, 50e-12) == pytest.approx(20.0)       # a factor of 2 shows


def test_agreement_bad_input_fails():
    a = np.zeros(5)
    with pytest.raises(MeasureError):
        cl.agreement_pct(a, np.zeros(4), 1e-10)
    with pytest.raises(MeasureError):
        cl.agreement_pct(a, np.r_[np.zeros(4), np.nan], 1e-10)
    with pytest.raises(MeasureError):
        cl.agreement_pct(a, a, 0.0)


def test_overshoot_both_signs_of_step():
    print("overshoot: the largest excursion past zero against the step's sign")
    ring = np.array([100, 40, -12, -23, -9, 4, 2]) * 1e-12
    assert cl.overshoot(ring, ring[0]) == pytest.approx(23e-12)
    assert cl.overshoot(-ring, -ring[0]) == pytest.approx(23e-12)
    # the excursion on the step's own side is not an overshoot
    assert cl.overshoot(ring, -100e-12) == pytest.approx(100e-12)
    assert cl.overshoot(np.array([100, 50, 20, 8, 3]) * 1e-12, 100e-12) == 0.0
    assert cl.overshoot(np.array([-100, 30, -5]) * 1e-12, -100e-12) == pytest.approx(30e-12)
    with pytest.raises(MeasureError):
        cl.overshoot(ring, 0.0)
    with pytest.raises(MeasureError):
        cl.overshoot(np.r_[ring, np.nan], 100e-12)
    with pytest.raises(MeasureError):
        cl.overshoot(ring[:1], 100e-12)


def run_data(period=1 / 245e6, late=100e-12, decay=8.0, release=50e-9, extra_fb=None):
    """A loop run's saved vectors: refb edges every period from release + 0.5 ns, fb edges
    late by an error that decays, a 7.84 GHz tank, a 20 mA supply, vctrl at 0.6 V."""
    dt = 2.5e-12
    t = np.arange(0, release + 0.5e-9 + (cl.CYCLES + 1) * period, dt)
    refs = release + 0.5e-9 + period * np.arange(cl.CYCLES + 1)
    errs = late * np.exp(-np.arange(refs.size) / decay)
    fbs = np.r_[refs[0] - 20 * period + np.arange(20) * period, refs + errs]

    def square(edges, width=period / 2):
        v = np.zeros_like(t)
        for e in edges:
            v[(t >= e) & (t < e + width)] = 1.2
        return v

    tank = 0.3 * np.sin(2 * np.pi * 32 / period * t)
    return {"time": t, "v(refs)": square(refs - 50e-12), "v(xpll.refb)": square(refs), "v(xpll.fb)": square(fbs) + (square([extra_fb], 100e-12) if extra_fb else 0),
            "v(xpll.vctrl)": np.full_like(t, 0.6), "v(xpll.tankp)": 1.2 + tank, "v(xpll.tankn)": 1.2 - tank,
            "i(vsup)": np.full_like(t, -20e-3), "v(pfd_rstb)": np.where(t >= release, 1.2, 0.0)}, refs, errs


def test_judge_known_run():
    period = 1 / 245e6
    data, refs, errs = run_data(period)
    res = cl.judge(data, 50e-9, period, 1.2, 0.59)
    assert res["err_first_ps"] == pytest.approx(100, abs=2)
    assert res["err"].size == cl.CYCLES
    # the error leaves 20 ps after cycle 13 (100 exp(-k/8) < 20 from k = 13)
    assert res["settle_cycles"] == 14
    assert res["power_mw"] == pytest.approx(24.0, rel=1e-3)
    assert res["vctrl_shift_mv"] == pytest.approx(10.0, abs=1e-6)
    assert abs(res["freq_err_ppm"]) < 100


def test_judge_extra_edge_or_moved_release_fails():
    period = 1 / 245e6
    data, refs, _ = run_data(period, extra_fb=50e-9 + 0.5e-9 + 5.7 * period)   # a 100 ps glitch
    with pytest.raises(MeasureError):
        cl.judge(data, 50e-9, period, 1.2, 0.59)
    data, _, _ = run_data(period)
    with pytest.raises(MeasureError):
        cl.judge(data, 48e-9, period, 1.2, 0.59)


def test_judge_not_held_long_enough():
    period = 1 / 245e6
    data, _, _ = run_data(period, decay=12.0)          # 100 exp(-k/12) < 20 from k = 20
    res = cl.judge(data, 50e-9, period, 1.2, 0.59)
    assert res["settle_cycles"] == cl.CYCLES + 1       # settled at 21, held only 16 of 20 cycles


def test_judge_run_ending_after_last_window():
    period = 1 / 245e6
    data, refs, _ = run_data(period)
    t_end = refs[cl.CYCLES - 1] + period / 2 + cl.END_MARGIN
    cut = {k: v[data["time"] <= t_end] for k, v in data.items()}
    res = cl.judge(cut, 50e-9, period, 1.2, 0.59)
    assert res["cycles_run"] == cl.CYCLES
    assert res["power_mw"] == pytest.approx(24.0, rel=1e-3)
    # a run that stops inside the last window leaves the power window without data
    short = {k: v[data["time"] <= refs[cl.CYCLES - 1] + period / 4] for k, v in data.items()}
    with pytest.raises(MeasureError):
        cl.judge(short, 50e-9, period, 1.2, 0.59)
