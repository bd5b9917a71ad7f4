"""s-domain loop, band search and lock region"""
import copy
import math

import numpy as np
import pytest

from cases import synthetic_params as syn
from coquel import loop_model as lm
from coquel.params import load

BASE = dict(icp=400e-6, kvco=400e6, r=10e3, c1=22e-12, n=32)
BARE = dict(BASE, rg=0.0, cg=0.0)


@pytest.fixture(scope="module")
def p():
    return load(syn.params())


def second_order(icp, kvco, r, c1, n):
    """Natural frequency (rad/s) and damping of the type-II loop with C2 = 0 and no delay."""
    wn = math.sqrt(icp * kvco / (n * c1))
    return wn, r * c1 * wn / 2


def test_type_two_closed_form():
    for icp in (200e-6, 400e-6, 800e-6):
        lp = lm.LoopPoint(c2=0.0, td=0.0, **{**BARE, "icp": icp})
        wn, zeta = second_order(icp, lp.kvco, lp.r, lp.c1, lp.n)
        a = 1 + 2 * zeta ** 2
        bw = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
        x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
        peak = 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))
        got_bw, got_peak, pm = lm.bandwidth_peaking(lp)
        print(f"Icp {icp * 1e6:.0f} uA: bw {got_bw / 1e6:.4f} MHz (closed form {bw / 1e6:.4f}), "
              f"peaking {got_peak:.5f} dB ({peak:.5f}), zeta {zeta:.3f}")
        assert got_bw == pytest.approx(bw, rel=1e-6)
        assert got_peak == pytest.approx(peak, abs=1e-5)
        # phase margin of the same loop: atan(wc R C1) at |G| = 1
        wc = 2 * math.pi * lm.phase_margin_deg(lp)[1]
        assert abs(lm.open_loop(1j * wc, lp)) == pytest.approx(1, rel=1e-9)
        assert pm == pytest.approx(math.degrees(math.atan(wc * lp.r * lp.c1)), abs=1e-6)


def test_c2_and_delay_cut_phase_margin_and_raise_peaking():
    bare = lm.bandwidth_peaking(lm.LoopPoint(c2=0.0, td=0.0, **BARE))
    c2 = lm.bandwidth_peaking(lm.LoopPoint(c2=0.75e-12, td=0.0, **BARE))
    delay = lm.bandwidth_peaking(lm.LoopPoint(c2=0.0, td=2e-9, **BARE))
    both = lm.bandwidth_peaking(lm.LoopPoint(c2=0.75e-12, td=2e-9, **BARE))
    for name, (bw, peak, pm) in (("bare", bare), ("C2", c2), ("delay", delay), ("both", both)):
        print(f"{name:6s} bw {bw / 1e6:7.3f} MHz  peaking {peak:.3f} dB  pm {pm:.1f} deg")
    for moved in (c2, delay):
        assert moved[2] < bare[2] - 3
        assert moved[1] > bare[1]
        assert moved[0] > bare[0]
    assert both[2] < min(c2[2], delay[2]) and both[1] > max(c2[1], delay[1])


def test_loop_gain_sign_and_unstable_loop():
    lp = lm.LoopPoint(c2=0.75e-12, td=2e-9, **BARE)
    # at low offsets the loop gain is large and H/N -> 1
    s = 2j * math.pi * 1e3
    assert abs(lm.closed_loop(s, lp) / lp.n - 1) < 1e-3
    assert lm.open_loop(s, lp).real < 0            # two integrators: G ~ -K / w^2
    # a delay of a quarter microsecond leaves no phase margin
    bw, peak, pm = lm.bandwidth_peaking(lm.LoopPoint(c2=0.75e-12, td=250e-9, **BARE))
    assert pm < 0 and peak == math.inf


def test_lock_voltage(p):
    f = float(p.f(7, 0.47))
    assert lm.lock_voltage(p, 7, f) == pytest.approx(0.47, abs=1e-8)
    with pytest.raises(lm.ModelError):
        lm.lock_voltage(p, 0, float(p.f(15, 0.0)))


def real_count(p):
    return lambda code, fref: lm.window_count(p, code, fref)


def test_window_count_is_256_at_32_fref(p):
    f = float(p.f(9, p.vmid))
    assert lm.window_count(p, 9, f / 32) == pytest.approx(256, rel=1e-12)
    assert lm.window_count(p, 9, f / 32 / 1.01) == pytest.approx(256 * 1.01, rel=1e-12)


