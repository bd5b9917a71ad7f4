"""Known-answer tests of coquel.vco_measure, the VCO bench's measurements."""
import os

import numpy as np
import pytest

from coquel import vco_measure as vm
from coquel.measure import MeasureError

KIT_CAP = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib")


def tank(f, t, amp=0.8):
    return amp * np.sin(2 * np.pi * f * t)


# ---- one staircase level -------------------------------------------------------------

def test_level_sample_frequency_and_control():
    t = np.linspace(0, 4e-9, 16001)
    vd = tank(7.84e9, t)
    u = 0.6 + 0.05 * np.sin(2 * np.pi * 7.84e9 * t)       # tank ripple on a 0.6 V control
    f, uc = vm.level_sample(t, vd, 1e-9, 4e-9, u)
    assert f == pytest.approx(7.84e9, rel=1e-4)
    assert abs(f / 3.92e9 - 1) > 0.5                       # not half
    assert uc == pytest.approx(0.6, abs=1e-4)              # whole cycles: the ripple averages out
    f2, none = vm.level_sample(t, vd, 1e-9, 4e-9)
    assert f2 == f and none is None


def test_level_sample_bad_windows():
    t = np.linspace(0, 4e-9, 16001)
    vd = tank(7.84e9, t)
    with pytest.raises(MeasureError):
        vm.level_sample(t, vd, 3e-9, 5e-9)                 # past the data
    with pytest.raises(MeasureError):
        vm.level_sample(t, vd, 1e-9, 1.3e-9)               # too few cycles
    with pytest.raises(MeasureError):
        vm.level_sample(t, np.zeros_like(t), 1e-9, 4e-9)   # no oscillation
    bad = vd.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        vm.level_sample(t, bad, 1e-9, 4e-9)


# ---- the control the varactor sees ------------------------------------------------------

def test_varactor_control_known():
    t = np.linspace(0, 1e-9, 101)
    g = np.full_like(t, 0.60)
    ripple = 0.3 * np.sin(2 * np.pi * 8e9 * t)
    # segment a: wells 20 mV above their bias (pushed up); segment b: 40 mV below
    a = (0.99 + 0.02 + ripple, 0.99 + 0.02 - ripple, np.full_like(t, 0.99))
    b = (1.05 - 0.04 + ripple, 1.05 - 0.04 - ripple, np.full_like(t, 1.05))
    u = vm.varactor_control(g, [a, b])
    assert np.allclose(u, 0.60 - (0.02 - 0.04) / 2)                 # 0.61 V: the mean of 0.58 and 0.64
    assert np.allclose(vm.varactor_control(g, [a]), 0.58)          # a well pushed up reads as a lower control
    assert np.allclose(vm.varactor_control(g, [b]), 0.64)
    assert not np.allclose(vm.varactor_control(g, [a]), 0.62)      # sign of the offset matters


def test_varactor_control_bad_input():
    g = np.full(10, 0.6)
    seg = (np.full(10, 1.0), np.full(10, 1.0), np.full(10, 1.0))
    with pytest.raises(MeasureError):
        vm.varactor_control(g, [])
    with pytest.raises(MeasureError):
        vm.varactor_control(g, [(np.full(9, 1.0), seg[1], seg[2])])   # lengths differ
    with pytest.raises(MeasureError):
        vm.varactor_control(g, [seg[:2]])                            # no bias
    bad = np.full(10, 1.0)
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        vm.varactor_control(g, [(bad, seg[1], seg[2])])


# ---- tuning curve: f(v), Kvco, peak --------------------------------------------------

def quad(v, f0=7.84e9, k=350e6, c=-200e6):
    return f0 + k * (v - 0.6) + c * (v - 0.6) ** 2


