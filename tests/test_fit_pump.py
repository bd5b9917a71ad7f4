"""Pump and pfd fit readouts, on signals with known answers"""
import os
import re

import numpy as np
import pytest

from coquel import measure as M
from coquel.fit.pump import (BLIND_FINE, BLIND_PROBE, BLIND_T0, CHARGE_ERRORS, PFD_FIRST, PFD_SECOND, PUMP_T1,
                             PUMP_T2, PUMP_W1, PUMP_W2, blind_edge, blind_readout, blind_sources, both_on_difference,
                             charge_readout, charge_schedule, edge_pairs, overlap, pfd_blind, pfd_lock, pfd_readout,
                             pump_diff_voltages, pump_up_current, tail_fit, tail_shares, worst_blind, zero_crossing)
from coquel.measure import MeasureError


# ---- pump ------------------------------------------------------------------------------------

def test_both_on_difference_known_and_factor():
    print("both-on windows: up less dn from the charge meter")
    t = np.linspace(0, 3e-9, 3001)
    diff = 12e-6
    on = ((t > PUMP_T1) & (t < PUMP_T1 + PUMP_W1)) | ((t > PUMP_T2) & (t < PUMP_T2 + PUMP_W2))
    q = np.cumsum(np.where(on, diff, 0.0)) * (t[1] - t[0]) * 1e12      # V = pC
    q += 5e-3 * ((t > PUMP_T1).astype(float) + (t > PUMP_T2))                 # the same switching charge in each
    assert both_on_difference(t, q) == pytest.approx(diff, rel=1e-2)
    assert both_on_difference(t, -q) == pytest.approx(-diff, rel=1e-2)
    with pytest.raises(MeasureError):
        both_on_difference(t[:1000], q[:1000])


def test_pump_up_current_and_grid():
    v = np.linspace(0, 1.2, 13)
    i = np.full(13, 360e-6)
    assert np.allclose(pump_up_current(v, i, v), 360e-6)
    with pytest.raises(MeasureError):
        pump_up_current(v[::-1], i, v)
    with pytest.raises(MeasureError):
        pump_up_current(v, -i, v)
    assert np.allclose(pump_diff_voltages(v), [0.0, 0.1, 0.6, 1.1, 1.2])


# ---- pfd -------------------------------------------------------------------------------------

def pulses(t, starts, widths, vdd=1.2):
    v = np.zeros_like(t)
    for a, w in zip(starts, widths):
        v[(t >= a) & (t < a + w)] = vdd
    return v