def test_search_keeps_the_nearer_band(p):
    f7, f8 = float(p.f(7, p.vmid)), float(p.f(8, p.vmid))
    count = real_count(p)
    for share, expect in ((0.3, 8), (0.7, 7)):
        fref = (f8 + share * (f7 - f8)) / 32
        trials = []

        def counted(code):
            trials.append(code)
            return count(code, fref)

        got = lm.band_search(counted)
        print(f"target {share:.1f} of the way from band 8 to 7: kept {got}, trials {trials}")
        assert got == expect
        assert trials[0] == 8 and len(trials) == 4


def test_search_ends(p):
    count = real_count(p)
    # above band 0: every trial is slow, code 0 gets its own window
    trials = []
    fref = float(p.f(0, p.vmid)) * 1.002 / 32
    assert lm.band_search(lambda c: trials.append(c) or count(c, fref)) == 0
    assert trials == [8, 4, 2, 1, 0]
    # between bands 0 and 1 but nearer 1: still code 1, read against code 0's window
    f0, f1 = float(p.f(0, p.vmid)), float(p.f(1, p.vmid))
    fref = (f1 + 0.2 * (f0 - f1)) / 32
    assert lm.band_search(lambda c: count(c, fref)) == 1
    # below band 15: every trial is fast, 15 kept with no code + 1
    trials = []
    fref = float(p.f(15, p.vmid)) * 0.998 / 32
    assert lm.band_search(lambda c: trials.append(c) or count(c, fref)) == 15
    assert trials == [8, 12, 14, 15]


def test_choose_ties_and_both_orders():
    assert lm.choose({7: 257, 8: 255}, 7, "faster") == 7
    assert lm.choose({7: 257, 8: 255}, 7, "slower") == 8
    assert lm.choose({7: 259, 8: 255}, 7) == 8
    assert lm.choose({7: 257, 8: 253}, 7) == 7
    assert lm.choose({15: 270}, 15) == 15


def test_search_outcomes_with_quantised_counts():
    # band 7 reads 257 or 258, band 8 254 or 255: either can be nearer 256
    counts = [300 - 2.6 * k for k in range(16)]
    counts[7], counts[8] = 257.5, 254.6
    assert lm.search_outcomes(counts) == {7, 8}
    # band 7 reads 256 or 257, band 8 253 or 254: 7 either way
    counts[7], counts[8] = 256.8, 253.2
    assert lm.search_outcomes(counts) == {7}
    # exact counts take no second reading
    counts[7], counts[8] = 257.0, 254.0
    assert lm.search_outcomes(counts) == {7}


def test_lock_region(p):
    region = lm.lock_region(p)
    print("lock region:", {b: (round(r["v_lo"], 3), round(r["v_hi"], 3)) for b, r in region.items()})
    assert set(region) == {5, 6, 7, 8, 9, 10}
    for band, r in region.items():
        assert r["v_lo"] <= r["v_hi"]
        assert float(p.f(band, r["v_lo"])) == pytest.approx(32 * r["fref_lo"], rel=1e-9)
        assert float(p.f(band, r["v_hi"])) == pytest.approx(32 * r["fref_hi"], rel=1e-9)
    assert region[10]["fref_lo"] == 240e6 and region[5]["fref_hi"] == 250e6


def test_worst_in_both_orders():
    rows = [{"band": 2, "bw_hz": 9e6}, {"band": 11, "bw_hz": 13e6}]
    for ordered in (rows, rows[::-1]):
        assert lm.worst(ordered, "bw_hz")["band"] == 11
        assert lm.worst(ordered, "bw_hz", largest=False)["band"] == 2
    with pytest.raises(lm.ModelError):
        lm.worst([], "bw_hz")
    with pytest.raises(lm.ModelError):
        lm.worst([{"bw_hz": math.nan}, {"bw_hz": 1.0}], "bw_hz")


def with_pump_scale(raw, code, scale):
    d = copy.deepcopy(raw)
    entry = d["pump"]["codes"][str(code)]
    entry["i_up"] = [x * scale for x in entry["i_up"]]
    entry["i_dn"] = [x * scale for x in entry["i_dn"]]
    return d