def test_tuning_curve_known_quadratic():
    v = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    c = vm.TuningCurve(v, quad(v))
    assert c.freq(0.6) == pytest.approx(7.84e9, rel=1e-9)
    assert c.kvco(0.6) == pytest.approx(350e6, rel=1e-6)
    assert c.kvco(0.45) == pytest.approx(350e6 + 2 * -200e6 * -0.15, rel=1e-6)   # 410 MHz/V
    assert c.kvco(0.6) > 0                                  # higher vctrl, higher frequency
    # order of the samples does not matter
    c2 = vm.TuningCurve(v[::-1], quad(v)[::-1])
    assert c2.kvco(0.6) == pytest.approx(c.kvco(0.6))
    # a falling curve keeps its sign: no absolute value taken
    down = vm.TuningCurve(v, 2 * 7.84e9 - quad(v))
    assert down.kvco(0.6) == pytest.approx(-350e6, rel=1e-6)


def test_tuning_curve_peak_location():
    v = np.linspace(0.3, 0.9, 7)
    # f(v) with Kvco = 400e6 - 2e9 (v - 0.55)^2: peak at 0.55 V, 400 MHz/V
    f = 7.8e9 + 400e6 * (v - 0.55) - 2e9 / 3 * (v - 0.55) ** 3
    c = vm.TuningCurve(v, f)
    vp, kp = c.kvco_peak()
    assert vp == pytest.approx(0.55, abs=0.01)
    assert kp == pytest.approx(400e6, rel=0.02)
    # mirrored: peak at 0.65 V
    f2 = 7.8e9 + 400e6 * (v - 0.65) - 2e9 / 3 * (v - 0.65) ** 3
    vp2, _ = vm.TuningCurve(v, f2).kvco_peak()
    assert vp2 == pytest.approx(0.65, abs=0.01)


def test_tuning_curve_bad_input():
    v = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    c = vm.TuningCurve(v, quad(v), reach_out=0.5)
    c.freq(0.25)                                            # within half a spacing: allowed
    with pytest.raises(MeasureError):
        c.freq(0.2)                                         # beyond: refused
    with pytest.raises(MeasureError):
        vm.TuningCurve([0.3, 0.6], [7.8e9, 7.9e9])           # too few samples
    with pytest.raises(MeasureError):
        vm.TuningCurve([0.3, 0.6, 0.6], [7.8e9, 7.9e9, 7.95e9])
    with pytest.raises(MeasureError):
        vm.TuningCurve([0.3, 0.6, 0.9], [7.8e9, np.nan, 7.95e9])
    with pytest.raises(MeasureError):
        vm.TuningCurve([0.3, 0.6, 0.9], [7.8e9, 0.0, 7.95e9])


def test_kvco_spread_known():
    v = np.linspace(0.3, 0.9, 7)
    # Kvco = 400 MHz/V (1 - 2.5 (v - 0.6)^2): within +-0.2 V of mid it falls to 0.9 of mid
    f = 7.8e9 + 400e6 * ((v - 0.6) - 2.5 / 3 * (v - 0.6) ** 3)
    c = vm.TuningCurve(v, f)
    df = 400e6 * (0.2 - 2.5 / 3 * 0.008)                     # the frequency moved in 0.2 V
    assert vm.kvco_spread(c, 0.6, df) == pytest.approx(0.105, abs=0.015)   # 0.10 exact; the local quadratics read a little more
    assert vm.kvco_spread(c, 0.6, df / 2) == pytest.approx(0.025, abs=0.01)
    with pytest.raises(MeasureError):
        vm.kvco_spread(vm.TuningCurve(v, 2 * 7.8e9 - f), 0.6, df)     # falling curve
    with pytest.raises(MeasureError):
        vm.kvco_spread(c, 0.6, -df)


def asymmetric(v, side):
    """Kvco = 400 MHz/V (1 + 1.5 x + 2.5 x^2), x = v - 0.6, mirrored about mid-rail when
    side is -1: steep on one side of mid-rail and flat-ish on the other."""
    x = side * (v - 0.6)
    return 7.8e9 + side * 400e6 * (x + 0.75 * x ** 2 + 2.5 / 3 * x ** 3)


