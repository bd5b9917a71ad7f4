"""Acquisition on transistors: the deck, the pieces and the readout"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from cases import synthetic_params as syn
from coquel import acquisition as acq
from coquel import closed_loop as cl
from coquel import event_loop as ev
from coquel.measure import MeasureError
from coquel.spice import Context, SpiceError

VDD = 1.2
FREF = 250e6
T = 1 / FREF
RELEASE = acq.release_time(FREF)
BUF = 80e-12            # the reference buffer's delay
RAMP = 40e-12
DT = 5e-12
PS = 1e-12


def wave(t, edges, width):
    """Pulses that cross half swing at each edge, width long, on 40 ps ramps."""
    x, y = [t[0]], [0.0]
    for e in edges:
        x += [e - RAMP / 2, e + RAMP / 2, e + width - RAMP / 2, e + width + RAMP / 2]
        y += [0.0, VDD, VDD, 0.0]
    x.append(max(t[-1], x[-1]) + 1e-9)
    y.append(0.0)
    return np.interp(t, x, y)


def run_data(errors, vctrl=None, free_ppm=2000.0, glitch=None, drop_fb=None):
    """A run's columns: a fixed reference through an 80 ps buffer, fb edges at the given
    errors, the first of them the first fb edge after the release, a free run before it."""
    errors = np.asarray(errors, dtype=float)
    refs = np.arange(1, 40 + errors.size + 1) / FREF + BUF
    k0 = int(np.nonzero(refs + errors[0] > RELEASE + 20e-12)[0][0])
    fbs = refs[k0:k0 + errors.size] + errors
    period_free = T / (1 + free_ppm * 1e-6)
    before = fbs[0] - period_free * np.arange(1, int((fbs[0] - 2e-9) / period_free) + 1)
    all_fb = np.r_[before[::-1], fbs]
    if drop_fb is not None:
        all_fb = np.delete(all_fb, before.size + drop_fb)
    t_end = refs[k0 + errors.size] + T / 2
    t = np.arange(0, t_end, DT)
    fb = wave(t, all_fb, T / 2)
    if glitch is not None:
        fb = fb + wave(t, [glitch], 100e-12)
    data = {
        "time": t,
        "v(xpll.refb)": wave(t, refs, T / 2),
        "v(xpll.fb)": fb,
        "v(xpll.vctrl)": np.full_like(t, 0.6) if vctrl is None else vctrl(t),
        "v(pfd_rstb)": np.interp(t, [0, RELEASE, RELEASE + 50e-12], [0, 0, VDD]),
        "v(hold)": np.interp(t, [0, RELEASE, RELEASE + 50e-12], [VDD, VDD, 0]),
    }
    return data, fbs


# a pull-in that passes within 20 ps for four cycles (5-8), leaves, and holds from cycle 13
PULL_IN = [900, 600, 300, 100, 18, 5, -10, -19, -45, -60, -40, -25,
           12, -10, 8, -6, 5, -4, 3, -3, 2, -2, 2, -2, 2, -2, 2, -2, 2, -2, 2, -2,
           40, 200, 80, 10, 2, -2, 2, -2]


def test_pull_in_locks_at_its_cycle():
    data, fbs = run_data(np.array(PULL_IN) * PS)
    r = acq.judge(data, RELEASE, FREF, VDD)
    release = RELEASE + 25e-12
    print(f"lock at cycle {r['lock_cycle']}, {r['lock_s'] * 1e9:.4f} ns after the release; "
          f"overshoot {r['overshoot_s'] / PS:.2f} ps from cycle {r['zero_cycle']}")
    assert r["locked"] and r["lock_cycle"] == 13
    assert r["lock_s"] == pytest.approx(fbs[12] - release, abs=0.5e-12)
    assert r["release_s"] == pytest.approx(release, abs=0.5e-12)
    assert np.allclose(r["errors_s"], np.array(PULL_IN) * PS, atol=0.5e-12)
    # judged to the end of the held run: the excursion at cycles 33-35 comes after it
    assert r["judged"] == 32
    assert r["zero_cycle"] == 7
    assert r["overshoot_s"] == pytest.approx(60e-12, abs=0.5e-12)
    assert r["first_error_s"] == pytest.approx(900e-12, abs=0.5e-12)
    assert r["free_run_ppm"] == pytest.approx(2000, abs=1)
    assert r["inside_window"] and r["vctrl_mean_min_v"] == pytest.approx(0.6)
    # the rest of the run after the held cycles: 200 ps at cycle 34
    assert r["after_lock_max_s"] == pytest.approx(200e-12, abs=0.5e-12)


def test_overshoot_is_the_largest_after_the_crossing_either_way():
    late = list(PULL_IN)
    late[9], late[11] = -40, -70            # the larger excursion now comes later
    for errors, want in ((PULL_IN, 60), (late, 70)):
        r = acq.judge(run_data(np.array(errors) * PS)[0], RELEASE, FREF, VDD)
        assert r["overshoot_s"] == pytest.approx(want * PS, abs=0.5e-12)
    # a fb edge late by a factor of two more at cycle 10 shows
    doubled = list(PULL_IN)
    doubled[9] = -120
    r = acq.judge(run_data(np.array(doubled) * PS)[0], RELEASE, FREF, VDD)
    assert r["overshoot_s"] == pytest.approx(120e-12, abs=0.5e-12)


def test_a_loop_that_never_holds_does_not_lock():
    errors = 30e-12 * (-1.0) ** np.arange(60)
    r = acq.judge(run_data(errors)[0], RELEASE, FREF, VDD)
    assert not r["locked"] and r["lock_cycle"] is None and r["lock_s"] is None
    assert r["after_lock_max_s"] is None
    assert r["judged"] == 60
    assert r["last_error_s"] == pytest.approx(-30e-12, abs=0.5e-12)
    assert r["last_vctrl_v"] == pytest.approx(0.6)
    assert r["zero_cycle"] == 2


def test_nineteen_held_cycles_are_not_a_lock():
    errors = np.r_[np.full(10, 80e-12), np.full(19, 5e-12)]
    r = acq.judge(run_data(errors)[0], RELEASE, FREF, VDD)
    assert not r["locked"]
    r = acq.judge(run_data(np.r_[errors, 5e-12])[0], RELEASE, FREF, VDD)
    assert r["locked"] and r["lock_cycle"] == 11


def test_a_lock_past_the_limit_is_not_a_lock_in_time():
    errors = np.r_[np.full(30, 80e-12), np.full(20, 5e-12)]
    data, fbs = run_data(errors)
    r = acq.judge(data, RELEASE, FREF, VDD, limit=100e-9)
    assert r["lock_cycle"] == 31 and not r["locked"]
    assert r["lock_s"] > 100e-9


def test_vctrl_that_leaves_the_window():
    t0 = RELEASE + 5 * T
    for level, inside in ((0.25, False), (VDD - 0.25, False), (0.35, True)):
        def vctrl(t, level=level):
            return np.where((t > t0) & (t < t0 + 3 * T), level, 0.6)

        r = acq.judge(run_data(np.full(60, 5e-12), vctrl)[0], RELEASE, FREF, VDD)
        assert r["inside_window"] is inside
        assert min(r["vctrl_mean_min_v"], VDD - r["vctrl_mean_max_v"]) == pytest.approx(
            min(level, VDD - level), abs=1e-3)
    # the judged span ends with the held run, so a later dip does not count
    r = acq.judge(run_data(np.full(80, 5e-12), vctrl=lambda t: np.where(t > RELEASE + 60 * T, 0.1, 0.6))[0],
                  RELEASE, FREF, VDD)
    assert r["inside_window"]


def test_a_pump_pulse_is_not_a_cycle_outside_the_window():
    t0 = RELEASE + 10 * T
    spike = lambda t: np.where((t > t0) & (t < t0 + 100e-12), 0.1, 0.6)
    r = acq.judge(run_data(np.full(40, 5e-12), spike)[0], RELEASE, FREF, VDD)
    assert r["inside_window"]
    assert r["vctrl_min_v"] == pytest.approx(0.1)
    assert r["vctrl_mean_min_v"] > 0.58


def test_a_wrap_of_the_error_is_not_a_zero_crossing():
    # fb drifts late past half a period: its nearest reference edge becomes the next one
    errors = np.r_[np.linspace(1.6e-9, 2.4e-9, 9), np.full(30, 2.4e-9)]
    r = acq.judge(run_data(errors)[0], RELEASE, FREF, VDD)
    wrapped = (errors + T / 2) % T - T / 2
    assert np.allclose(r["errors_s"], wrapped, atol=0.5e-12)
    assert r["errors_s"][0] > 0 and r["errors_s"][-1] < 0
    assert r["zero_cycle"] is None and r["overshoot_s"] is None
    assert not r["locked"]


def test_broken_runs_fail():
    data, _ = run_data(np.full(40, 5e-12))
    with pytest.raises(MeasureError):
        acq.judge(data, RELEASE + 1e-9, FREF, VDD)                 # the release moved
    with pytest.raises(MeasureError):
        acq.judge(data, RELEASE, 245e6, VDD)                       # another reference
    for name in acq.SAVED:
        cut = {k: v for k, v in data.items() if k != name}
        with pytest.raises(MeasureError):
            acq.judge(cut, RELEASE, FREF, VDD)
    held = dict(data, **{"v(hold)": np.zeros_like(data["time"])})
    with pytest.raises(MeasureError):
        acq.judge(held, RELEASE, FREF, VDD)                        # hold never released
    nan = dict(data, **{"v(xpll.vctrl)": np.where(data["time"] > 100e-9, np.nan, 0.6)})
    with pytest.raises(MeasureError):
        acq.judge(nan, RELEASE, FREF, VDD)
    with pytest.raises(MeasureError):
        acq.judge(run_data(np.full(40, 5e-12), glitch=RELEASE + 30 * T + 2.5e-9)[0], RELEASE, FREF, VDD)
    with pytest.raises(MeasureError):
        acq.judge(run_data(np.full(40, 5e-12), drop_fb=25)[0], RELEASE, FREF, VDD)


def test_first_lock_known_answers():
    assert acq.first_lock(np.r_[50e-12, np.full(20, 10e-12)]) == 2
    assert acq.first_lock(np.full(20, -19e-12)) == 1
    assert acq.first_lock(np.r_[np.full(19, 5e-12), 25e-12, np.full(19, 5e-12)]) is None
    assert acq.first_lock(np.r_[np.full(19, 5e-12), -25e-12, np.full(20, 5e-12)]) == 21
    with pytest.raises(MeasureError):
        acq.first_lock(np.r_[np.full(20, 5e-12), np.nan])


def test_nearest_errors_bad_input_fails():
    refs = np.arange(10) * T
    with pytest.raises(MeasureError):
        acq.nearest_errors(refs, np.array([3 * T, 2 * T]), T)      # not increasing
    with pytest.raises(MeasureError):
        acq.nearest_errors(refs, np.array([11 * T]), T)            # past the references
    e, i = acq.nearest_errors(refs, np.array([2 * T + 10e-12, 3 * T - 30e-12]), T)
    assert np.allclose(e, [10e-12, -30e-12]) and list(i) == [2, 3]


# ---- the deck and its pieces ----

@pytest.fixture
def ctx(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text("* slow\n.temp 125\n.param vdd=1.14\n")
    n = tmp_path / "cells.spice"
    n.write_text("* cells\n")
    return Context("slow", 1.14, 125.0, str(h), str(n), str(tmp_path / "w"))


def test_deck_holds_vmid_then_releases_with_the_pfd(ctx):
    t_release = acq.release_time(FREF)
    assert t_release == pytest.approx(60.5e-9)                     # 15 reference periods, then 0.5 ns
    tstop = acq.run_end(t_release, FREF)
    assert tstop == pytest.approx(t_release + 1.5e-6 + 21 * T + cl.END_MARGIN)
    assert acq.run_end(t_release, FREF, max_time=200e-9) == 200e-9
    text = acq.deck_text(ctx, 5, FREF, t_release, tstop)
    lines = text.splitlines()
    assert "vhold hold_s 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)" in lines
    assert ".save v(xpll.refb) v(xpll.fb) v(xpll.vctrl) v(pfd_rstb) v(hold)" in lines
    for want in (".param vpre=0.570000", ".param trel=6.050000e-08", ".param fref=2.500000e+08",
                 ".param b0v=1", ".param b1v=0", ".param b2v=1", ".param b3v=0",
                 f".tran 2.5e-12 {tstop:.6e} 0 2.5e-12", f".include {ctx.header}", f".include {ctx.netlist}"):
        assert want in lines
    # one transient to its end: a stop and resume would move the steps after it
    assert "stop" not in text and "resume" not in text and lines.count("run") == 1
    assert "wrdata acquire.txt v(xpll.refb) v(xpll.fb) v(xpll.vctrl) v(pfd_rstb) v(hold)" in lines
    assert text.endswith(".endc\n.end\n")


def test_deck_without_a_line_to_replace_fails(ctx):
    with pytest.raises(SpiceError):
        cl.netlist_text(ctx, {"no_such_param": "1"}, 1e-7)
    with pytest.raises(SpiceError):
        cl.netlist_text(ctx, {}, 1e-7, replace={"vnone": "vnone a 0 0"})


# ---- the model beside it, and the bench ----

def test_model_relock_at_the_band_and_reference():
    r = acq.model_relock(syn.params(), 7, 245e6)
    print(f"model: relock {r['wake_s'] * 1e6:.3f} us from wake, release at {r['release_s'] * 1e6:.3f} us, "
          f"{r['from_release_s'] * 1e6:.3f} us from it, 20-cycle lock {r['lock_from_release_s'] * 1e6:.3f} us")
    assert r["from_release_s"] == pytest.approx(r["wake_s"] - r["release_s"])
    assert 0 < r["lock_from_release_s"] <= r["from_release_s"]


def test_bench_fails_without_parameters_or_a_reference(tmp_path):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    bench = os.path.join(root, "benches", "acquire.py")
    p = subprocess.run([sys.executable, bench, "--local", "slow", "--params", str(tmp_path / "none.json")],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and "no parameter file" in p.stderr
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    p = subprocess.run([sys.executable, bench, "--local", "slow", "--params", str(bad)],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and "not JSON" in p.stderr
    p = subprocess.run([sys.executable, bench, "--local", "tt"], capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and "--fref" in p.stderr
    p = subprocess.run([sys.executable, bench, "--local", "tt", "--fref", "230e6"],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and "outside 240-250 MHz" in p.stderr
    assert math.isclose(acq.FREF_AT["slow"], 250e6) and math.isclose(acq.FREF_AT["fast"], 240e6)


def test_plot_writes_a_picture(tmp_path):
    data, _ = run_data(np.array(PULL_IN) * PS)
    r = acq.judge(data, RELEASE, FREF, VDD)
    same = acq.model_same_start(syn.params(), 7, dict(r, fref_hz=245e6, period_s=1 / 245e6))
    path = tmp_path / "acquire.png"
    acq.plot(str(path), data, r, same, "slow", 0, VDD)
    assert path.stat().st_size > 5000


def test_model_from_the_runs_own_start():
    fref, first, offset = 245e6, 150e-12, 1500.0
    res = {"period_s": 1 / fref, "fref_hz": fref, "first_error_s": first, "free_run_ppm": offset,
           "fb_s": np.array([2.5e-9])}
    same = acq.model_same_start(syn.params(), 7, res)
    times, errors = ev.phase_step(syn.params(), 7, first, fref_hz=fref, freq_error=offset * 1e-6, cycles=80)
    lock = acq.first_lock(errors)
    fb = times + errors
    print(f"model from the run's start: lock at cycle {same['lock_cycle']}, {same['lock_s'] * 1e9:.3f} ns")
    assert same["lock_cycle"] == lock
    assert same["lock_s"] == pytest.approx(fb[lock - 1] - fb[0] + 2.5e-9, abs=1e-15)
    assert same["fb_s"][0] == pytest.approx(2.5e-9)
    assert np.allclose(same["errors_s"][:80], errors, atol=1e-18)
