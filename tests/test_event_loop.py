"""Event-driven loop: phase step, relock and the figures"""
import math

import numpy as np
import pytest
from scipy.linalg import expm

from cases import linear_params as lin
from cases import synthetic_params as syn
from coquel import event_loop as ev
from coquel import loop_model as lm
from coquel.measure import MeasureError
from coquel.params import load

R, C1, C2, N = 10e3, 22e-12, 0.75e-12, 32
RG, CG = 2.2e3, 0.39e-12


def state_matrix(r=R, c1=C1, c2=C2, rg=RG, cg=CG):
    """dv/dt = A v + b i for v = (v1, v2, vg), written node by node."""
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                  [1 / (r * c2), -1 / (r * c2) - 1 / (rg * c2), 1 / (rg * c2)],
                  [0.0, 1 / (rg * cg), -1 / (rg * cg)]])
    return a, np.array([0.0, 1 / c2, 0.0])


def expm_step(v, i, h, with_phase=False):
    """The filter's voltages h after v with a constant current i, and the time integral
    of vg over h, by the matrix exponential of the system with i and that integral as
    extra states."""
    a, b = state_matrix()
    big = np.zeros((5, 5))
    big[:3, :3], big[:3, 3], big[4, 2] = a, b, 1.0
    x = expm(big * h) @ np.concatenate([v, [i, 0.0]])
    return (x[:3], x[4]) if with_phase else x[:3]


def linear_response(step, cycles, kvco, icp, fref):
    """Discrete-time linear loop: each cycle's error dumps Icp e onto C2, then the filter
    relaxes and the oscillator's extra phase, from the gates' voltage, moves the next fb
    edge."""
    period, f0 = 1 / fref, N * fref
    v = np.zeros(3)
    e, out = step, []
    for _ in range(cycles):
        out.append(e)
        v[1] += icp * e / C2
        v, extra = expm_step(v, 0.0, period, with_phase=True)
        e -= kvco * extra / f0
    return np.array(out)


@pytest.fixture(scope="module")
def linear():
    return load(lin.params())


@pytest.fixture(scope="module")
def synthetic():
    return load(syn.params())


def test_small_step_follows_the_linear_response(linear):
    fref = float(linear.f(7, 0.6)) / N
    for step in (5e-12, -5e-12):
        _, errors = ev.phase_step(linear, 7, step, v_lock=0.6, cycles=80)
        want = linear_response(step, 80, lin.KVCO, lin.ICP, fref)
        worst = np.max(np.abs(errors - want)) / abs(step)
        print(f"step {step * 1e12:+.0f} ps: largest difference {worst * 100:.4f} % of the step")
        assert worst < 0.002
        # twice the pump current would be caught
        doubled = linear_response(step, 80, lin.KVCO, 2 * lin.ICP, fref)
        assert np.max(np.abs(errors - doubled)) / abs(step) > 0.1
    # a step of either sign is the mirror of the other
    up = ev.phase_step(linear, 7, 50e-12, v_lock=0.6)[1]
    down = ev.phase_step(linear, 7, -50e-12, v_lock=0.6)[1]
    assert np.max(np.abs(up + down)) < 0.2e-12


def test_phase_step_signs_and_settling(synthetic):
    for step in (100e-12, -100e-12):
        times, errors = ev.phase_step(synthetic, 7, step, v_lock=0.6, cycles=60)
        settle = ev.settle_cycles(synthetic, 7, step, v_lock=0.6, cycles=60)
        print(f"step {step * 1e12:+.0f} ps: settles in {settle} cycles, error "
              f"{errors[0] * 1e12:+.1f} -> {errors[-1] * 1e12:+.2f} ps")
        assert errors[0] == pytest.approx(step, abs=2e-12)
        assert np.sign(errors[3]) == np.sign(step) and abs(errors[3]) < abs(step)
        assert 5 <= settle <= 20
        assert np.allclose(np.diff(times), times[1] - times[0], rtol=1e-9)