@pytest.mark.parametrize("side", [1, -1])
def test_kvco_spread_asymmetric_both_sides(side):
    v = np.linspace(0.3, 0.9, 13)
    c = vm.TuningCurve(v, asymmetric(v, side))
    df = 400e6 * 0.17667                                    # the flat side's frequency change in 0.2 V
    # the steep side sets it: Kvco reaches 1.29x mid-rail's within df (0.20 on the flat side)
    assert vm.kvco_spread(c, 0.6, df) == pytest.approx(0.294, abs=0.015)
    assert vm.kvco_spread(c, 0.6, df / 4) == pytest.approx(0.065, abs=0.015)


# ---- bands: steps, overlap, range, reach ---------------------------------------------

F_MID = 7.84e9 * 1.011 ** (7.5 - np.arange(16))           # code up, frequency down


def test_band_steps_known_and_sign():
    s = vm.band_steps(F_MID)
    assert s[0] == pytest.approx(F_MID[0] - F_MID[1])
    assert s[15] == pytest.approx(F_MID[14] - F_MID[15])
    assert s[7] == pytest.approx((F_MID[6] - F_MID[8]) / 2)
    assert np.all(s > 0)
    with pytest.raises(MeasureError):
        vm.band_steps(F_MID[::-1])                          # code up must mean frequency down
    with pytest.raises(MeasureError):
        vm.band_steps(np.r_[F_MID[:5], F_MID[4], F_MID[6:]])   # two bands alike
    with pytest.raises(MeasureError):
        vm.band_steps([7.8e9])


def test_overlap_known_table():
    mid = F_MID
    step = mid[:-1] - mid[1:]
    lo = mid - 1.2 * np.r_[step, step[-1]]                  # each band reaches 1.2 steps down
    hi = mid + 1.2 * np.r_[step[0], step]                   # and 1.2 steps up
    ov = vm.overlaps(lo, hi, mid)
    # overlap of (K, K+1) = (hi[K+1] - lo[K]) / step_K = (1.2 step_K - step_K + 1.2 step_K) / step_K
    assert np.allclose(ov, 140.0, atol=1e-6)
    assert abs(ov[0] - 70.0) > 10                           # a halved step would read 70 %


def test_overlap_min_picks_the_worst_in_both_orders():
    mid = F_MID
    step = mid[:-1] - mid[1:]
    lo = mid - 1.2 * np.r_[step, step[-1]]
    hi = mid + 1.2 * np.r_[step[0], step]
    a_lo = lo.copy()
    a_lo[2] += 0.5 * step[2]                                # pair (2, 3) loses half a step: 90 %
    v, k = vm.overlap_min(a_lo, hi, mid)
    assert (k, v) == (2, pytest.approx(90.0))
    b_hi = hi.copy()
    b_hi[14] -= 0.8 * step[13]                              # pair (13, 14) loses 0.8 step: 60 %
    v, k = vm.overlap_min(a_lo, b_hi, mid)
    assert (k, v) == (13, pytest.approx(60.0))
    c_lo = lo.copy()
    c_lo[13] += 0.5 * step[13]                              # the other way round: late pair 90 %,
    c_hi = hi.copy()
    c_hi[3] -= 0.8 * step[2]                                # early pair (2, 3) 60 %
    v, k = vm.overlap_min(c_lo, c_hi, mid)
    assert (k, v) == (2, pytest.approx(60.0))


def test_overlap_refuses_swapped_or_garbled_bands():
    mid = F_MID
    lo, hi = mid - 50e6, mid + 50e6
    with pytest.raises(MeasureError):
        vm.overlaps(lo[::-1], hi[::-1], mid[::-1])          # bands in the wrong order
    with pytest.raises(MeasureError):
        vm.overlaps(hi, lo, mid)                             # top below bottom
    with pytest.raises(MeasureError):
        vm.overlaps(lo[:-1], hi, mid)
    bad = lo.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        vm.overlaps(bad, hi, mid)


