"""The plant as the logic drives it"""
import math
import time

import numpy as np
import pytest

from cases import synthetic_params as syn
from coquel import loop_model as lm
from coquel.params import load
from coquel.plant import Plant

FREF = 245e6
LOGIC = 4 / FREF


@pytest.fixture(scope="module")
def raw():
    return syn.params()


def started(raw, fref=FREF, band=7, noise=False, seed=1):
    """Bias on at 0, oscillator and dividers on at logic cycle 64, hold high."""
    plant = Plant(raw, fref, seed=seed, noise=noise)
    plant.set_pins(0.0, en_bias=1)
    plant.set_pins(64 * 4 / fref, en_vco=1, hold=1, band=band, div_rstb=1)
    return plant


def test_nothing_runs_before_bias_and_start(raw):
    p = load(raw)
    plant = Plant(raw, FREF)
    plant.set_pins(0.0, en_vco=1, div_rstb=1, band=7)
    assert plant.tap_edges(2e-6) == [] and plant.f_vco == 0.0
    assert plant.vctrl == pytest.approx(p.vmid)
    plant.set_pins(2e-6, en_bias=1)
    assert plant.tap_edges(2e-6 + p.bias_settle + p.vco_start - 1e-12) == []
    edges = plant.tap_edges(3e-6)
    # the first fb edge, and so the first tap, n_div / 2 cycles after the oscillator starts
    start = 2e-6 + p.bias_settle + p.vco_start
    assert edges[0] == pytest.approx(start + 16 / float(p.f(7, p.vmid)), abs=3e-15)


def test_tap_rate_in_hold(raw):
    p = load(raw)
    plant = started(raw)
    for band in (3, 12):
        t0 = plant.t_called + 10 * LOGIC
        plant.set_pins(t0, band=band)
        plant.tap_edges(t0)
        edges = np.array(plant.tap_edges(t0 + 256 * LOGIC))
        period = 128 / float(p.f(band, p.vmid))
        print(f"band {band}: {edges.size} tap edges, period {np.mean(np.diff(edges)) * 1e9:.6f} ns "
              f"against {period * 1e9:.6f}")
        assert np.allclose(np.diff(edges), period, rtol=1e-9)
        assert edges.size == pytest.approx(256 * LOGIC / period, abs=1)


def test_no_taps_while_div_rstb_low(raw):
    p = load(raw)
    plant = started(raw)
    t = 200 * LOGIC
    plant.tap_edges(t)
    plant.set_pins(t, div_rstb=0)
    assert plant.tap_edges(t + 50 * LOGIC) == []
    t += 50 * LOGIC
    plant.set_pins(t, div_rstb=1)
    edges = plant.tap_edges(t + 10 * LOGIC)
    f = float(p.f(7, p.vmid))
    assert edges[0] == pytest.approx(t + 16 / f, abs=3e-15)
    assert edges[1] - edges[0] == pytest.approx(128 / f, rel=1e-9)


def test_no_taps_while_the_oscillator_is_off(raw):
    plant = started(raw)
    t = 200 * LOGIC
    plant.set_pins(t, en_vco=0)
    plant.tap_edges(t)
    assert plant.tap_edges(t + 100 * LOGIC) == [] and plant.f_vco == 0.0


def search(plant, fref, k):
    """The architecture's band search on the plant; returns (code, next logic cycle)."""
    def count(code):
        nonlocal k
        plant.set_pins(k * 4 / fref, band=code)
        k += 16
        plant.tap_edges(k * 4 / fref)
        k += 256
        return len(plant.tap_edges(k * 4 / fref))

    return lm.band_search(count), k


def test_search_then_lock(raw):
    for fref in (240.5e6, 249.5e6):
        wall = time.time()
        plant = started(raw, fref)
        code, k = search(plant, fref, 80)
        plant.set_pins(k * 4 / fref, band=code, hold=0, pfd_rstb=1)
        k += 16
        for _ in range(60):
            k += 16
            plant.tap_edges(k * 4 / fref)
        errors = []
        for _ in range(40):
            k += 4
            plant.tap_edges(k * 4 / fref)
            errors.append(plant.phase_error_s)
        count = len(plant.tap_edges((k + 256) * 4 / fref))
        wall = time.time() - wall
        print(f"fref {fref / 1e6} MHz: band {code}, checked at {k * 4 / fref * 1e6:.1f} us, "
              f"vctrl {plant.vctrl:.3f} V, error {errors[-1] * 1e12:+.3f} ps, count {count}, "
              f"{wall:.2f} s wall")
        assert max(abs(e) for e in errors) < 20e-12
        assert count in (255, 256, 257)
        assert not plant.vlo and not plant.vhi
        assert plant.f_vco == pytest.approx(32 * fref, rel=1e-4)
        assert wall < 3.0


