"""Readouts of the model's fit (coquel.fit), on signals with known answers"""
import os
import sys

import numpy as np
import pytest

from coquel import fit
from coquel.measure import MeasureError
from coquel.spice import SpiceError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
import synthetic_params  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

NET = """* cells
.subckt vco_core vdd vss outp outn vctrl ibias en
XRG vctrl gc vss rppd w=0.5u l=3.8u        $ gate feed
XRAP vba sap vss rppd w=0.5u l=25u
XRAN vba san vss rppd w=0.5u l=25u
XVAP sap gc sap sap sg13_lv_pmos w=40u l=0.2u ng=20
XVAN san gc san san sg13_lv_pmos w=40u l=0.2u ng=20
XM1 outp outn tail vss sg13_lv_nmos w=36u l=0.13u ng=18
.ends vco_core
.subckt ota vdd vss inp inn out ibias
XM1 out inp vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends ota
.subckt cp vdd vss up upb dn dnb out iref b1 b2 b3 hold vmid
XA vdd vss dump out vtr ibo ota
XMPO out gpo pc vdd sg13_lv_pmos w=22u l=0.13u ng=4
.ends cp
.subckt ref_buf vdd vss in
+ out
XMN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Cw_mid mid vss 1f
.ends ref_buf
"""


# ---- netlist ------------------------------------------------------------------------------

def test_instance_follows_the_port_order():
    print("instance: nets in the subcircuit's own port order, continuation lines joined")
    assert fit.subckt(NET, "ref_buf")[0] == ["vdd", "vss", "in", "out"]
    line = fit.instance(NET, "ref_buf", "xb", {"out": "o", "in": "i", "vss": "0", "vdd": "vdd"})
    assert line == "xb vdd 0 i o ref_buf"


def test_instance_missing_extra_and_optional_ports():
    nets = dict(vdd="vdd", vss="0", outp="p", outn="n", vctrl="v", ibias="ib", en="en")
    assert fit.instance(NET, "vco_core", "x", dict(nets, b0="b0", **{"?": ("b0",)})).endswith(" en vco_core")
    grown = NET.replace("ibias en\n", "ibias en b0\n", 1)
    assert fit.instance(grown, "vco_core", "x", dict(nets, b0="b0", **{"?": ("b0",)})).endswith(" en b0 vco_core")
    with pytest.raises(SpiceError):
        fit.instance(grown, "vco_core", "x", nets)                       # b0 not connected
    with pytest.raises(SpiceError):
        fit.instance(NET, "vco_core", "x", dict(nets, b0="b0"))          # no such port
    with pytest.raises(SpiceError):
        fit.instance(NET, "nocell", "x", nets)


def test_varactor_probes_and_control_seen():
    print("varactor probes: gate, well and its bias; the control the varactors see")
    probes = fit.varactor_probes(NET)
    assert sorted(probes) == [("gc", "san", "vba"), ("gc", "sap", "vba")]
    t = np.zeros(3)
    data = {"v(xvco.gc)": t + 0.60, "v(xvco.sap)": t + 1.02, "v(xvco.san)": t + 0.98, "v(xvco.vba)": t + 1.0}
    assert np.allclose(fit.control_seen(data, probes), 0.60)              # wells +-20 mV about their bias
    data["v(xvco.sap)"] = t + 1.04
    assert np.allclose(fit.control_seen(data, probes), 0.59)              # a well pushed up reads lower
    with pytest.raises(SpiceError):
        fit.varactor_probes(NET.replace("XRAN vba san", "XRAN vbx sbx"))
    with pytest.raises(SpiceError):
        fit.varactor_probes(NET.replace("sap gc sap sap", "sap gc sap vdd").replace("san gc san san", "san gc x y"))


