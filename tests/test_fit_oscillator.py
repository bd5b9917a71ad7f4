"""Oscillator fit readouts, on signals with known answers"""
import os
import sys

import numpy as np
import pytest

from coquel.fit.oscillator import (START_EN, START_STEPS, START_STOP, kvco, lock_point, noise_kicks, per_cycle,
                                   rising_part, smooth_curve, start_time)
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
