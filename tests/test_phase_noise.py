"""Phase noise by source and integrated jitter"""
import copy
import math

import numpy as np
import pytest

from cases import synthetic_params as syn
from coquel import loop_model as lm
from coquel import phase_noise as pn
from coquel.params import load


@pytest.fixture(scope="module")
def raw():
    return syn.params()


def test_flat_density_known_jitter():
    f = pn.jitter_grid(1e4, 1e8)
    l_flat = np.full(f.size, -100.0)
    got = pn.integrated_jitter(f, l_flat, 8e9)
    want = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 8e9)
    print(f"flat -100 dBc/Hz over 10 kHz-100 MHz at 8 GHz: {got * 1e15:.4f} fs (exact {want * 1e15:.4f})")
    assert got == pytest.approx(want, rel=1e-5)


def test_power_law_known_jitter():
    f = pn.jitter_grid(1e4, 1e8)
    l_pow = -100 - 20 * np.log10(f / 1e6)          # L = 1e-10 (1 MHz / f)^2
    got = pn.integrated_jitter(f, l_pow, 8e9)
    want = math.sqrt(2 * 1e-10 * 1e12 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 8e9)
    assert got == pytest.approx(want, rel=1e-5)


def test_garbled_density_fails():
    f = pn.jitter_grid(1e4, 1e8, 11)
    l_flat = np.full(f.size, -100.0)
    for bad_f, bad_l in ((f[::-1], l_flat), (f, l_flat[:-1]), (f, np.where(f > 1e6, np.nan, -100.0)),
                         (f[:1], l_flat[:1]), (-f, l_flat)):
        with pytest.raises(lm.ModelError):
            pn.integrated_jitter(bad_f, bad_l, 8e9)
    with pytest.raises(lm.ModelError):
        pn.integrated_jitter(f, l_flat, 0.0)


def test_transfers_at_their_limits(raw):
    p = load(raw)
    band, v = 7, p.vmid
    f = np.array([1e4, 1e9])
    parts = {k: pn.l_dbc(x) for k, x in pn.sources(p, band, v, f).items()}
    # in band the reference floor comes out times N^2
    assert parts["reference"][0] == pytest.approx(-150 + 20 * math.log10(32), abs=0.02)
    # far out the oscillator is free-running
    assert parts["oscillator"][1] == pytest.approx(float(pn.vco_l_dbc(p, 1e9)), abs=0.01)
    # in band the pump's noise current is referred through 2 pi N / Icp
    icp = p.icp_mean(band, v)
    s_i = float(pn.table_psd(p.noise["pump_a2_hz"], 1e4))
    assert parts["pump"][0] == pytest.approx(pn.l_dbc(s_i * (2 * math.pi * 32 / icp) ** 2), abs=0.05)
    # far out every source but the oscillator is filtered away
    for name in ("reference", "pump", "filter resistor", "divider"):
        assert parts[name][1] < parts["oscillator"][1] - 20


def test_resistor_noise_follows_kelvin(raw):
    hot = copy.deepcopy(raw)
    hot["temp"] = 125.0
    f = np.array([2e6])
    cold_r = pn.sources(raw, 7, 0.6, f)["filter resistor"][0]
    hot_r = pn.sources(hot, 7, 0.6, f)["filter resistor"][0]
    assert hot_r / cold_r == pytest.approx(398.15 / 300.15, rel=1e-9)


def test_vco_phase_noise_at_one_megahertz(raw):
    fig = pn.noise_figures(raw)
    print(f"synthetic case: jitter {fig['jitter_ps']:.4f} ps at {fig['jitter_at']}, "
          f"oscillator {fig['vco_pn_1mhz_dbc']:.2f} dBc/Hz at 1 MHz")
    assert fig["vco_pn_1mhz_dbc"] == pytest.approx(-112 + 10 * math.log10(1.1), abs=1e-9)
    assert fig["jitter_ps"] == pytest.approx(max(r["jitter_s"] for r in fig["jitter_rows"]) * 1e12)
    assert 0.05 < fig["jitter_ps"] < 0.5


def test_worst_jitter_band_in_both_orders(raw):
    # twice the pump current in one band widens its loop and lets more of the reference
    # through, so that band is the worst, whichever band it is
    for code in (2, 13):
        d = copy.deepcopy(raw)
        for side in ("i_up", "i_dn"):
            d["pump"]["codes"][str(code)][side] = [x * 2 for x in d["pump"]["codes"][str(code)][side]]
        assert pn.noise_figures(d)["jitter_at"][0] == code


def test_table_must_cover_the_band(raw):
    d = copy.deepcopy(raw)
    d["noise"]["div_rad2_hz"]["f_hz"] = np.logspace(5, 9, 31).tolist()
    with pytest.raises(lm.ModelError):
        pn.noise_figures(d)


def test_time_domain_noise_from_the_floor(raw):
    d = copy.deepcopy(raw)
    for name in ("div_rad2_hz", "refbuf_rad2_hz"):
        d["noise"][name]["psd"] = [0.0] * 31
    fref = 245e6
    td = pn.time_domain_noise(d, fref)
    want = math.sqrt(1e-15 * fref) / (2 * math.pi * fref)
    assert td["ref_jitter_s"] == pytest.approx(want, rel=1e-6)
    # pump: one cycle's constant current from S_i at 1 MHz plus 4kT/R
    s_i = 2e-24 * 1.1 + 4 * pn.BOLTZMANN * 300.15 / 10e3
    assert td["pump_rms_a"] == pytest.approx(math.sqrt(s_i * fref / 2), rel=1e-6)
    assert td["vco_cycles2_s"] == pytest.approx(10 ** (-11.2) * 1.1 * 1e12, rel=1e-6)


def test_plot_writes_a_png(raw, tmp_path):
    path = tmp_path / "pn.png"
    pn.plot(raw, str(path), band=7)
    assert path.stat().st_size > 10000
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