def test_output_devices_and_replica_input():
    assert fit.output_devices(NET, "ref_buf", ("out",)) == ["xmn2", "xmp2"]
    assert fit.replica_input(NET) == "dump"
    with pytest.raises(SpiceError):
        fit.replica_input(NET.replace("XA vdd vss dump out vtr ibo ota", ""))
    with pytest.raises(SpiceError):
        fit.output_devices(NET, "ref_buf", ("nowhere",))


def test_source_group():
    assert fit.source_group("n.xvco.xm1.nsg13_lv_nmos") == "xvco.xm1"
    assert fit.source_group("r.xcoil.r1") == "xcoil.r1"
    assert fit.source_group("rb0") == "rb0"


# ---- tuning curves ----------------------------------------------------------------------------

def test_per_cycle_frequency_and_control():
    print("per cycle: frequency of each cycle and its mean control")
    f0 = 7.8e9
    t = np.linspace(0, 3e-9, 30001)
    u = 0.6 + 0.1 * np.sin(2 * np.pi * f0 * t)                     # ripple at the tank's rate
    u_seen, f = fit.per_cycle(t, np.sin(2 * np.pi * f0 * t), u, 0.2e-9, 2.8e-9)
    assert np.allclose(f, f0, rtol=1e-5)
    assert not np.allclose(f, f0 / 2, rtol=1e-2)
    assert np.allclose(u_seen, 0.6, atol=1e-4)
    with pytest.raises(MeasureError):
        fit.per_cycle(t, np.zeros_like(t), u, 0.2e-9, 2.8e-9)


def test_smooth_curve_known_and_scatter():
    print("smooth curve: a quadratic comes back; scatter fails")
    u = np.linspace(0.05, 1.2, 30)
    f = 7.7e9 * (1 + 0.02 * u - 0.004 * u ** 2)
    v, fv, rel = fit.smooth_curve(u, f)
    assert np.allclose(fv, 7.7e9 * (1 + 0.02 * v - 0.004 * v ** 2), rtol=1e-9)
    assert v[0] == pytest.approx(0.055) and v[-1] == pytest.approx(1.195)
    noisy = f * (1 + 1e-3 * np.sin(np.arange(30) * 2.1))
    with pytest.raises(MeasureError):
        fit.smooth_curve(u, noisy)
    with pytest.raises(MeasureError):
        fit.smooth_curve(u[:5], f[:5])
    with pytest.raises(MeasureError):
        fit.smooth_curve(np.full(30, 0.6), f)


def test_lock_point_and_kvco():
    print("lock point: the band nearest the target at mid-rail, and its voltage")
    p = synthetic_params.params()
    code, v = fit.lock_point(p["bands"], 1.2, 7.84e9)
    assert code in (7, 8)
    band = p["bands"][code]
    assert np.interp(v, band["v"], band["f_hz"]) == pytest.approx(7.84e9, rel=1e-6)
    line = {"v": [0.0, 0.6, 1.2], "f_hz": [7.8e9, 8.0e9, 8.2e9]}
    assert fit.kvco(line, 0.6) == pytest.approx(0.2e9 / 0.6)
    with pytest.raises(MeasureError):
        fit.lock_point(p["bands"], 1.2, 9.5e9)                         # no band gets there


# ---- pump -------------------------------------------------------------------------------------

def test_both_on_difference_known_and_factor():
    print("both-on windows: up less dn from the charge meter")
    t = np.linspace(0, 3e-9, 3001)
    diff = 12e-6
    on = ((t > fit.PUMP_T1) & (t < fit.PUMP_T1 + fit.PUMP_W1)) | ((t > fit.PUMP_T2) & (t < fit.PUMP_T2 + fit.PUMP_W2))
    q = np.cumsum(np.where(on, diff, 0.0)) * (t[1] - t[0]) * 1e12      # V = pC
    q += 5e-3 * ((t > fit.PUMP_T1).astype(float) + (t > fit.PUMP_T2))                 # the same switching charge in each
    assert fit.both_on_difference(t, q) == pytest.approx(diff, rel=1e-2)
    assert fit.both_on_difference(t, -q) == pytest.approx(-diff, rel=1e-2)
    with pytest.raises(MeasureError):
        fit.both_on_difference(t[:1000], q[:1000])