def test_figures_pick_the_band_that_is_worst():
    raw = syn.params()
    # a weak pump in band 1 or in band 12: the smallest bandwidth moves
    for code in (1, 12):
        fig = lm.loop_figures(with_pump_scale(raw, code, 0.5))
        print(f"weak pump in band {code}: bw_min at {fig['bw_min_at']}")
        assert fig["bw_min_at"] == (code, "mid")
    # a strong pump in band 3 or in band 13: the largest bandwidth moves, and with the gates'
    # pole the largest peaking goes with it
    for code in (3, 13):
        fig = lm.loop_figures(with_pump_scale(raw, code, 1.6))
        print(f"strong pump in band {code}: bw_max at {fig['bw_max_at']}, peaking at {fig['peaking_max_at']}")
        assert fig["bw_max_at"] == (code, "mid")
        assert fig["peaking_max_at"] == (code, "mid")


def test_band_table_covers_every_band(p):
    fig = lm.loop_figures(p)
    rows = fig["table"]
    assert sorted({r["band"] for r in rows if r["where"] == "mid"}) == list(range(16))
    assert len(rows) == 16 + 2 * len(fig["region"])
    bws = [r["bw_hz"] for r in rows]
    assert fig["bw_min_mhz"] == pytest.approx(min(bws) / 1e6)
    assert fig["bw_max_mhz"] == pytest.approx(max(bws) / 1e6)
    assert fig["peaking_max_db"] == pytest.approx(max(r["peaking_db"] for r in rows))
    for r in rows:
        assert 0 < r["peaking_db"] < 3 and 4e6 < r["bw_hz"] < 20e6


def nodal(s, r, c1, c2, rg, cg):
    """vctrl and the gates' voltage for 1 A into vctrl, from the nodes' admittance matrix
    (vctrl, C1's node, the gates)."""
    y = np.array([[s * c2 + 1 / r + 1 / rg, -1 / r, -1 / rg],
                  [-1 / r, 1 / r + s * c1, 0],
                  [-1 / rg, 0, 1 / rg + s * cg]], dtype=complex)
    v = np.linalg.solve(y, np.array([1, 0, 0], dtype=complex))
    return v[0], v[2]


def test_filter_impedance_against_the_nodes():
    print("filter: Z at vctrl and the gate divider against a nodal solution")
    r, c1, c2, rg, cg = 10e3, 22e-12, 0.75e-12, 2.2e3, 0.39e-12
    for f in (1e5, 3e6, 10e6, 60e6, 300e6, 3e9):
        s = 2j * math.pi * f
        z, vg = nodal(s, r, c1, c2, rg, cg)
        assert lm.filter_impedance(s, r, c1, c2, rg, cg) == pytest.approx(z, rel=1e-12)
        assert lm.gate_divider(s, rg, cg) == pytest.approx(vg / z, rel=1e-12)
        # the two-branch filter's closed form with no gates, and the gates' share seen
        bare = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        assert lm.filter_impedance(s, r, c1, c2, rg, 0.0) == pytest.approx(bare, rel=1e-12)
        if 60e6 <= f <= 300e6:
            assert abs(z) < 0.9 * abs(bare)
    assert not lm.filter_impedance(s, r, c1, c2, rg, cg) == pytest.approx(nodal(s, r, c1, c2, 2 * rg, cg)[0],
                                                                          rel=1e-3)


def test_gates_pole_cuts_phase_margin():
    bare = lm.LoopPoint(c2=0.75e-12, td=2e-9, **BARE)
    gates = lm.LoopPoint(c2=0.75e-12, td=2e-9, **dict(BASE, rg=2.2e3, cg=0.39e-12))
    (bw0, peak0, pm0), (bw1, peak1, pm1) = lm.bandwidth_peaking(bare), lm.bandwidth_peaking(gates)
    print(f"without the gates: pm {pm0:.2f} deg, peaking {peak0:.3f} dB; with them: pm {pm1:.2f} deg, "
          f"peaking {peak1:.3f} dB")
    assert pm1 < pm0 - 2 and peak1 > peak0

    # the phase margin is the angle of G at its crossover
    _, fc = lm.phase_margin_deg(gates)
    g = lm.open_loop(2j * math.pi * fc, gates)
    assert abs(g) == pytest.approx(1, rel=1e-9)
    assert pm1 == pytest.approx(180 + math.degrees(np.angle(g)), abs=1e-6)