def test_frequency_error_moves_the_error_its_way(synthetic):
    base = ev.phase_step(synthetic, 7, 0.0, v_lock=0.6, cycles=20)[1]
    fast = ev.phase_step(synthetic, 7, 0.0, v_lock=0.6, freq_error=+1e-3, cycles=20)[1]
    slow = ev.phase_step(synthetic, 7, 0.0, v_lock=0.6, freq_error=-1e-3, cycles=20)[1]
    # a fast oscillator brings fb early: negative error first
    assert np.max(np.abs(base)) < 0.5e-12
    print("fast:", np.round(fast[:6] * 1e12, 2), "slow:", np.round(slow[:6] * 1e12, 2))
    assert fast[3] < -5e-12 and slow[3] > 5e-12
    assert np.allclose(fast, -slow, atol=0.1 * np.max(np.abs(fast)))


def test_static_offset_is_the_charge_tables_zero():
    # a mismatched pump still settles at the table's zero, and the zero moves it
    d = syn.params()
    for entry in d["pump"]["codes"].values():
        entry["i_up"] = [x * 1.04 for x in entry["i_up"]]
    icp = d["charge"]["direct_c"][-1] / d["charge"]["error_s"][-1]
    for offset in (0.0, 6e-12, -6e-12):
        d["pfd"]["offset_s"] = offset
        d["charge"] = syn.charge(icp, offset=offset, fast=0.1, slow=-0.05)
        _, errors = ev.phase_step(d, 7, 30e-12, v_lock=0.6, cycles=500)
        print(f"offset {offset * 1e12:+.0f} ps: error ends at {errors[-1] * 1e12:+.3f} ps")
        assert errors[-1] == pytest.approx(offset, abs=0.3e-12)


def test_phase_integral_against_closed_form(synthetic):
    # Hold relaxes vctrl to vmid with tau and the gates follow through tg. With a straight
    # curve the phase is f0 t + K (A tau (1 - e^-t/tau) + B tg (1 - e^-t/tg)), where
    # A = dv tau / (tau - tg) and A + B = dv.
    linear = load(lin.params())
    loop = ev.Loop(linear, 245e6, 7, 0.9)
    loop.hold = loop.running = True
    loop.set_div(True)
    loop.run(2e-6)
    f0 = float(linear.f(7, linear.vmid))
    tau, dv, tg = linear.hold_tau, 0.9 - linear.vmid, linear.rg * linear.cg
    a = dv * tau / (tau - tg)

    def cycles(t):
        return f0 * t + lin.KVCO * (a * tau * (1 - math.exp(-t / tau)) + (dv - a) * tg * (1 - math.exp(-t / tg)))

    taps = np.array(loop.taps)
    want = [16 + 128 * j for j in range(taps.size)]
    worst = max(abs(cycles(t) - w) for t, w in zip(taps, want)) / f0
    print(f"{taps.size} tap edges in hold, worst timing error {worst * 1e15:.3f} fs")
    assert taps.size > 100 and worst < 10e-15


def test_stale_up_drives_the_filter_in_closed_form():
    # pfd running but the divider in reset: up stays on and a 1 uA pump charges the filter
    icp = 1e-6
    loop = ev.Loop(lin.params(icp=icp), 245e6, 7, 0.3)
    loop.pump_on = True
    loop.set_pfd(True)
    loop.run(20e-9)
    start = loop.t
    v = np.array(loop.v)
    loop.run(start + 15e-9)
    want = expm_step(v, icp, 15e-9)
    assert loop.up and not loop.dn
    assert loop.v2 - v[1] > 1e-3
    assert np.allclose(loop.v, want, rtol=0, atol=1e-12)