def test_overlap_edge_pairs_and_zero_crossing():
    print("pfd: both-on time, edge pairs and the zero of the charge")
    t = np.linspace(0, 20e-9, 200001)
    up = pulses(t, [2e-9, 6e-9, 10e-9], [300e-12] * 3)
    dn = pulses(t, [2.05e-9, 6.05e-9, 10.05e-9], [250e-12] * 3)
    assert overlap(t, up, dn, 0.6, 1e-9, 12e-9) == pytest.approx(250e-12, abs=2e-12)
    assert overlap(t, dn, up, 0.6, 1e-9, 12e-9) == pytest.approx(250e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        overlap(t, up, np.zeros_like(t), 0.6, 1e-9, 12e-9)
    ref = np.array([1e-9, 5e-9])
    assert np.allclose(edge_pairs(ref, ref + 3e-12, 4e-9), 3e-12)
    with pytest.raises(MeasureError):
        edge_pairs(ref, ref + 2.5e-9, 4e-9)
    assert zero_crossing([-5e-12, 5e-12], [-3e-15, 1e-15]) == pytest.approx(2.5e-12)
    with pytest.raises(MeasureError):
        zero_crossing([1e-12, 1e-12], [0.0, 1.0])


def synthetic_pfd_run(gain=450e-6, offset=2e-12, reset=250e-12):
    """A pfd_lock run of PFD_FIRST cycles with fb 5 ps early, then fb 5 ps late: ref and
    fb with 30 ps ramps, up and dn reset together a both-on time after the later edge, and
    a net charge of gain (phase - offset) a cycle. Returns (data, vdd, t0, per, tb)."""
    vdd, per, t0 = 1.2, 1 / 245e6, 1e-9
    tb = t0 + PFD_FIRST * per
    t = np.arange(0, tb + PFD_SECOND * per + 0.5e-9, 2e-12)
    ref, fb, up, dn, q = (np.zeros_like(t) for _ in range(5))
    acc = 0.0
    for k in range(int((t[-1] - t0) / per) + 1):
        tr = t0 + k * per
        phase = -5e-12 if tr < tb else 5e-12
        tf = tr + phase
        ref += vdd * np.clip((t - tr) / 30e-12, 0, 1) * (t < tr + per / 2)
        fb += vdd * np.clip((t - tf) / 30e-12, 0, 1) * (t < tf + per / 2)
        end = max(tr, tf) + reset
        up[(t >= tr) & (t < end)] = vdd
        dn[(t >= tf) & (t < end)] = vdd
        acc += gain * (phase - offset)
        q[t >= end] = acc * 1e12
    data = {"time": t, "v(ref)": ref, "v(fb)": fb, "v(up)": up, "v(dn)": dn, "v(qi)": q,
            "v(rin)": ref.copy()}
    return data, vdd, t0, per, tb


def test_pfd_readout_known_offset_and_reset():
    print("pfd readout: zero-charge phase and both-on time from a synthetic run")
    offset, reset, gain = 2e-12, 250e-12, 450e-6
    data, vdd, t0, per, tb = synthetic_pfd_run(gain, offset, reset)
    r = pfd_readout(data, vdd, t0, per, tb)
    assert r["offset_s"] == pytest.approx(offset, abs=0.2e-12)
    assert r["reset_delay_s"] == pytest.approx(reset, abs=3e-12)
    assert r["gain_a"] == pytest.approx(gain, rel=0.05)
    data["v(qi)"] = -data["v(qi)"]
    with pytest.raises(MeasureError):
        pfd_readout(data, vdd, t0, per, tb)


def test_pfd_readout_short_parts():
    print("pfd readout: the spur bench's shorter parts (6 and 5 cycles, 3 read)")
    vdd, per, t0, first, second, read = 1.2, 1 / 250e6, 1e-9, 6, 5, 3
    tb = t0 + first * per
    t = np.arange(0, tb + second * per + 0.5e-9, 2e-12)
    offset, reset, gain = -3e-12, 250e-12, 370e-6
    ref, fb, up, dn, q = (np.zeros_like(t) for _ in range(5))
    acc = 0.0
    for k in range(int((t[-1] - t0) / per) + 1):
        tr = t0 + k * per
        phase = -5e-12 if tr < tb else 5e-12
        tf = tr + phase
        ref += vdd * np.clip((t - tr) / 30e-12, 0, 1) * (t < tr + per / 2)
        fb += vdd * np.clip((t - tf) / 30e-12, 0, 1) * (t < tf + per / 2)
        end = max(tr, tf) + reset
        up[(t >= tr) & (t < end)] = vdd
        dn[(t >= tf) & (t < end)] = vdd
        acc += gain * (phase - offset)
        q[t >= end] = acc * 1e12
    data = {"time": t, "v(ref)": ref, "v(fb)": fb, "v(up)": up, "v(dn)": dn, "v(qi)": q}
    r = pfd_readout(data, vdd, t0, per, tb, second, read)
    assert r["offset_s"] == pytest.approx(offset, abs=0.2e-12)
    assert r["gain_a"] == pytest.approx(gain, rel=0.05)
    with pytest.raises(MeasureError):
        pfd_readout(data, vdd, t0, per, tb, second, 7)        # the first part has only six ref edges
    with pytest.raises(MeasureError):
        pfd_readout(data, vdd, t0, per, tb, second + 2, read)  # the second part runs past the data


@pytest.mark.parametrize("cycles", [(6, 5, 1), (3, 5, 3), (6, 3, 3), (6, 5, 2.5)])
def test_pfd_lock_bad_cycles_fail(cycles):
    with pytest.raises(MeasureError):
        pfd_lock(None, 3, 0.6, 250e6, cycles=cycles)


# ---- the pfd's blind time ----------------------------------------------------------------------

def pwl_of(deck, name):
    """(times, values) of the PWL source `name` in a deck."""
    m = re.search(rf"^{name} \S+ 0 PWL\((.*)\)$", deck, re.M)
    if m is None:
        raise AssertionError(f"no PWL source {name} in the deck")
    items = m.group(1).split()
    t = np.array([float(x.rstrip("p")) * 1e-12 for x in items[0::2]])
    return t, np.array([float(x) for x in items[1::2]])


def ideal_pfd(edges, low, reset, blind, delay=40e-12):
    """Output intervals of a tri-state detector with a reset delay, a blind time per side
    and an output delay: edges is a sorted list of (t, side); low the (start, end)
    intervals of rstb low."""
    set_at, intervals = {}, {"up": [], "dn": []}
    pfd = {"blind": {"up": -1.0, "dn": -1.0}, "pending": {}, "reset": None}

    def clear(t):
        for side, t0 in set_at.items():
            intervals[side].append((t0 + delay, t + delay))
        set_at.clear()

    def set_side(side, t):
        set_at.setdefault(side, t)
        if len(set_at) == 2:
            pfd["reset"] = t + reset
            first = "up" if side == "dn" else "dn"
            pfd["blind"] = {first: t + blind[first], side: pfd["reset"]}

    events = sorted([(t, "edge", side) for t, side in edges] + [(a, "low", None) for a, _ in low])
    for t, kind, side in events:
        while pfd["reset"] is not None and pfd["reset"] <= t:
            t_reset, pfd["reset"] = pfd["reset"], None
            clear(t_reset)
            pending, pfd["pending"] = pfd["pending"], {}
            for s in sorted(pending, key=pending.get):
                set_side(s, t_reset)
        if kind == "low":
            clear(t)
            pfd["pending"], pfd["reset"] = {}, None
        elif not (any(a <= t < b for a, b in low) or t < pfd["blind"][side]):
            if pfd["reset"] is not None:
                pfd["pending"].setdefault(side, t)
            else:
                set_side(side, t)
    return intervals


class BlindDeck:
    """A stand-in for the corner's context: each deck's PWL sources drive an ideal
    detector with known blind times, whose waveforms go to blind.txt."""

    def __init__(self, tmp_path, blind_ref, blind_fb, reset=250e-12):
        self.vdd, self.corner, self.workdir = 1.2, "test", str(tmp_path)
        self.netlist = str(tmp_path / "cells.spice")
        with open(self.netlist, "w") as f:
            for cell, ports in (("bias", "vdd vss en iref ib_vco ib_div1 ib_div2 ib_c2c ib_buf vmid"),
                                ("ref_buf", "vdd vss in out"), ("pfd", "vdd vss ref fb rstb up upb dn dnb"),
                                ("cp", "vdd vss up upb dn dnb out iref b1 b2 b3 hold vmid"),
                                ("lpf", "vctrl vss"), ("vwin", "vdd vss vctrl vlo vhi")):
                f.write(f".subckt {cell} {ports}\n.ends {cell}\n")
        self.blind = {"up": blind_ref, "dn": blind_fb}
        self.reset = reset
        self.runs = 0

    def deck(self, title, body):
        return body

    def run(self, name, text, outputs=()):
        self.runs += 1
        d = os.path.join(self.workdir, name)
        os.makedirs(d, exist_ok=True)
        t = np.arange(0, float(re.search(r"^tran 2p (\S+)", text, re.M).group(1)), 2e-12)
        waves, edges = {}, []
        for source, side in (("vr", "up"), ("vf", "dn")):
            tp, vp = pwl_of(text, source)
            waves[side] = np.interp(t, tp, vp)
            edges += [(a + 15e-12, side) for a, v0, v1 in zip(tp[:-1], vp[:-1], vp[1:]) if v0 < v1]
        tp, vp = pwl_of(text, "vrs")
        low = [(a, b) for a, b, v in zip(tp[1::4], tp[3::4], vp[1::4])]
        out = ideal_pfd(sorted(edges), low, self.reset, self.blind)
        cols = [t, waves["up"], waves["dn"]]
        for side in ("up", "dn"):
            v = np.zeros_like(t)
            for a, b in out[side]:
                v[(t >= a) & (t < b)] = self.vdd
            cols.append(v)
        np.savetxt(os.path.join(d, "blind.txt"), np.array(cols).T, header="time v(ref) v(fb) v(up) v(dn)",
                   comments="")
        self.last_wall = 0.0
        return d


@pytest.mark.parametrize("blind_ref, blind_fb", [(433e-12, 362e-12), (362e-12, 433e-12)])
def test_pfd_blind_known_times_both_orders(tmp_path, blind_ref, blind_fb):
    print(f"blind time: an ideal detector blind for {blind_ref * 1e12:.0f} ps (ref) and {blind_fb * 1e12:.0f} ps (fb)")
    ctx = BlindDeck(tmp_path, blind_ref, blind_fb)
    r = pfd_blind(ctx, 7, 0.6)
    assert ctx.runs == 2
    for order, want in (("ref", blind_ref), ("fb", blind_fb)):
        got = r[f"blind_{order}_s"]
        print(f"  {order}: {got * 1e12:.1f} ps")
        assert want <= got < want + BLIND_FINE + 1e-12
    assert worst_blind(r) == (("ref", r["blind_ref_s"]) if blind_ref > blind_fb else ("fb", r["blind_fb_s"]))


def test_blind_edge_and_bad_sweeps():
    assert blind_edge([(0.3e-9, False), (0.1e-9, False), (0.5e-9, True), (0.4e-9, True)]) == (0.3e-9, 0.4e-9)
    for points in ([(0.1e-9, False), (0.2e-9, False)],                    # never seen
                   [(0.1e-9, True), (0.2e-9, True)],                      # never lost
                   [(0.1e-9, False), (0.2e-9, True), (0.3e-9, False), (0.4e-9, True)],
                   [(0.1e-9, False)]):
        with pytest.raises(MeasureError):
            blind_edge(points)
    with pytest.raises(MeasureError):
        blind_sources(1.2, [("ref", 1.7e-9)])


def test_blind_readout_garbled_run_fails(tmp_path):
    ctx = BlindDeck(tmp_path, 400e-12, 400e-12)
    probes = [("ref", 0.2e-9), ("fb", 0.6e-9)]
    ref, fb, rstb = blind_sources(1.2, probes)
    d = ctx.run("x", f"{ref}\n{fb}\n{rstb}\ntran 2p {BLIND_T0 + 2 * BLIND_PROBE:.6g}\n")
    data = M.read_wrdata(os.path.join(d, "blind.txt"))
    assert [seen for _, _, seen in blind_readout(data, 1.2, probes)] == [False, True]
    dead = dict(data, **{"v(dn)": np.zeros_like(data["v(dn)"])})
    with pytest.raises(MeasureError):
        blind_readout(dead, 1.2, probes)               # fb never sets dn
    with pytest.raises(MeasureError):
        blind_readout(data, 1.2, probes + [("ref", 0.4e-9)])   # a probe past the run


# ---- the pump's charge per window -------------------------------------------------------------

PER = 1 / 245e6
A_FAST, B_SLOW = 0.25, 0.7           # per-window decays of the two tails


def direct_charge(e):
    return 320e-6 * e + 40.0 * e * np.abs(e) + 0.2e-15


def tails(e):
    single = direct_charge(e) - direct_charge(0.0)
    return 0.15 * single, -0.12 * single


def charge_run(schedule, held_gain=1.0, vdd=1.2, reset=250e-12, dt=2e-12):
    """A run of the charge deck from an ideal pump: each window's charge is its direct
    charge plus the two tails of every earlier window, written in closed form, which a
    window carries for as long as dn is on."""
    errors = np.array([e for e, _ in schedule])
    roles = [r for _, r in schedule]
    ref = 3e-9 + np.arange(errors.size) * PER + 15e-12
    fb = ref + errors
    q = direct_charge(errors)
    for k in range(errors.size):
        dn_on = (reset + max(0.0, -errors[k])) / reset
        for j in range(k):
            fast, slow = tails(errors[j])
            q[k] += dn_on * (fast * (1 - A_FAST) * A_FAST ** (k - j - 1) + slow * (1 - B_SLOW) * B_SLOW ** (k - j - 1))
        if roles[k] == "held":
            q[k] *= held_gain
    t = np.arange(0, ref[-1] + PER, dt)
    cols = {"time": t}
    for name, edges in (("v(ref)", ref), ("v(fb)", fb)):
        v = np.zeros_like(t)
        for a in edges:
            v += vdd * np.clip((t - a + 15e-12) / 30e-12, 0, 1) * (t < a + PER / 2)
        cols[name] = v
    for name, edges in (("v(up)", ref), ("v(dn)", fb)):
        v = np.zeros_like(t)
        for a, end in zip(edges, np.maximum(ref, fb) + reset):
            v[(t >= a + 40e-12) & (t < end + 40e-12)] = vdd
        cols[name] = v
    cols["v(qi)"] = 1e12 * np.array([q[ref + 100e-12 < x].sum() for x in t[::50]]).repeat(50)[:t.size]
    return cols


@pytest.fixture(scope="module")
def charge_data():
    return charge_run(charge_schedule())


def test_charge_readout_known_table_and_tails(charge_data):
    print("charge table: direct charge, two tails and their time constants from an ideal pump's run")
    r = charge_readout(charge_data, 1.2, PER, charge_schedule())
    e = np.array(r["error_s"])
    assert e.size == len(CHARGE_ERRORS) + 1
    assert np.allclose(r["direct_c"], direct_charge(e), rtol=2e-3, atol=2e-18)
    fast, slow = tails(e)
    assert np.allclose(r["fast_c"], fast, rtol=0.02, atol=2e-18)
    assert np.allclose(r["slow_c"], slow, rtol=0.02, atol=2e-18)
    assert r["fast_tau_s"] == pytest.approx(-PER / np.log(A_FAST), rel=0.02)
    assert r["slow_tau_s"] == pytest.approx(-PER / np.log(B_SLOW), rel=0.02)
    assert r["reset_delay_s"] == pytest.approx(250e-12, abs=3e-12)
    assert r["held_deviation"] < 0.005
    whole = 1.03 * 320e-6
    assert r["gain_a"] == pytest.approx(whole, rel=0.01)
    assert r["zero_s"] == pytest.approx(-0.2e-15 / whole, abs=0.02e-12)
    print(f"  gain {r['gain_a'] * 1e6:.1f} uA, zero {r['zero_s'] * 1e12:+.3f} ps, tails {r['fast_tau_s'] * 1e9:.2f} "
          f"and {r['slow_tau_s'] * 1e9:.2f} ns, held within {100 * r['held_deviation']:.3f} %")
    next_window = 0.15 * (1 - A_FAST) - 0.12 * (1 - B_SLOW)
    assert tail_shares(r, -100e-12, PER) == pytest.approx((0.03 / 1.03, next_window / 1.03), rel=0.03)
    with pytest.raises(MeasureError):
        tail_shares(r, 150e-12, PER)


def test_charge_readout_reports_a_held_mismatch_and_catches_a_sign_and_short_runs(charge_data):
    schedule = charge_schedule()
    # held windows 8 % above what the table predicts: reported as such (the row
    # charge_replay judges it), with the fit still made
    r = charge_readout(charge_run(schedule, held_gain=1.08), 1.2, PER, schedule)
    assert 0.06 < r["held_deviation"] < 0.10
    flipped = dict(charge_data, **{"v(qi)": -charge_data["v(qi)"]})
    with pytest.raises(MeasureError):
        charge_readout(flipped, 1.2, PER, schedule)
    cut = {k: v[: v.size // 2] for k, v in charge_data.items()}
    with pytest.raises(MeasureError):
        charge_readout(cut, 1.2, PER, schedule)
    with pytest.raises(MeasureError):
        tail_fit(np.zeros(5), ["after"] * 5)


def test_schedule_roles():
    s = charge_schedule(errors=(10e-12, -10e-12), quiet=3, after=2, held=(50e-12,), held_windows=4, held_after=5)
    assert [r for _, r in s] == ["quiet"] * 3 + ["single", "after", "after"] * 2 + ["held"] * 4 + ["after"] * 5
    assert [e for e, _ in s][3] == 10e-12 and [e for e, _ in s][6] == -10e-12


def test_pfd_readout_returns_a_falling_charge_when_asked():
    # a synthetic run whose charge falls as fb comes later: failed by default, returned
    # with its negative gain for a search that steps past it
    data, vdd, t0, per, tb = synthetic_pfd_run(gain=-450e-6)
    with pytest.raises(MeasureError):
        pfd_readout(data, vdd, t0, per, tb)
    r = pfd_readout(data, vdd, t0, per, tb, rising=False)
    assert r["gain_a"] == pytest.approx(-450e-6, rel=0.05)
    assert r["charges"][0] > 0 > r["charges"][1]
