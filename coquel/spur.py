"""Reference spur readouts"""
import math

import numpy as np

from coquel.measure import MeasureError


def _finite_positive(name, x):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {x!r}")
    if not math.isfinite(x) or x <= 0:
        raise MeasureError(f"{name} must be finite and positive, not {x!r}")
    return x


def ref_spur_dbc(kvco_hz_per_v, a1_v, fref_hz):
    """Sideband at fref from a ripple of amplitude a1 on the control: narrowband FM with
    beta = Kvco a1 / fref, each sideband beta / 2 below the carrier."""
    kvco = _finite_positive("Kvco", kvco_hz_per_v)
    a1 = _finite_positive("the ripple's amplitude", a1_v)
    fref = _finite_positive("fref", fref_hz)
    return 20 * math.log10(kvco * a1 / (2 * fref))


def fref_ripple(t, v, fref_hz, t0, cycles, points=1000):
    """Amplitude of v's component at fref over `cycles` whole periods from t0.

    The drift is the line through the means of each period (a period's mean holds no
    periodic part, so the line is exact for a periodic ripple on a straight drift). It is
    removed before the Fourier sum. Returns (a1, slope in V/s, mean)."""
    fref = _finite_positive("fref", fref_hz)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MeasureError("time and voltage must be 1-D arrays of one length >= 4")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN in the ripple's data")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    if int(cycles) != cycles or cycles < 2:
        raise MeasureError(f"the readout needs two or more whole periods, not {cycles!r}")
    cycles = int(cycles)
    per = 1 / fref
    t1 = t0 + cycles * per
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {t0:.4g}..{t1:.4g} s runs outside the data {t[0]:.4g}..{t[-1]:.4g} s")

    # resample each period evenly
    grid = t0 + (np.arange(cycles * points) + 0.5) * per / points
    u = np.interp(grid, t, v).reshape(cycles, points)

    # remove the drift through the periods' means
    mids = t0 + (np.arange(cycles) + 0.5) * per
    means = u.mean(axis=1)
    slope, icpt = np.polyfit(mids - t0, means, 1)
    w = u - (icpt + slope * (grid.reshape(cycles, points) - t0))

    # take the fundamental over the whole window
    phase = 2 * np.pi * fref * (grid.reshape(cycles, points) - t0)
    c = 2 * np.mean(w * np.exp(-1j * phase))
    return float(abs(c)), float(slope), float(np.mean(means))


def worst_kvco(points):
    """The point with the largest Kvco (the first of equals). Each point is a dict with
    at least 'kvco' in Hz/V."""
    points = list(points)
    if not points:
        raise MeasureError("no Kvco to choose from")
    for p in points:
        k = p.get("kvco") if isinstance(p, dict) else None
        if k is None or not isinstance(k, (int, float)) or not math.isfinite(k) or k <= 0:
            raise MeasureError(f"a Kvco point without a finite positive gain: {p!r}")
    best = points[0]
    for p in points[1:]:
        if p["kvco"] > best["kvco"]:
            best = p
    return best


def choice_span(f_mid, code, target_lo, target_hi, count_hz):
    """Targets for which the band search can keep `code`: within half a band step of its
    mid-rail frequency on each side, widened by one count (the counter's rounding), and
    inside the target range. f_mid maps codes to mid-rail frequencies; a missing neighbour
    takes the step on the other side. Returns (lo, hi) or None."""
    if code not in f_mid:
        raise MeasureError(f"band {code} has no mid-rail frequency")
    f = f_mid[code]
    up = f_mid.get(code - 1)
    down = f_mid.get(code + 1)
    if up is None and down is None:
        raise MeasureError(f"band {code} has no neighbour with a mid-rail frequency")
    step_up = (up - f) if up is not None else (f - down)
    step_down = (f - down) if down is not None else (up - f)
    if not (step_up > 0 and step_down > 0):
        raise MeasureError(f"the bands about {code} do not fall in frequency with the code")
    lo = max(target_lo, f - step_down / 2 - count_hz)
    hi = min(target_hi, f + step_up / 2 + count_hz)
    return (lo, hi) if lo <= hi else None