def test_filter_with_a_constant_current_into_three_branches():
    print("filter: constant current, against the matrix exponential and the settled offsets")
    f = ev.Filter(R, C1, C2, RG, CG)
    v0 = np.array([0.52, 0.61, 0.57])
    for i, h in ((360e-6, 0.3e-9), (-50e-6, 4e-9), (1e-6, 80e-9)):
        path = f.path(v0.tolist(), i)
        got = np.array([path.at(j, h) for j in range(3)])
        want = expm_step(v0, i, h)
        print(f"  i {i * 1e6:+.0f} uA, {h * 1e9:.1f} ns: vg {got[2]:.9f} V (matrix exponential {want[2]:.9f} V)")
        assert np.allclose(got, want, rtol=0, atol=1e-12)
        # the whole charge rises by i h
        charge = C1 * got[0] + C2 * got[1] + CG * got[2]
        assert charge == pytest.approx(C1 * v0[0] + C2 * v0[1] + CG * v0[2] + i * h, rel=1e-12)

    # long after, every node rises at i / Ct, with the offsets of the current's split
    i, h, ct = 100e-6, 2e-6, C1 + C2 + CG
    path = f.path(v0.tolist(), i)
    v1, v2, vg = (path.at(j, h) for j in range(3))
    assert path.b == pytest.approx([i / ct] * 3, rel=1e-12)
    assert v2 - v1 == pytest.approx(i * R * C1 / ct, rel=1e-9)
    assert v2 - vg == pytest.approx(i * RG * CG / ct, rel=1e-9)
    assert not v2 - vg == pytest.approx(2 * i * RG * CG / ct, rel=0.1)
    assert vg < v2                       # the gates lag vctrl while it rises

    # the modes: the gates' own near Rg (Cg C2 / (Cg + C2)), the filter's near R (C2 + Cg)
    fast, slow = sorted(f.taus)
    rates = np.sort(-np.linalg.eigvals(state_matrix()[0]).real)
    assert [1 / slow, 1 / fast] == pytest.approx(rates[1:].tolist(), rel=1e-9)
    assert fast == pytest.approx(RG * CG * C2 / (CG + C2), rel=0.2)


def test_filter_without_gates_is_the_two_branch_update():
    print("filter: Cg = 0 is the two-branch filter, vg at vctrl")
    f = ev.Filter(R, C1, C2, RG, 0.0)
    assert f.gate == 1 and len(f.taus) == 1
    v1, v2, i, h = 0.52, 0.61, 360e-6, 3e-9
    path = f.path([v1, v2], i)
    ct = C1 + C2
    tau = R * C1 * C2 / ct
    d_inf = i * R * C1 / ct
    d = d_inf + (v2 - v1 - d_inf) * math.exp(-h / tau)
    vm = (C1 * v1 + C2 * v2) / ct + i * h / ct
    assert path.at(1, h) == pytest.approx(vm + C1 / ct * d, abs=1e-12)
    assert path.at(0, h) == pytest.approx(vm - C2 / ct * d, abs=1e-12)
    assert f.taus[0] == pytest.approx(tau, rel=1e-12)

    # a vanishing gate branch comes to the same
    small = ev.Filter(R, C1, C2, RG, 1e-20).path([v1, v2, v2], i)
    assert small.at(2, h) == pytest.approx(path.at(1, h), abs=1e-6)


def test_held_filter_gates_follow_vctrl():
    print("filter: hold relaxes C1 and C2 to vmid, the gates follow through Rg Cg")
    f = ev.Filter(R, C1, C2, RG, CG)
    vmid, tau, tg = 0.6, 0.25e-6, RG * CG
    v = [0.9, 0.8, 0.5]
    path = f.held(v, vmid, tau)
    for h in (0.2e-9, 2e-9, 50e-9):
        v2 = vmid + (v[1] - vmid) * math.exp(-h / tau)
        assert path.at(1, h) == pytest.approx(v2, abs=1e-12)
        assert path.at(0, h) == pytest.approx(vmid + (v[0] - vmid) * math.exp(-h / tau), abs=1e-12)

        # tg vg' = v2 - vg, integrated on a fine grid
        t = np.linspace(0, h, 20001)
        drive = vmid + (v[1] - vmid) * np.exp(-t / tau)
        vg = v[2]
        for k in range(t.size - 1):
            dt = t[k + 1] - t[k]
            vg += dt * ((drive[k] + drive[k + 1]) / 2 - vg) / tg / (1 + dt / (2 * tg))
        assert path.at(2, h) == pytest.approx(vg, abs=1e-6)


