"""Oscillator fit readouts, on signals with known answers"""
import os
import sys

import numpy as np
import pytest

from coquel.fit.oscillator import (CONTROL_AT, CONTROL_RAMP, CONTROL_SPAN, START_EN, START_STEPS, START_STOP,
                                   branch_ac, branch_fit, kvco, lock_point, noise_kicks, per_cycle, rising_part,
                                   smooth_curve, start_time)
from coquel.measure import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
import synthetic_params  # noqa: E402


# ---- tuning curves ---------------------------------------------------------------------------

def test_per_cycle_frequency_and_control():
    print("per cycle: frequency of each cycle and its mean control")
    f0 = 7.8e9
    t = np.linspace(0, 3e-9, 30001)
    u = 0.6 + 0.1 * np.sin(2 * np.pi * f0 * t)                     # ripple at the tank's rate
    u_seen, f = per_cycle(t, np.sin(2 * np.pi * f0 * t), u, 0.2e-9, 2.8e-9)
    assert np.allclose(f, f0, rtol=1e-5)
    assert not np.allclose(f, f0 / 2, rtol=1e-2)
    assert np.allclose(u_seen, 0.6, atol=1e-4)
    with pytest.raises(MeasureError):
        per_cycle(t, np.zeros_like(t), u, 0.2e-9, 2.8e-9)


def test_smooth_curve_known_and_scatter():
    print("smooth curve: a quadratic comes back; scatter fails")
    u = np.linspace(0.05, 1.2, 30)
    f = 7.7e9 * (1 + 0.02 * u - 0.004 * u ** 2)
    v, fv, rel = smooth_curve(u, f)
    assert np.allclose(fv, 7.7e9 * (1 + 0.02 * v - 0.004 * v ** 2), rtol=1e-9)
    assert v[0] == pytest.approx(0.055) and v[-1] == pytest.approx(1.195)
    noisy = f * (1 + 1e-3 * np.sin(np.arange(30) * 2.1))
    with pytest.raises(MeasureError):
        smooth_curve(u, noisy)
    with pytest.raises(MeasureError):
        smooth_curve(u[:5], f[:5])
    with pytest.raises(MeasureError):
        smooth_curve(np.full(30, 0.6), f)


def test_rising_part_drops_the_fall_above_the_window():
    v = np.linspace(0.2, 1.1, 10)
    f = 8e9 + 1e8 * v - 2e8 * np.clip(v - 1.0, 0, None) * 5
    vk, fk = rising_part(v, f, 0.84)
    assert vk[-1] == pytest.approx(1.0) and vk.size == 9 and np.all(np.diff(fk) > 0)
    assert rising_part(v, 8e9 + 1e8 * v, 0.84)[0].size == 10       # a rising curve is kept whole


def test_rising_part_peak_inside_the_window_fails():
    v = np.linspace(0.2, 1.1, 10)
    with pytest.raises(MeasureError):
        rising_part(v, 8e9 - 1e8 * (v - 0.6) ** 2, 0.84)         # peaks at 0.6 V
    with pytest.raises(MeasureError):
        rising_part(v, 8e9 + 1e8 * np.sin(20 * v), 0.84)          # wobbles below its peak


def test_lock_point_and_kvco():
    print("lock point: the band nearest the target at mid-rail, and its voltage")
    p = synthetic_params.params()
    code, v = lock_point(p["bands"], 1.2, 7.84e9)
    assert code in (7, 8)
    band = p["bands"][code]
    assert np.interp(v, band["v"], band["f_hz"]) == pytest.approx(7.84e9, rel=1e-6)
    line = {"v": [0.0, 0.6, 1.2], "f_hz": [7.8e9, 8.0e9, 8.2e9]}
    assert kvco(line, 0.6) == pytest.approx(0.2e9 / 0.6)
    with pytest.raises(MeasureError):
        lock_point(p["bands"], 1.2, 9.5e9)                         # no band gets there