def test_band_range_known():
    lo = np.array([8.4e9, 8.3e9, 7.5e9])
    hi = np.array([8.6e9, 8.5e9, 7.7e9])
    assert vm.band_range(lo, hi) == (7.5e9, 8.6e9)
    assert vm.band_range(lo[::-1], hi[::-1]) == (7.5e9, 8.6e9)
    with pytest.raises(MeasureError):
        vm.band_range([], [])
    with pytest.raises(MeasureError):
        vm.band_range([7.5e9, np.nan], [7.7e9, 7.8e9])


def test_reach_known_and_bad_step():
    up, dn = vm.reach_steps(7.84e9, 7.94e9, 7.72e9, 80e6)
    assert (up, dn) == (pytest.approx(1.25), pytest.approx(1.5))
    with pytest.raises(MeasureError):
        vm.reach_steps(7.84e9, 7.94e9, 7.72e9, -80e6)
    with pytest.raises(MeasureError):
        vm.reach_steps(7.84e9, None, 7.72e9, 80e6)


def test_worst_in_both_orders():
    assert vm.worst([1.3, 1.1, 1.25]) == (1.1, 1)
    assert vm.worst([1.25, 1.1, 1.3][::-1]) == (1.1, 1)
    assert vm.worst([0.9, 1.2]) == (0.9, 0)
    assert vm.worst([1.2, 0.9]) == (0.9, 1)
    with pytest.raises(MeasureError):
        vm.worst([])
    with pytest.raises(MeasureError):
        vm.worst([1.0, np.nan])


# ---- the divider's ratio ---------------------------------------------------------------

def fb_square(f_tank, ratio, t, delay=150e-12):
    ph = ((t - delay) * f_tank / ratio) % 1.0
    return np.where(ph < 0.5, 1.2, 0.0)


def test_division_ratio_32_and_16():
    t = np.linspace(0, 12e-9, 60001)
    vd = tank(7.84e9, t)
    r = vm.division_ratios(t, vd, fb_square(7.84e9, 32, t), 0.6, 0.0, 12e-9)
    assert len(r) == 2 and np.allclose(r, 32.0, atol=0.01)
    r16 = vm.division_ratios(t, vd, fb_square(7.84e9, 16, t), 0.6, 0.0, 12e-9)
    assert len(r16) == 5 and np.allclose(r16, 16.0, atol=0.01)
    # rising edges at 0.15, 4.23, 8.31 ns: one whole period in 1-9 ns, two in 0-9 ns
    assert np.allclose(vm.division_ratios(t, vd, fb_square(7.84e9, 32, t), 0.6, 1e-9, 9e-9), [32.0], atol=0.01)
    # the second edge one tank cycle late: the periods read 33 and 31
    fb = fb_square(7.84e9, 32, t)
    e1 = 150e-12 + 32 / 7.84e9
    fb[(t > e1 - 2e-12) & (t < e1 + 1 / 7.84e9)] = 0.0
    assert np.allclose(vm.division_ratios(t, vd, fb, 0.6, 0.0, 9e-9), [33.0, 31.0], atol=0.01)
    # a chain delay growing by 40 ps over a period moves the reading by 0.3 only
    fbd = fb_square(7.84e9, 32, t, delay=150e-12 + 40e-12 * t / 4.08e-9)
    assert np.allclose(vm.division_ratios(t, vd, fbd, 0.6, 0.0, 9e-9), 32.0 + 40e-12 * 7.84e9, atol=0.02)