def test_phase_step_bad_input_fails(synthetic):
    with pytest.raises(lm.ModelError):
        ev.phase_step(synthetic, 7, 100e-12)                          # neither fref nor v
    with pytest.raises(lm.ModelError):
        ev.phase_step(synthetic, 7, 100e-12, fref_hz=245e6, v_lock=0.6)
    with pytest.raises(lm.ModelError):
        ev.phase_step(synthetic, 7, 3e-9, v_lock=0.6)                 # past half a period
    with pytest.raises(lm.ModelError):
        ev.phase_step(synthetic, 0, 100e-12, fref_hz=230e6)           # band 0 cannot make it


def test_relock_from_standby(synthetic):
    for v in (0.45, 0.75):
        t, fb, errors = ev.relock(synthetic, 7, v_lock=v, trace=True)
        print(f"band 7, lock voltage {v} V: relock {t * 1e6:.3f} us")
        assert 0.3e-6 < t < 1.5e-6
        # no fb edge is judged before the dividers restart, and the end holds
        assert fb[0] > synthetic.vco_start
        assert np.all(np.abs(errors[fb >= t]) <= 20e-12)
        assert np.abs(errors[fb < t][-1]) > 20e-12


def test_relock_that_never_settles_is_infinite():
    # a 40 ps static offset keeps the error outside 20 ps for good
    d = syn.params()
    d["pfd"]["offset_s"] = 40e-12
    d["charge"] = syn.charge(d["charge"]["direct_c"][-1] / d["charge"]["error_s"][-1], offset=40e-12)
    assert ev.relock(d, 7, v_lock=0.6) == math.inf


def test_relock_worst_in_both_orders(monkeypatch, synthetic):
    region = {7: {"v_lo": 0.45, "v_hi": 0.75}, 8: {"v_lo": 0.44, "v_hi": 0.74}}
    for slow in ((7, 0.75), (8, 0.44)):
        def relock(p, band, v_lock, slow=slow):
            return 1.2e-6 if (band, v_lock) == slow else 0.7e-6

        monkeypatch.setattr(ev, "relock", relock)
        fig = ev.relock_figures(synthetic, region)
        assert fig["relock_us"] == pytest.approx(1.2) and fig["relock_at"][0::2] == slow


def test_model_figures(synthetic):
    fig = ev.model_figures(synthetic)
    print("synthetic case:", {k: round(v, 4) for k, v in fig["figures"].items()}, fig["worst"])
    assert set(fig["figures"]) == {"bw_min_mhz", "bw_max_mhz", "peaking_max_db", "jitter_ps",
                                   "vco_pn_1mhz_dbc", "relock_us"}
    assert all(math.isfinite(x) for x in fig["figures"].values())
    assert fig["figures"]["relock_us"] == pytest.approx(
        max(r["relock_s"] for r in fig["relock_rows"]) * 1e6)
    assert len(fig["relock_rows"]) == 2 * len(fig["region"])


def test_relock_times_from_wake_and_from_the_release(synthetic):
    # the release, worked out apart from the loop: the divider on the first logic edge
    # after the oscillator starts, its first fb edge 16 cycles at vmid later, then three
    # logic edges
    fref = 245e6
    step = ev.LOGIC_DIV / fref
    t_div = math.ceil(synthetic.vco_start / step) * step
    t_fb = t_div + 16 / float(synthetic.f(7, synthetic.vmid))
    want = (math.floor(t_fb / step) + 3) * step
    r = ev.relock_times(synthetic, 7, fref_hz=fref)
    print(f"release {r['release_s'] * 1e9:.3f} ns from wake (worked out {want * 1e9:.3f} ns), "
          f"relock {r['wake_s'] * 1e6:.4f} us from wake, {r['from_release_s'] * 1e6:.4f} us from the release")
    assert r["release_s"] == pytest.approx(want, abs=1e-12)
    assert r["wake_s"] == ev.relock(synthetic, 7, fref_hz=fref)
    assert r["from_release_s"] == pytest.approx(r["wake_s"] - want, abs=1e-12)
    # every fb edge is judged after the release, the first within a reference period of it
    assert r["fb_s"][0] > 0 and r["fb_s"][0] < 1 / fref
    assert r["fb_s"].size == r["errors_s"].size
    settled = r["fb_s"] >= r["from_release_s"] - 1e-15
    assert np.all(np.abs(r["errors_s"][settled]) <= 20e-12)