# ---- the control input ---------------------------------------------------------------------

def ramp_lag(x, tau, width):
    """The lag's output for a unit ramp of `width` starting at x = 0."""
    def r(y):
        y = np.clip(y, 0, None)
        return (y - tau * (1 - np.exp(-y / tau))) / width
    return r(x) - r(x - width)


def stepped_run(r, c, sign, f_tank, t_step=CONTROL_AT, step=0.01, ripple=40e-6):
    """One run of the control deck: the control steps by sign * step at t_step into an
    R-C branch, with a drift common to both runs and the gates' second-harmonic current
    at the run's own tank frequency."""
    t = np.arange(0, t_step + CONTROL_SPAN + 0.5e-9, 2e-12)
    tau = r * c
    v = 0.6 + sign * step * np.clip((t - t_step) / CONTROL_RAMP, 0, 1)
    vg = 0.6 + sign * step * ramp_lag(t - t_step, tau, CONTROL_RAMP)
    drift = -10e-6 * np.exp(-t / 3e-9)
    i = (v - vg) / r + drift + ripple * np.sin(4 * np.pi * f_tank * t + 0.3)
    return {"time": t, "vd": 0.5 * np.sin(2 * np.pi * f_tank * t), "v": v, "i": i}


def test_branch_fit_known_r_and_c():
    print("control input: R and C of a branch come back from the step up and the step down")
    for r, c in ((2.2e3, 0.39e-12), (1.1e3, 0.78e-12), (4.4e3, 0.39e-12)):
        fit = branch_fit(stepped_run(r, c, 1, 7.84e9), stepped_run(r, c, -1, 7.836e9), CONTROL_AT)
        print(f"  R {r:.0f} Ohm, C {c * 1e12:.2f} pF: {fit['r_ohm']:.1f} Ohm, {fit['c_f'] * 1e12:.4f} pF, "
              f"residue {100 * fit['residue']:.2f} %")
        assert fit["r_ohm"] == pytest.approx(r, rel=0.01)
        assert fit["c_f"] == pytest.approx(c, rel=0.01)
        assert fit["tau_s"] == pytest.approx(r * c, rel=0.01)

    # a branch of twice the resistance or twice the capacitance is told apart
    fit = branch_fit(stepped_run(2.2e3, 0.78e-12, 1, 7.84e9), stepped_run(2.2e3, 0.78e-12, -1, 7.836e9),
                     CONTROL_AT)
    assert fit["c_f"] == pytest.approx(0.78e-12, rel=0.01) and fit["r_ohm"] == pytest.approx(2.2e3, rel=0.01)