def test_division_ratio_needs_edges():
    t = np.linspace(0, 12e-9, 60001)
    vd = tank(7.84e9, t)
    with pytest.raises(MeasureError):
        vm.division_ratios(t, vd, np.zeros_like(t), 0.6, 0.2e-9, 12e-9)   # dead divider
    with pytest.raises(MeasureError):
        vm.division_ratios(t, vd, fb_square(7.84e9, 32, t), 0.6, 1e-9, 5e-9)   # one edge only
    with pytest.raises(MeasureError):
        vm.division_ratios(t, vd, fb_square(7.84e9, 32, t), 0.6, 0.2e-9, 15e-9)   # past the data
    dead = np.where(t < 6e-9, vd, 0.0)
    with pytest.raises(MeasureError):
        vm.division_ratios(t, dead, fb_square(7.84e9, 32, t), 0.6, 0.0, 12e-9)   # tank stopped


# ---- fixed MIM share ---------------------------------------------------------------------

def test_mim_fraction_known_pull():
    L, c_tot, c_mim, c_x = 0.8e-9, 500e-15, 300e-15, 55e-15
    f0 = 1 / (2 * np.pi * np.sqrt(L * c_tot))
    f1 = 1 / (2 * np.pi * np.sqrt(L * (c_tot + c_x)))
    frac, ct = vm.mim_fraction(f0, f1, c_x, c_mim)
    assert ct == pytest.approx(c_tot, rel=1e-9)
    assert frac == pytest.approx(0.60, rel=1e-9)
    with pytest.raises(MeasureError):
        vm.mim_fraction(f1, f0, c_x, c_mim)                 # the extra cap raised f: swapped
    with pytest.raises(MeasureError):
        vm.mim_fraction(f0, f1, 0.0, c_mim)
    with pytest.raises(MeasureError):
        vm.mim_fraction(f0, np.nan, c_x, c_mim)


def test_cmim_capacitance_kit_formula():
    # 10 um x 10 um at typ: 1.5 fF/um2 * 100 + 40 aF/um * 40 um = 151.6 fF
    assert vm.cmim_capacitance(10, 10, 1.5e-15) == pytest.approx(151.6e-15, rel=1e-9)
    assert vm.cmim_capacitance(10, 10, 1.65e-15) == pytest.approx(166.6e-15, rel=1e-9)
    assert vm.cmim_capacitance(10, 10, 1.5e-15, temp=125) == pytest.approx(151.6e-15 * (1 + 3.6e-6 * 98 + 2e-9 * 98 ** 2))
    with pytest.raises(MeasureError):
        vm.cmim_capacitance(-1, 10, 1.5e-15)


def test_parse_fixed_mim():
    net = """.subckt other a b
XC1 outp outn cap_cmim w=50u l=50u
.ends other
.subckt vco_core vdd vss outp outn vctrl ibias en
XCM1 outp outn cap_cmim w=8.9u l=8.9u   $ fixed
XCM2 outn outp cap_cmim w=7u l=9u
XCC outp sap cap_cmim w=14u l=14u       $ coupling, not fixed
.ends vco_core
"""
    assert vm.parse_fixed_mim(net) == [(8.9, 8.9), (7.0, 9.0)]
    with pytest.raises(MeasureError):
        vm.parse_fixed_mim(net.replace("vco_core", "vco_x"))
    with pytest.raises(MeasureError):
        vm.parse_fixed_mim(net.replace("XCM1 outp outn", "XCM1 outp q").replace("XCM2 outn outp", "XCM2 q outp"))


def test_corner_carea_from_the_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit cannot be read"
    assert os.path.exists(KIT_CAP), f"the kit's cornerCAP.lib is not at {KIT_CAP}"
    hdr = f".lib {KIT_CAP} cap_%s\n"
    assert vm.corner_carea(hdr % "typ") == pytest.approx(1.5e-15)
    assert vm.corner_carea(hdr % "wcs") == pytest.approx(1.65e-15)
    assert vm.corner_carea(hdr % "bcs") == pytest.approx(1.35e-15)
    assert vm.corner_carea(hdr % "wcs_mismatch") == pytest.approx(1.65e-15)
    assert vm.corner_carea(f'.lib "{KIT_CAP}" cap_typ\n') == pytest.approx(1.5e-15)
    with pytest.raises(MeasureError):
        vm.corner_carea(hdr % "nosuch")
    with pytest.raises(MeasureError):
        vm.corner_carea("* no cap library here\n")