def test_relock_times_that_never_settle():
    d = syn.params()
    d["pfd"]["offset_s"] = 40e-12
    d["charge"] = syn.charge(d["charge"]["direct_c"][-1] / d["charge"]["error_s"][-1], offset=40e-12)
    r = ev.relock_times(d, 7, v_lock=0.6)
    assert r["wake_s"] == math.inf and r["from_release_s"] == math.inf and r["release_s"] > 0


def test_pull_in_follows_the_phase_past_half_a_period():
    # with the pump all but off the loop is open: a fast oscillator brings each fb edge
    # earlier by T - T / (1 + freq_error), and the error wraps at half a period
    params = lin.params(icp=1e-12)
    fref, freq_error, start = 245e6, 5e-3, -1.5e-9
    period = 1 / fref
    fb, errors = ev.pull_in(params, 7, start, fref, freq_error, 200 * period)
    k = np.arange(errors.size)
    drift = start - k * (period - period / (1 + freq_error))
    want = (drift + period / 2) % period - period / 2
    print(f"{errors.size} fb edges, error {errors[0] * 1e12:+.1f} ps to {errors[-1] * 1e12:+.1f} ps, "
          f"largest difference {np.max(np.abs(errors - want)) * 1e15:.3f} fs")
    assert np.max(np.abs(errors - want)) < 1e-15
    assert np.any(np.diff(errors) > period / 2)
    assert fb[0] == pytest.approx(start + period / 2, abs=1e-15)
    with pytest.raises(MeasureError):
        ev.phase_step(params, 7, start, fref_hz=fref, freq_error=freq_error, cycles=200)


def test_pull_in_is_phase_step_while_the_phase_stays_near(synthetic):
    fb, errors = ev.pull_in(synthetic, 7, 100e-12, 245e6, 1e-3, 40 / 245e6)
    _, step = ev.phase_step(synthetic, 7, 100e-12, fref_hz=245e6, freq_error=1e-3, cycles=40)
    assert np.array_equal(errors[:40], step)


# ---- the pfd's blind time and the window's charge --------------------------------------------

def pfd_loop(d):
    """A loop with the pump on, the oscillator stopped and a 1 MHz reference, whose pfd the
    test drives edge by edge in the first microsecond."""
    loop = ev.Loop(d, 1e6, 7, 0.6, t0=0.0)
    loop.pump_on = True
    loop.set_pfd(True)
    assert loop.next_ref == pytest.approx(1e-6)
    return loop


def edge(loop, side, t):
    loop.run(t)
    loop._pfd_edge(side)


def stored_charge(loop):
    return C1 * loop.v1 + C2 * loop.v2


@pytest.mark.parametrize("blind_ref, blind_fb", [(300e-12, 450e-12), (450e-12, 300e-12)])
def test_edge_within_the_blind_time_is_lost(blind_ref, blind_fb):
    d = syn.params()
    d["pfd"]["blind_ref_s"], d["pfd"]["blind_fb_s"] = blind_ref, blind_fb
    for first, last, blind in (("up", "dn", blind_ref), ("dn", "up", blind_fb)):
        for late, seen in ((-5e-12, False), (5e-12, True)):
            loop = pfd_loop(d)
            edge(loop, first, 1e-9)
            edge(loop, last, 3e-9)
            assert loop.up and loop.dn and loop.reset_at == pytest.approx(3.25e-9)
            edge(loop, first, 3e-9 + blind + late)
            loop.run(4e-9)
            print(f"{first} edge {(blind + late) * 1e12:.0f} ps after the pair: {'seen' if getattr(loop, first) else 'lost'}")
            assert getattr(loop, first) is seen and not getattr(loop, last)


