"""Impulse sensitivity and phase-noise arithmetic (coquel.isf)"""
import numpy as np
import pytest

from coquel import isf as I
from coquel.measure import MeasureError

F0 = 7.84e9
T0 = 1 / F0


def crossings(n, steps_at, steps, drift=0.0):
    """Rising and falling zero crossings of a drifting tank with time steps at kicks."""
    k = np.arange(n, dtype=float)
    rise = k * T0 + drift * k ** 2 * T0
    fall = (k + 0.5) * T0 + drift * (k + 0.5) ** 2 * T0
    for t, d in zip(steps_at, steps):
        rise[rise > t] += d
        fall[fall > t] += d
    return rise, fall


# ---- kick schedule ---------------------------------------------------------------------

def test_kick_phases_pairs_half_a_cycle_apart():
    print("kick phases: 20 kicks in opposite pairs")
    p = I.kick_phases(20)
    assert p.size == 20
    assert np.allclose(p[1::2] - p[::2], 0.5)
    assert np.allclose(np.sort(p), (np.arange(20) + 0.5) / 20)


@pytest.mark.parametrize("n", [3, 2, 21])
def test_kick_phases_bad_count_fails(n):
    with pytest.raises(MeasureError):
        I.kick_phases(n)


# ---- steps from one run ------------------------------------------------------------------

def test_kick_steps_known_answer_with_drift():
    print("kick steps: known steps under a quadratic drift")
    kicks = (np.arange(10) * 4 + 6 + I.kick_phases(10)) * T0
    true = np.array([100, -80, 120, -90, 60, -40, 30, -70, 90, -110]) * 1e-15
    rise, fall = crossings(60, kicks, true, drift=2e-5)
    steps, res = I.kick_steps(rise, fall, kicks, skip=1, degree=4)
    assert res < 1e-17
    assert np.allclose(steps, true, atol=0.5e-15)
    assert not np.allclose(steps, 2 * true, atol=0.5e-15)      # a factor of 2 shows
    assert not np.allclose(steps, -true, atol=0.5e-15)         # so does a sign


def test_kick_steps_leaves_out_a_crossing_under_the_kick():
    print("kick steps: a crossing inside the kick's width is left out")
    kicks = (np.arange(6) * 4 + 6 + I.kick_phases(6)) * T0
    true = np.array([50, -50, 40, -40, 30, -30]) * 1e-15
    rise, fall = crossings(40, kicks, true)
    rise[np.searchsorted(rise, kicks[0]) - 1] += 20e-15        # the kick's leading half moved it
    plain, _ = I.kick_steps(rise, fall, kicks, skip=1, degree=2)
    guarded, _ = I.kick_steps(rise, fall, kicks, skip=1, degree=2, guard=0.5 * T0)
    assert np.allclose(guarded, true, atol=1e-15)
    assert not np.allclose(plain, true, atol=1e-15)


def test_kick_steps_garbled_input_fails():
    kicks = (np.arange(4) * 4 + 6 + I.kick_phases(4)) * T0
    rise, fall = crossings(30, kicks, [1e-14] * 4)
    bad = rise.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        I.kick_steps(bad, fall, kicks)
    with pytest.raises(MeasureError):
        I.kick_steps(rise[::-1], fall, kicks)                  # not increasing
    with pytest.raises(MeasureError):
        I.kick_steps(rise, fall, kicks + 40 * T0)              # kicks past the data
    with pytest.raises(MeasureError):
        I.kick_steps(rise[:6], fall[:6], kicks[:1])            # too few crossings
    with pytest.raises(MeasureError):
        I.kick_steps(rise, fall, kicks, skip=4)                # nothing left between kicks


def test_kick_phase_and_sensitivity_sign():
    print("kick phase and sensitivity: a later crossing is a phase lag")
    rise = np.arange(10) * T0
    ph = I.kick_phase(rise, [2.25 * T0, 5.75 * T0])
    assert np.allclose(ph, [0.25, 0.75])
    s = I.sensitivity([1e-15, -2e-15], [T0, T0], 10e-15)
    assert s[0] < 0 < s[1]
    assert s[0] == pytest.approx(-2 * np.pi * 1e-15 / T0 / 10e-15)
    assert I.sensitivity([1e-15], [T0], 20e-15)[0] == pytest.approx(s[0] / 2)   # twice the charge
    with pytest.raises(MeasureError):
        I.sensitivity([1e-15], [T0], 0.0)
    with pytest.raises(MeasureError):
        I.kick_phase(rise, [20 * T0])


# ---- the ISF as a Fourier series ------------------------------------------------------------

def test_isf_fit_sinusoid():
    print("ISF fit: a sinusoid with a DC term")
    ph = (np.arange(20) + 0.5) / 20
    s = 0.1e12 + 2e12 * np.sin(2 * np.pi * ph) - 0.5e12 * np.cos(4 * np.pi * ph)
    f = I.Isf.fit(ph, s, 3)
    assert f.a0 == pytest.approx(0.1e12)
    assert f.b[0] == pytest.approx(2e12)
    assert f.a[1] == pytest.approx(-0.5e12)
    assert f.rms() == pytest.approx(np.sqrt(0.1e12 ** 2 + (2e12 ** 2 + 0.5e12 ** 2) / 2))
    assert np.allclose(f([0.25, 0.75]), [0.1e12 + 2e12 + 0.5e12, 0.1e12 - 2e12 + 0.5e12])