def test_pump_up_current_and_grid():
    v = np.linspace(0, 1.2, 13)
    i = np.full(13, 360e-6)
    assert np.allclose(fit.pump_up_current(v, i, v), 360e-6)
    with pytest.raises(MeasureError):
        fit.pump_up_current(v[::-1], i, v)
    with pytest.raises(MeasureError):
        fit.pump_up_current(v, -i, v)
    assert np.allclose(fit.pump_diff_voltages(v), [0.0, 0.1, 0.6, 1.1, 1.2])


def test_dump_current():
    f = np.array([1e6, 1e7])
    s = fit.dump_current(f, np.array([1e-16, 1e-16]), 5e-12, 0.06)
    assert s == pytest.approx(0.06 * (2 * np.pi * f * 5e-12) ** 2 * 1e-16)
    with pytest.raises(MeasureError):
        fit.dump_current(f, np.array([1e-16, -1.0]), 5e-12, 0.06)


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
    assert fit.overlap(t, up, dn, 0.6, 1e-9, 12e-9) == pytest.approx(250e-12, abs=2e-12)
    assert fit.overlap(t, dn, up, 0.6, 1e-9, 12e-9) == pytest.approx(250e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        fit.overlap(t, up, np.zeros_like(t), 0.6, 1e-9, 12e-9)
    ref = np.array([1e-9, 5e-9])
    assert np.allclose(fit.edge_pairs(ref, ref + 3e-12, 4e-9), 3e-12)
    with pytest.raises(MeasureError):
        fit.edge_pairs(ref, ref + 2.5e-9, 4e-9)
    assert fit.zero_crossing([-5e-12, 5e-12], [-3e-15, 1e-15]) == pytest.approx(2.5e-12)
    with pytest.raises(MeasureError):
        fit.zero_crossing([1e-12, 1e-12], [0.0, 1.0])


def test_slew_and_swing():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.6 + 0.6 * np.tanh((t - 0.5e-9) / 40e-12)
    assert fit.slew_at(t, v, 0.5e-9) == pytest.approx(0.6 / 40e-12, rel=1e-3)
    assert fit.slew_at(t, v, 0.5e-9) != pytest.approx(1.2 / 40e-12, rel=0.1)
    assert fit.settled_swing(t, v, 0.0) == pytest.approx(1.2, rel=1e-3)
    with pytest.raises(MeasureError):
        fit.slew_at(t, v, 0.0)


# ---- timing ------------------------------------------------------------------------------------

def test_settle_time_both_directions():
    print("settle time: rising and falling approaches, 1 % band")
    t = np.linspace(0, 2e-6, 20001)
    rise = 60e-6 * (1 - np.exp(-np.clip(t - 0.1e-6, 0, None) / 50e-9))
    ts, final = fit.settle_time(t, rise, 0.1e-6)
    assert ts == pytest.approx(50e-9 * np.log(100), rel=1e-2)
    assert final == pytest.approx(60e-6, rel=1e-4)
    fall = 60e-6 * (1 + 3 * np.exp(-np.clip(t - 0.1e-6, 0, None) / 20e-9))
    assert fit.settle_time(t, fall, 0.1e-6)[0] == pytest.approx(20e-9 * np.log(300), rel=1e-2)
    with pytest.raises(MeasureError):
        fit.settle_time(t, 60e-6 * (1 - np.exp(-t / 1e-6)), 0.0)   # still moving at the end


def test_exp_tau_known_and_garbled():
    t = np.linspace(0, 4e-6, 4001)
    v = 0.6 + 0.25 * np.exp(-t / 0.47e-6) + 0.05 * np.exp(-t / 5e-9)
    assert fit.exp_tau(t, v, 0.6) == pytest.approx(0.47e-6, rel=2e-2)
    assert fit.exp_tau(t, 2 * 0.6 - v, 0.6) == pytest.approx(0.47e-6, rel=2e-2)
    with pytest.raises(MeasureError):
        fit.exp_tau(t, np.full_like(t, 0.6), 0.6)
    with pytest.raises(MeasureError):
        fit.exp_tau(t, 0.6 + 1e-3 * t / t[-1], 0.6)


def test_start_time_known_growth():
    print("start time: 90 % of the settled swing")
    f0 = 7.84e9
    t = np.arange(0, 40e-9, 1 / (12 * f0))
    env = 0.5 / (1 + np.exp(-(t - 20e-9) / 1e-9))
    t90 = 20e-9 + 1e-9 * np.log(9)
    start, swing = fit.start_time(t, env * np.sin(2 * np.pi * f0 * t), 1e-9)
    assert swing == pytest.approx(0.5, rel=4e-2)
    assert start == pytest.approx(t90 - 1e-9, abs=0.4e-9)
    with pytest.raises(MeasureError):
        fit.start_time(t, np.where(t < 39e-9, 0.5, 0.6) * np.sin(2 * np.pi * f0 * t), 1e-9)   # still growing
    with pytest.raises(MeasureError):
        fit.start_time(t, np.zeros_like(t), 1e-9)


# ---- passives ---------------------------------------------------------------------------------

def test_filter_values_known_and_factor():
    print("filter: R, C1, C2 from the impedance")
    f = 10 ** np.arange(4, 10.01, 0.1)
    s = 2j * np.pi * f

    def z(r, c1, c2):
        return 1 / (s * c2 + s * c1 / (1 + s * r * c1))
    r, c1, c2 = fit.filter_values(f, z(10e3, 22e-12, 0.75e-12))
    assert (r, c1, c2) == pytest.approx((10e3, 22e-12, 0.75e-12), rel=1e-3)
    r2, _, _ = fit.filter_values(f, z(20e3, 22e-12, 0.75e-12))
    assert r2 == pytest.approx(20e3, rel=1e-3)
    with pytest.raises(MeasureError):
        fit.filter_values(f, 1 / (s * 1e-12))                           # a bare capacitor
    with pytest.raises(MeasureError):
        fit.filter_values(f[:4], z(10e3, 22e-12, 0.75e-12)[:4])


def test_threshold_one_crossing():
    v = np.linspace(0.6, 0.0, 301)
    out = np.where(v < 0.307, 1.2, 0.0)
    assert fit.threshold(v, out, 1.2) == pytest.approx(0.307, abs=2e-3)
    with pytest.raises(MeasureError):
        fit.threshold(v, np.where((v < 0.3) | (v > 0.5), 1.2, 0.0), 1.2)


# ---- noise -------------------------------------------------------------------------------------

def test_read_raw_and_device_noise():
    print("raw file: names with spaces; device totals, squared")
    plot, vec = fit.read_raw(os.path.join(CASES, "noise_run.txt"))
    assert "Noise Spectral Density" in plot
    assert np.allclose(vec["frequency"], [1e3, 1e9])
    dev = fit.device_noise(vec)
    assert set(dev) == {"n.xc.xmon.nsg13_lv_nmos", "n.xc.xrl.nr1"}
    assert np.allclose(dev["n.xc.xmon.nsg13_lv_nmos"], [9e-22, 1e-22])


def test_read_raw_garbled_fails(tmp_path):
    text = open(os.path.join(CASES, "noise_run.txt")).read()
    for bad in (text.replace("Values:\n", "Data:\n"), text.replace("No. Points: 2", "No. Points: 3"),
                text.replace("5.0e-11", "abc"), text.replace("Flags: real", "Flags: complex")):
        p = tmp_path / "bad.raw"
        p.write_text(bad)
        with pytest.raises(MeasureError):
            fit.read_raw(str(p))
    with pytest.raises(MeasureError):
        fit.read_raw(str(tmp_path / "none.raw"))


def test_edge_jitter_known_and_factor():
    print("edge jitter: charge noise over the rise, over C times slew")
    freq = fit.OFFSETS.tolist() + [1e9]
    white = 1e-23
    density = np.array([white * (1 + 1e6 / f) for f in freq])
    cap, slew, swing = 20e-15, 15e9, 1.2
    s2, fl = fit.edge_jitter(freq, density, cap, slew, swing)
    rise = swing / 2 / slew
    assert s2 == pytest.approx(white * rise / 2 / (cap * slew) ** 2, rel=1e-2)
    assert fl[0] == pytest.approx(white * 1e3 * rise ** 2 / (cap * slew) ** 2, rel=1e-2)
    assert fit.edge_jitter(freq, density, 2 * cap, slew, swing)[0] == pytest.approx(s2 / 4, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.edge_jitter(freq, density, -cap, slew, swing)
    with pytest.raises(MeasureError):
        fit.edge_jitter(freq[:3], density[:3], cap, slew, swing)
    pn = fit.edge_phase_noise(245e6, s2, fl)
    assert pn[-1] == pytest.approx((2 * np.pi * 245e6) ** 2 * (2 * s2 / 245e6 + fl[-1]))


def test_log_interp():
    x = np.array([1e3, 1e5])
    assert fit.log_interp(1e4, x, [1e-20, 1e-24]) == pytest.approx(1e-22)
    with pytest.raises(MeasureError):
        fit.log_interp(1e6, x, [1e-20, 1e-24])


# ---- the ISF from a run ------------------------------------------------------------------------

def test_isf_readout_recovers_a_sinusoidal_sensitivity():
    print("ISF readout: a synthetic run with known phase steps")
    f0 = 7.84e9
    period = 1 / f0
    n = 20
    times = 2e-9 + period * (np.arange(n) * 4 + fit.I.kick_phases(n))
    charge = 10e-15
    amp = 1.5e12                                                    # rad/C
    t = np.arange(0, times[-1] + 6 * period, period / 200)
    phase = 2 * np.pi * f0 * t
    for tk in times:
        theta = (tk * f0) % 1.0
        dphi = amp * np.sin(2 * np.pi * theta) * charge
        phase = phase + dphi * (t > tk)
    vp = 1.2 + 0.5 * np.sin(phase)
    vn = 1.2 - 0.5 * np.sin(phase)
    r = fit.isf_readout(t, vp, vn, times, charge)
    assert r["isf"].b[0] == pytest.approx(amp, rel=2e-2)
    assert abs(r["isf"].a[0]) < 0.02 * amp
    assert r["period"] == pytest.approx(period, rel=1e-3)
    assert r["frozen"].shape == (fit.FROZEN, 3)
    assert np.allclose(r["frozen"][:, 1] + r["frozen"][:, 2], 2.4, atol=1e-3)
    r2 = fit.isf_readout(t, vp, vn, times, 2 * charge)
    assert r2["isf"].b[0] == pytest.approx(amp / 2, rel=2e-2)       # the charge counts
    with pytest.raises(MeasureError):
        fit.isf_readout(t, np.full_like(t, 1.2), np.full_like(t, 1.2), times, charge)


# ---- the bench ---------------------------------------------------------------------------------

def test_fit_corner_needs_every_cell(tmp_path):
    from coquel.spice import Context
    hdr = tmp_path / "header.spice"
    hdr.write_text("* corner\n.temp 27\n.param vdd=1.2\n")
    net = tmp_path / "cells.spice"
    net.write_text(NET)
    ctx = Context("tt", 1.2, 27.0, str(hdr), str(net), str(tmp_path / "run"))
    with pytest.raises(SpiceError, match="no subcircuit for bias"):
        fit.fit_corner(ctx, log=lambda m: None)


def test_bench_without_signoff_or_a_corner_fails():
    import subprocess
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, os.path.join(root, "benches", "model.py")], env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert "SIGNOFF_HEADER" in p.stderr
    p = subprocess.run([sys.executable, os.path.join(root, "benches", "model.py"), "--parts", "pump"], env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0


def test_slowest_settle_both_orders():
    t = np.linspace(0, 2e-6, 20001)
    fast = 60e-6 * (1 - np.exp(-t / 10e-9))
    slow = 60e-6 * (1 - np.exp(-t / 40e-9))
    a = fit.slowest_settle(t, {"a": fast, "b": slow}, 0.0)
    b = fit.slowest_settle(t, {"b": slow, "a": fast}, 0.0)
    assert a == b == pytest.approx(40e-9 * np.log(100), rel=1e-2)
    with pytest.raises(MeasureError):
        fit.slowest_settle(t, {"a": fast, "dead": np.full_like(t, 1e-9)}, 0.0)
    with pytest.raises(MeasureError):
        fit.slowest_settle(t, {}, 0.0)


def test_bias_settle_read_within_the_run():
    print("bias settling: read on the bench's own run length and step")
    t = np.arange(0, fit.BIAS_STOP + 1e-12, 5e-9)
    on = np.clip(t - fit.BIAS_EN, 0, None)
    quick = 60e-6 * (1 - np.exp(-on / 18e-9))
    late = 60e-6 * (1 - np.exp(-on / 36e-9))
    a = fit.slowest_settle(t, {"quick": quick, "late": late}, fit.BIAS_EN)
    b = fit.slowest_settle(t, {"late": late, "quick": quick}, fit.BIAS_EN)
    assert a == b == pytest.approx(36e-9 * np.log(100), abs=5e-9)

    # a current still creeping at the end of the run must fail, not read as settled
    creeping = 60e-6 * (1 - np.exp(-on / 150e-9))
    with pytest.raises(MeasureError):
        fit.slowest_settle(t, {"quick": quick, "creeping": creeping}, fit.BIAS_EN)


def test_start_time_read_within_the_run():
    print("oscillator start: read on the bench's own run length")
    f0 = 7.84e9
    t = np.arange(0, fit.START_STOP, 1 / (fit.START_STEPS * f0))
    for middle in (20e-9, 31e-9):
        env = 0.8 / (1 + np.exp(-(t - middle) / 1e-9))
        start, swing = fit.start_time(t, env * np.sin(2 * np.pi * f0 * t), fit.START_EN)
        assert swing == pytest.approx(0.8, rel=2e-2)
        assert start == pytest.approx(middle + 1e-9 * np.log(9) - fit.START_EN, abs=0.3e-9)

    # a start that has not settled by the end of the run must fail
    env = 0.8 / (1 + np.exp(-(t - (fit.START_STOP - 6e-9)) / 1e-9))
    with pytest.raises(MeasureError):
        fit.start_time(t, env * np.sin(2 * np.pi * f0 * t), fit.START_EN)


def test_noise_kicks_are_seeded():
    assert fit.noise_kicks(5e-9) == fit.noise_kicks(5e-9)
    assert fit.noise_kicks(5e-9, seed=2) != fit.noise_kicks(5e-9)


def chain_data(ratio=32, vdd=1.2):
    """A tank at 7.84 GHz and its divided outputs, fb at the tank over `ratio`."""
    f0 = 7.84e9
    t = np.arange(0, 9e-9, 1 / (25 * f0))
    ph = 2 * np.pi * f0 * t
    sq = lambda n: np.tanh(3 * np.sin(ph / n))
    d = {"time": t, "v(tankp)": 1.2 + 0.5 * np.sin(ph), "v(tankn)": 1.2 - 0.5 * np.sin(ph),
         "v(d1p)": 0.9 + 0.3 * sq(2), "v(d1n)": 0.9 - 0.3 * sq(2), "v(d2p)": 0.9 + 0.3 * sq(4),
         "v(d2n)": 0.9 - 0.3 * sq(4), "v(c4)": vdd / 2 * (1 + sq(4)), "v(fb)": vdd / 2 * (1 + sq(ratio))}
    return d


def test_chain_readout_ratio_and_edges():
    print("chain readout: fb at 32 tank cycles; a wrong ratio fails")
    r = fit.chain_readout(chain_data(), 1.2)
    assert r["ratio"] == pytest.approx(32, abs=0.05)
    assert r["f_fb"] == pytest.approx(7.84e9 / 32, rel=1e-3)
    st = r["stages"]["xd1"]
    assert st["slew"] == pytest.approx(0.6 * 3 * np.pi * 7.84e9, rel=0.02)   # vd's slope at its crossing
    assert set(st["inputs"]) == {"tankp", "tankn"} and abs(st["outputs"]["d1p"] - st["outputs"]["d1n"]) < 1e-3
    with pytest.raises(MeasureError):
        fit.chain_readout(chain_data(ratio=16), 1.2)


def test_pfd_readout_known_offset_and_reset():
    print("pfd readout: zero-charge phase and both-on time from a synthetic run")
    vdd, per, t0 = 1.2, 1 / 245e6, 1e-9
    tb = t0 + fit.PFD_FIRST * per
    t = np.arange(0, tb + fit.PFD_SECOND * per + 0.5e-9, 2e-12)
    offset, reset, gain = 2e-12, 250e-12, 450e-6
    # ref and fb with 30 ps ramps; up and dn reset together a both-on time after the later edge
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
    r = fit.pfd_readout(data, vdd, t0, per, tb)
    assert r["offset_s"] == pytest.approx(offset, abs=0.2e-12)
    assert r["reset_delay_s"] == pytest.approx(reset, abs=3e-12)
    assert r["gain_a"] == pytest.approx(gain, rel=0.05)
    data["v(qi)"] = -q
    with pytest.raises(MeasureError):
        fit.pfd_readout(data, vdd, t0, per, tb)


def test_rising_part_drops_the_fall_above_the_window():
    v = np.linspace(0.2, 1.1, 10)
    f = 8e9 + 1e8 * v - 2e8 * np.clip(v - 1.0, 0, None) * 5
    vk, fk = fit.rising_part(v, f, 0.84)
    assert vk[-1] == pytest.approx(1.0) and vk.size == 9 and np.all(np.diff(fk) > 0)
    assert fit.rising_part(v, 8e9 + 1e8 * v, 0.84)[0].size == 10       # a rising curve is kept whole


def test_rising_part_peak_inside_the_window_fails():
    v = np.linspace(0.2, 1.1, 10)
    with pytest.raises(fit.MeasureError):
        fit.rising_part(v, 8e9 - 1e8 * (v - 0.6) ** 2, 0.84)         # peaks at 0.6 V
    with pytest.raises(fit.MeasureError):
        fit.rising_part(v, 8e9 + 1e8 * np.sin(20 * v), 0.84)          # wobbles below its peak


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
    r = fit.pfd_readout(data, vdd, t0, per, tb, second, read)
    assert r["offset_s"] == pytest.approx(offset, abs=0.2e-12)
    assert r["gain_a"] == pytest.approx(gain, rel=0.05)
    with pytest.raises(MeasureError):
        fit.pfd_readout(data, vdd, t0, per, tb, second, 7)        # the first part has only six ref edges
    with pytest.raises(MeasureError):
        fit.pfd_readout(data, vdd, t0, per, tb, second + 2, read)  # the second part runs past the data


@pytest.mark.parametrize("cycles", [(6, 5, 1), (3, 5, 3), (6, 3, 3), (6, 5, 2.5)])
def test_pfd_lock_bad_cycles_fail(cycles):
    with pytest.raises(MeasureError):
        fit.pfd_lock(None, 3, 0.6, 250e6, cycles=cycles)