def test_edge_after_the_blind_time_but_inside_the_reset_waits_for_its_end():
    d = syn.params()
    d["pfd"]["blind_ref_s"] = 150e-12
    loop = pfd_loop(d)
    edge(loop, "up", 1e-9)
    edge(loop, "dn", 3e-9)
    edge(loop, "up", 3.2e-9)
    assert loop.up and loop.dn
    loop.run(3.25e-9 + 1e-15)
    assert loop.up and not loop.dn and loop.set_at["up"] == pytest.approx(3.2e-9)


@pytest.mark.parametrize("error", [120e-12, -80e-12])
def test_window_charge_is_the_tables_with_its_tails(error):
    d = syn.params()
    for entry in d["pump"]["codes"].values():
        entry["i_up"] = [x * 1.05 for x in entry["i_up"]]
    d["charge"] = syn.charge(300e-6, fast=0.12, slow=-0.05, fast_tau=3e-9, slow_tau=12e-9)
    loop = pfd_loop(d)
    p = loop.p
    up_at, dn_at = (1e-9, 1e-9 + error) if error > 0 else (1e-9 - error, 1e-9)
    q0 = stored_charge(loop)
    for side, t in sorted((("up", up_at), ("dn", dn_at)), key=lambda x: x[1]):
        edge(loop, side, t)
    loop.run(3e-9)
    direct, fast, slow = p.window_charge(7, loop.v2, error)
    q1 = stored_charge(loop)
    print(f"window at {error * 1e12:+.0f} ps: {(q1 - q0) * 1e15:+.4f} fC, table {direct * 1e15:+.4f} fC")
    assert q1 - q0 == pytest.approx(direct, rel=1e-3)

    # the next window, at zero error 5 ns later, carries the tails' release
    edge(loop, "up", 6e-9)
    edge(loop, "dn", 6e-9)
    loop.run(8e-9)
    elapsed = 6e-9 - max(up_at, dn_at)
    release = fast * (1 - math.exp(-elapsed / 3e-9)) + slow * (1 - math.exp(-elapsed / 12e-9))
    print(f"next window: {(stored_charge(loop) - q1) * 1e15:+.4f} fC, tails {release * 1e15:+.4f} fC")
    assert stored_charge(loop) - q1 == pytest.approx(release, rel=1e-3)
    assert abs(release) > 0.05 * abs(direct)


def test_tail_release_lasts_as_long_as_dn_is_on():
    # a window with fb 100 ps first carries the tails for 100 ps more than the reset delay
    d = syn.params()
    d["charge"] = syn.charge(300e-6, fast=0.2, slow=0.0, fast_tau=3e-9)
    loop = pfd_loop(d)
    edge(loop, "up", 1e-9)
    edge(loop, "dn", 1.1e-9)
    loop.run(3e-9)
    fast = loop.tail_fast
    q1 = stored_charge(loop)
    edge(loop, "dn", 5.0e-9)
    edge(loop, "up", 5.1e-9)
    loop.run(7e-9)
    direct = loop.p.window_charge(7, loop.v2, -100e-12)[0]
    release = fast * (1 - math.exp(-4e-9 / 3e-9)) * (250e-12 + 100e-12) / 250e-12
    print(f"fb-first window: {(stored_charge(loop) - q1) * 1e15:+.4f} fC, direct {direct * 1e15:+.4f} fC "
          f"and release {release * 1e15:+.4f} fC")
    assert stored_charge(loop) - q1 == pytest.approx(direct + release, rel=1e-3)


def test_tail_share_stops_where_the_table_does():
    # fb 3 ns first keeps dn on for 3 ns, but the tails were measured only to -300 ps
    d = syn.params()
    d["charge"] = syn.charge(300e-6, fast=0.2, slow=0.0, fast_tau=3e-9)
    p = load(d)
    assert p.tail_share(0.0) == 1.0 and p.tail_share(100e-12) == 1.0
    assert p.tail_share(-100e-12) == pytest.approx(350 / 250)
    assert p.tail_share(-3e-9) == pytest.approx(550 / 250)
    assert p.window_charge(7, 0.6, -3e-9)[1] == pytest.approx(p.window_charge(7, 0.6, -300e-12)[1])