def test_isf_fit_bad_input_fails():
    ph = np.linspace(0, 1, 8, endpoint=False)
    with pytest.raises(MeasureError):
        I.Isf.fit(ph, np.ones(7), 2)
    with pytest.raises(MeasureError):
        I.Isf.fit(ph, np.ones(8), 4)                           # too few samples
    bad = np.ones(8)
    bad[2] = np.inf
    with pytest.raises(MeasureError):
        I.Isf.fit(ph, bad, 2)


# ---- phase noise ---------------------------------------------------------------------------

K = 12
PH = np.arange(K) / K
OFF = np.array([1e4, 1e5, 1e6, 1e7])


def white_into_p(density):
    white = {"src": (np.full(K, density), np.zeros(K), np.full(K, density))}
    low = {"src": tuple(np.repeat(x[:, None], OFF.size, axis=1) for x in white["src"])}
    return white, low


def test_sinusoidal_isf_white_source_gives_closed_form():
    print("phase noise: sinusoidal ISF, white source into one side, closed form")
    amp, density = 2e12, 1e-22
    isf = I.Isf(0.0, [0.0], [amp])
    white, low = white_into_p(density)
    total, parts = I.phase_noise(isf, PH, OFF, white, low)
    expect = I.closed_form(amp / np.sqrt(2), density, OFF)
    assert np.allclose(total, expect, rtol=1e-9)
    assert np.allclose(parts["src"], total)
    assert I.dbc(total)[2] == pytest.approx(10 * np.log10(amp ** 2 / 2 * density / (2 * (2 * np.pi * 1e6) ** 2)))
    w2, l2 = white_into_p(2 * density)
    assert np.allclose(I.phase_noise(isf, PH, OFF, w2, l2)[0], 2 * total)     # twice the density
    assert not np.allclose(I.phase_noise(I.Isf(0.0, [0.0], [2 * amp]), PH, OFF, white, low)[0], 2 * total)


def test_differential_source_and_flicker_through_the_mean():
    print("phase noise: a differential source; flicker through the ISF's mean")
    amp, density = 2e12, 1e-22
    # a source into p and out of n: fully anti-correlated sides, s_n = s_p(theta + 1/2) = -s_p
    isf = I.Isf(0.0, [0.0], [amp])
    white = {"d": (np.full(K, density), np.full(K, density), np.zeros(K))}
    low = {"d": tuple(np.repeat(x[:, None], OFF.size, axis=1) for x in white["d"])}
    total, _ = I.phase_noise(isf, PH, OFF, white, low)
    assert np.allclose(total, 4 * I.closed_form(amp / np.sqrt(2), density, OFF))
    # a slow source into p only, seen through the ISF's mean a0
    a0 = 0.3e12
    flick = 1e-18 / OFF
    isf_dc = I.Isf(a0, [0.0], [amp])
    white = {"f": (np.zeros(K), np.zeros(K), np.zeros(K))}
    low = {"f": (np.tile(flick, (K, 1)), np.zeros((K, OFF.size)), np.tile(flick, (K, 1)))}
    total, _ = I.phase_noise(isf_dc, PH, OFF, white, low)
    assert np.allclose(total, a0 ** 2 * flick / (2 * (2 * np.pi * OFF) ** 2))


def test_signed_root_keeps_the_larger_side_positive_in_both_orders():
    print("signed root: the larger side keeps its sign")
    pp, nn = np.array([4.0, 9.0]), np.array([1.0, 1.0])
    ap, an = I.signed_root(pp, nn, pp + nn - 2 * np.sqrt(pp * nn))     # anti-correlated
    assert np.all(ap > 0) and np.all(an < 0)
    bn, bp = I.signed_root(nn, pp, pp + nn - 2 * np.sqrt(pp * nn))
    assert np.all(bp > 0) and np.all(bn < 0)
    with pytest.raises(MeasureError):
        I.signed_root(pp, -nn, pp)


def test_phase_noise_garbled_input_fails():
    isf = I.Isf(0.0, [0.0], [1e12])
    white, low = white_into_p(1e-22)
    with pytest.raises(MeasureError):
        I.phase_noise(isf, PH[:-1], OFF, white, low)              # odd number of phases
    with pytest.raises(MeasureError):
        I.phase_noise(isf, PH * 0.9, OFF, white, low)             # not a whole cycle
    with pytest.raises(MeasureError):
        I.phase_noise(isf, PH, OFF, white, {"other": low["src"]})
    with pytest.raises(MeasureError):
        I.phase_noise(isf, PH, -OFF, white, low)
    short = {"src": tuple(x[:, :2] for x in low["src"])}
    with pytest.raises(MeasureError):
        I.phase_noise(isf, PH, OFF, white, short)
    with pytest.raises(MeasureError):
        I.dbc([1e-12, 0.0])