def test_vlo_and_vhi_when_the_loop_rails(raw):
    # band 0 is too fast for 240 MHz and band 15 too slow for 250 MHz
    for band, fref, low in ((0, 240e6, True), (15, 250e6, False)):
        plant = started(raw, fref, band)
        t = 200 * 4 / fref
        plant.set_pins(t, hold=0, pfd_rstb=1)
        assert not plant.vlo and not plant.vhi
        plant.tap_edges(t + 2e-6)
        print(f"band {band} at {fref / 1e6} MHz: vctrl {plant.vctrl:.3f} V")
        assert (plant.vlo, plant.vhi) == (low, not low)


def test_hold_relaxes_to_vmid_and_pfd_reset_stops_the_pump(raw):
    p = load(raw)
    plant = started(raw, 240e6, 0)
    t = 200 * 4 / 240e6
    plant.set_pins(t, hold=0, pfd_rstb=1)
    plant.tap_edges(t + 1e-6)
    assert plant.vlo
    # pfd in reset with hold low: the pump is off, so the filter's charge stays
    t += 1e-6
    plant.set_pins(t, pfd_rstb=0)
    charge = p.c1 * plant.loop.v1 + p.c2 * plant.loop.v2
    plant.tap_edges(t + 1e-6)
    assert p.c1 * plant.loop.v1 + p.c2 * plant.loop.v2 == pytest.approx(charge, rel=1e-9)
    assert plant.loop.v1 == pytest.approx(plant.loop.v2, abs=1e-6)
    v = plant.vctrl
    # hold: back to vmid with hold_tau_s
    t += 1e-6
    plant.set_pins(t, hold=1)
    plant.tap_edges(t + p.hold_tau)
    assert plant.vctrl - p.vmid == pytest.approx((v - p.vmid) * math.exp(-1), abs=1e-3)


def test_forced_frequency_error(raw):
    fref = 245e6
    plant = started(raw, fref)
    code, k = search(plant, fref, 80)
    plant.set_pins(k * 4 / fref, band=code, hold=0, pfd_rstb=1)
    k += 400
    plant.tap_edges(k * 4 / fref)
    for frac in (0.015, -0.015):
        plant.force_frequency_error(k * 4 / fref, frac)
        plant.tap_edges((k + 16) * 4 / fref)
        edges = plant.tap_edges((k + 16 + 256) * 4 / fref)
        k += 16 + 256
        assert len(edges) in (math.floor(256 * (1 + frac)), math.ceil(256 * (1 + frac)))
        assert plant.f_vco == pytest.approx(32 * fref * (1 + frac), rel=1e-12)
    plant.force_frequency_error(k * 4 / fref, None)
    plant.tap_edges((k + 1200) * 4 / fref)
    assert abs(plant.phase_error_s) < 20e-12


def test_time_never_goes_back(raw):
    plant = started(raw)
    plant.tap_edges(2e-6)
    with pytest.raises(ValueError):
        plant.set_pins(1.5e-6, hold=0)
    with pytest.raises(ValueError):
        plant.tap_edges(1.9e-6)
    with pytest.raises(ValueError):
        plant.set_pins(2.1e-6, band=16)


def test_noise_is_seeded_and_chunking_free(raw):
    def run(seed, noise, chunks):
        plant = started(raw, noise=noise, seed=seed)
        t = 200 * LOGIC
        plant.set_pins(t, hold=0, pfd_rstb=1)
        edges = []
        for t_end in np.linspace(t, t + 4e-6, chunks + 1)[1:]:
            edges += plant.tap_edges(t_end)
        return np.array(edges)

    quiet_one, quiet_many = run(1, False, 1), run(1, False, 37)
    assert quiet_one.size == quiet_many.size and np.max(np.abs(quiet_one - quiet_many)) < 1e-15
    noisy_a, noisy_b, noisy_c = run(5, True, 1), run(5, True, 37), run(6, True, 1)
    assert np.max(np.abs(noisy_a - noisy_b)) < 1e-15
    assert np.max(np.abs(noisy_a - noisy_c)) > 1e-14


def test_locked_noisy_tap_jitters_as_estimated(raw):
    fref = float(load(raw).f(7, 0.6)) / 32
    plant = started(raw, fref, noise=True, seed=2)
    t = 200 * 4 / fref
    plant.set_pins(t, hold=0, pfd_rstb=1)
    plant.tap_edges(t + 5e-6)
    wall = time.time()
    edges = np.array(plant.tap_edges(t + 45e-6))
    wall = time.time() - wall
    # every tap edge against the ideal grid of fref / 4
    grid = edges - np.round(edges * fref / 4) * 4 / fref
    rms = np.std(grid)
    print(f"tap edges {edges.size}, rms {rms * 1e15:.1f} fs against ideal, 40 us in {wall:.2f} s")
    assert 0.08e-12 < rms < 0.25e-12