# ---- swing and growth of the tank ---------------------------------------------------------

def test_swing_known_amplitude():
    t = np.linspace(0, 3e-9, 30001)
    assert vm.swing(t, tank(7.84e9, t, amp=1.2), 1e-9, 3e-9) == pytest.approx(1.2, rel=2e-3)
    assert vm.swing(t, tank(7.84e9, t, amp=0.6) + 0.1, 1e-9, 3e-9) == pytest.approx(0.6, rel=2e-3)


def test_growth_decay_and_rise():
    t = np.linspace(0, 8e-9, 80001)
    tau = 5e-9
    decaying = np.exp(-t / tau) * tank(7.84e9, t, amp=1.0)
    g = vm.growth(t, decaying, (1e-9, 2e-9), (6e-9, 7e-9))
    assert g == pytest.approx(np.exp(-5e-9 / tau), rel=0.02)          # 0.37: a ring-down
    rising = np.exp(t / tau) * tank(7.84e9, t, amp=0.1)
    assert vm.growth(t, rising, (1e-9, 2e-9), (6e-9, 7e-9)) == pytest.approx(np.exp(5e-9 / tau), rel=0.02)
    steady = tank(7.84e9, t, amp=0.5)
    assert vm.growth(t, steady, (1e-9, 2e-9), (6e-9, 7e-9)) == pytest.approx(1.0, abs=0.01)


def test_growth_and_swing_bad_input():
    t = np.linspace(0, 8e-9, 80001)
    vd = tank(7.84e9, t)
    with pytest.raises(MeasureError):
        vm.growth(t, vd, (6e-9, 7e-9), (1e-9, 2e-9))                  # windows swapped
    with pytest.raises(MeasureError):
        vm.growth(t, np.zeros_like(t), (1e-9, 2e-9), (6e-9, 7e-9))    # no oscillation
    with pytest.raises(MeasureError):
        vm.swing(t, vd, 7e-9, 9e-9)                                   # past the data
    bad = vd.copy()
    bad[500] = np.inf
    with pytest.raises(MeasureError):
        vm.swing(t, bad, 1e-9, 2e-9)


# ---- loop gain from the tank admittance -----------------------------------------------------

def admittance(f, g, c, l):
    w = 2 * np.pi * f
    return g + 1j * (w * c - 1 / (w * l))


def test_loop_gain_known_tank():
    f = np.linspace(5.5e9, 10.5e9, 201)
    off = admittance(f, 8e-3, 0.82e-12, 0.5e-9)
    on = admittance(f, 8e-3 - 12e-3, 0.85e-12, 0.5e-9)             # the pair: -12 mS and 30 fF
    g, f0, g_off, g_on = vm.loop_gain(f, on, off)
    assert g == pytest.approx(1.5, rel=1e-6)
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(0.5e-9 * 0.85e-12)), rel=2e-4)
    assert (g_off, g_on) == (pytest.approx(8e-3), pytest.approx(-4e-3))


def test_loop_gain_reads_the_conductance_at_the_resonance_with_the_tail_on():
    f = np.linspace(5.5e9, 10.5e9, 201)
    w0 = 2 * np.pi * 7.8e9
    # the tank's own loss rises with frequency: read at the tail-on resonance, not the off one
    off = admittance(f, 8e-3, 0.82e-12, 0.5e-9) + 1e-3 * (2 * np.pi * f / w0 - 1)
    on = admittance(f, 8e-3 - 12e-3, 0.95e-12, 0.5e-9) + 1e-3 * (2 * np.pi * f / w0 - 1)
    g, f0, g_off, _ = vm.loop_gain(f, on, off)
    assert g_off == pytest.approx(8e-3 + 1e-3 * (f0 / 7.8e9 - 1), rel=1e-4)
    assert g == pytest.approx(12e-3 / g_off, rel=1e-4)