def test_branch_fit_reversed_meter_and_bad_runs_fail():
    up, down = stepped_run(2.2e3, 0.39e-12, 1, 7.84e9), stepped_run(2.2e3, 0.39e-12, -1, 7.836e9)
    with pytest.raises(MeasureError):
        branch_fit(dict(up, i=-up["i"]), dict(down, i=-down["i"]), CONTROL_AT)       # meter reversed
    with pytest.raises(MeasureError):
        branch_fit(up, dict(down, v=up["v"]), CONTROL_AT)                            # no step between the runs
    with pytest.raises(MeasureError):
        branch_fit(down, up, CONTROL_AT)                                             # the runs swapped
    with pytest.raises(MeasureError):
        branch_fit({k: x for k, x in up.items() if k != "i"}, down, CONTROL_AT)      # no current
    with pytest.raises(MeasureError):
        branch_fit(dict(up, i=np.where(up["time"] > 4e-9, np.nan, up["i"])), down, CONTROL_AT)
    with pytest.raises(MeasureError):
        branch_fit(dict(up, vd=np.zeros_like(up["vd"])), down, CONTROL_AT)           # the tank does not run
    with pytest.raises(MeasureError):
        short = {k: x[: x.size // 2] for k, x in up.items()}
        branch_fit(short, down, CONTROL_AT)                                          # stops inside the span
    with pytest.raises(MeasureError):
        # two branches of time constants 0.3 and 3 ns are not one
        a, b = stepped_run(1e3, 0.3e-12, 1, 7.84e9, ripple=0), stepped_run(1e4, 0.3e-12, 1, 7.84e9, ripple=0)
        c, d = stepped_run(1e3, 0.3e-12, -1, 7.836e9, ripple=0), stepped_run(1e4, 0.3e-12, -1, 7.836e9, ripple=0)
        branch_fit(dict(a, i=a["i"] + b["i"]), dict(c, i=c["i"] + d["i"]), CONTROL_AT)


def test_branch_ac_known_and_bad():
    print("control input: R and C from the small-signal current")
    f = 10 ** np.arange(6, 10.01, 0.05)
    s = 2j * np.pi * f
    r, c = branch_ac(f, 1 / (2.07e3 + 1 / (s * 0.43e-12)))
    assert r == pytest.approx(2.07e3, rel=1e-9) and c == pytest.approx(0.43e-12, rel=1e-9)
    r2, c2 = branch_ac(f, 1 / (4.14e3 + 1 / (s * 0.43e-12)))
    assert r2 == pytest.approx(4.14e3, rel=1e-9) and c2 == pytest.approx(0.43e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        branch_ac(f, -1 / (2.07e3 + 1 / (s * 0.43e-12)))                          # meter reversed
    with pytest.raises(MeasureError):
        branch_ac(f, s * 0.43e-12 + 1 / 2.07e3)                                   # a parallel R and C
    with pytest.raises(MeasureError):
        branch_ac(f[:30], 1 / (2.07e3 + 1 / (s[:30] * 0.43e-12)))                 # nothing in the band
    with pytest.raises(MeasureError):
        branch_ac(f, np.full(f.size, np.nan + 0j))


# ---- start -----------------------------------------------------------------------------------

def test_start_time_known_growth():
    print("start time: 90 % of the settled swing")
    f0 = 7.84e9
    t = np.arange(0, 40e-9, 1 / (12 * f0))
    env = 0.5 / (1 + np.exp(-(t - 20e-9) / 1e-9))
    t90 = 20e-9 + 1e-9 * np.log(9)
    start, swing = start_time(t, env * np.sin(2 * np.pi * f0 * t), 1e-9)
    assert swing == pytest.approx(0.5, rel=4e-2)
    assert start == pytest.approx(t90 - 1e-9, abs=0.4e-9)
    with pytest.raises(MeasureError):
        start_time(t, np.where(t < 39e-9, 0.5, 0.6) * np.sin(2 * np.pi * f0 * t), 1e-9)   # still growing
    with pytest.raises(MeasureError):
        start_time(t, np.zeros_like(t), 1e-9)


def test_start_time_read_within_the_run():
    print("oscillator start: read on the bench's own run length")
    f0 = 7.84e9
    t = np.arange(0, START_STOP, 1 / (START_STEPS * f0))
    for middle in (20e-9, 31e-9):
        env = 0.8 / (1 + np.exp(-(t - middle) / 1e-9))
        start, swing = start_time(t, env * np.sin(2 * np.pi * f0 * t), START_EN)
        assert swing == pytest.approx(0.8, rel=2e-2)
        assert start == pytest.approx(middle + 1e-9 * np.log(9) - START_EN, abs=0.3e-9)

    # a start that has not settled by the end of the run must fail
    env = 0.8 / (1 + np.exp(-(t - (START_STOP - 6e-9)) / 1e-9))
    with pytest.raises(MeasureError):
        start_time(t, env * np.sin(2 * np.pi * f0 * t), START_EN)


def test_noise_kicks_are_seeded():
    assert noise_kicks(5e-9) == noise_kicks(5e-9)
    assert noise_kicks(5e-9, seed=2) != noise_kicks(5e-9)