def test_loop_gain_on_and_off_swapped_reads_below_zero():
    f = np.linspace(5.5e9, 10.5e9, 201)
    off = admittance(f, 8e-3, 0.82e-12, 0.5e-9)
    on = admittance(f, 4e-3, 0.82e-12, 0.5e-9)
    assert vm.loop_gain(f, on, off)[0] == pytest.approx(0.5)
    assert vm.loop_gain(f, off, on)[0] == pytest.approx(-1.0)


def test_loop_gain_bad_input():
    f = np.linspace(5.5e9, 10.5e9, 201)
    off = admittance(f, 8e-3, 0.82e-12, 0.5e-9)
    on = admittance(f, -4e-3, 0.85e-12, 0.5e-9)
    with pytest.raises(MeasureError):
        vm.loop_gain(f[:-1], on, off)                                   # lengths differ
    with pytest.raises(MeasureError):
        vm.loop_gain(f[::-1], on[::-1], off[::-1])                      # falling sweep
    with pytest.raises(MeasureError):
        vm.loop_gain(f, admittance(f, -4e-3, 0.85e-12, 5e-9), off)     # no resonance in the sweep
    with pytest.raises(MeasureError):
        vm.loop_gain(f, on, admittance(f, -1e-3, 0.82e-12, 0.5e-9))    # the tank alone is not lossy
    bad = on.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        vm.loop_gain(f, bad, off)


# ---- device stress ---------------------------------------------------------------------

def test_device_stress_known_peaks():
    t = np.linspace(0, 1e-9, 1001)
    wave = np.sin(2 * np.pi * 8e9 * t)
    data = {"d": 1.2 + 0.6 * wave, "g": 1.2 - 0.6 * wave, "s": np.full(t.size, 0.3), "b": np.zeros(t.size)}
    got = vm.device_stress(data, {"pair": ("d", "g", "s"), "switch": ("d", "b", "s")})
    vgs, vgd, vds = got["pair"]
    assert vgs == pytest.approx(1.5, abs=2e-3)            # 1.2 + 0.6 - 0.3
    assert vgd == pytest.approx(1.2, abs=2e-3)            # two 0.6 V halves in antiphase
    assert vds == pytest.approx(1.5, abs=2e-3)
    assert got["switch"][1] == pytest.approx(1.8, abs=2e-3)   # gate at 0, drain up to 1.8 V
    assert got["switch"][0] == pytest.approx(0.3, abs=1e-9)


def test_device_stress_order_and_sign():
    t = np.linspace(0, 1, 11)
    data = {"a": 0.2 * t, "b": 1.0 - t, "c": np.zeros(11)}
    one = vm.device_stress(data, {"m": ("a", "b", "c")})["m"]
    two = vm.device_stress(data, {"m": ("b", "a", "c")})["m"]
    assert one == (pytest.approx(1.0), pytest.approx(1.0), pytest.approx(0.2))
    assert two == (pytest.approx(0.2), pytest.approx(1.0), pytest.approx(1.0))   # drain and gate swapped


def test_device_stress_bad_input_fails():
    data = {"a": np.ones(5), "b": np.zeros(5), "c": np.zeros(4), "n": np.array([0, 1, np.nan, 0, 0])}
    with pytest.raises(MeasureError):
        vm.device_stress(data, {"m": ("a", "b", "missing")})
    with pytest.raises(MeasureError):
        vm.device_stress(data, {"m": ("a", "b", "c")})
    with pytest.raises(MeasureError):
        vm.device_stress(data, {"m": ("a", "b", "n")})
    with pytest.raises(MeasureError):
        vm.device_stress(data, {})
