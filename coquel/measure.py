"""Measurements on ngspice transient results: edges, frequency, settling and power.

Every function raises MeasureError on input it cannot measure (missing file or column,
too few edges, a window outside the data, NaN); none returns a default in its place.
"""
import math
import os

import numpy as np


class MeasureError(ValueError):
    """The input cannot be measured; never a pass, a zero or a skip."""


def read_wrdata(path, names=None):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict of column name -> float array; the first column is the scale
    (`time` in a transient). `names` lists the columns that must be there.
    """
    if not os.path.exists(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as f:
        head = f.readline().split()
        if not head:
            raise MeasureError(f"{path}: empty")
        try:
            float(head[0])
            raise MeasureError(f"{path}: no column names (set wr_vecnames)")
        except ValueError:
            pass
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(head):
                raise MeasureError(f"{path}:{n}: {len(parts)} values for {len(head)} columns")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise MeasureError(f"{path}:{n}: unparsed line {line.strip()[:60]!r}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values")
    cols = {h: data[:, i] for i, h in enumerate(head)}
    for nm in names or ():
        if nm not in cols:
            raise MeasureError(f"{path}: no column {nm!r} (has {', '.join(head)})")
    return cols


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be 1-D arrays of one length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite samples")
    dt = np.diff(t)
    if np.any(dt < 0):
        raise MeasureError("time goes backwards")
    if np.any(dt == 0):
        # ngspice repeats a time point where it cuts a step; keep the last sample of each
        keep = np.concatenate((dt > 0, [True]))
        t, v = t[keep], v[keep]
    return t, v


def crossings(t, v, level, edge="rising"):
    """Times where v crosses level, linearly interpolated; edge is 'rising' or 'falling'."""
    t, v = _check(t, v)
    if edge not in ("rising", "falling"):
        raise MeasureError(f"edge must be rising or falling, not {edge!r}")
    s = v - level
    if edge == "rising":
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, level, t0=None, t1=None, min_cycles=3):
    """Mean frequency of v over [t0, t1] from its rising crossings of level.

    It is (number of whole periods) / (time from the first to the last rising crossing in
    the window), so a window need not hold a whole number of cycles.
    """
    t, v = _check(t, v)
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {t0:g}..{t1:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    x = crossings(t, v, level, "rising")
    x = x[(x >= t0) & (x <= t1)]
    if x.size < min_cycles + 1:
        raise MeasureError(f"{x.size} rising crossings of {level:g} in {t0:g}..{t1:g} s; need {min_cycles + 1}")
    return (x.size - 1) / (x[-1] - x[0])


def differential_frequency(t, vp, vn, t0=None, t1=None, min_cycles=3):
    """Frequency of vp - vn from its rising zero crossings (a differential tank)."""
    t, vp = _check(t, vp)
    _, vn = _check(t, vn)
    return frequency(t, vp - vn, 0.0, t0, t1, min_cycles)


def time_errors(ref_edges, fb_edges):
    """Time error t(fb) - t(ref) of each reference cycle, one feedback edge to each.

    Each reference edge owns the window from half a period before it to half a period
    after it, and exactly one feedback edge must fall in each window: a window with two
    (a doubled rate, a glitch) or none (a missed edge) raises MeasureError. The last
    window may be empty where the run ends before its feedback edge. Feedback edges
    before the first window or after the last are not judged.
    """
    r = np.asarray(ref_edges, dtype=float)
    f = np.asarray(fb_edges, dtype=float)
    if r.ndim != 1 or f.ndim != 1 or r.size < 3 or f.size < 2:
        raise MeasureError(f"too few edges: {r.size} reference, {f.size} feedback")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(f))):
        raise MeasureError("NaN in the edge times")
    if np.any(np.diff(r) <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("edge times are not increasing")
    period = float(np.median(np.diff(r)))
    refs, errs = [], []
    for i, tr in enumerate(r):
        inside = f[(f >= tr - period / 2) & (f < tr + period / 2)]
        if inside.size > 1:
            raise MeasureError(f"reference edge {i} at {tr:.4g} s has {inside.size} feedback edges "
                               "within half a period: an extra edge or a glitch")
        if inside.size == 0:
            if i == r.size - 1 and f[-1] < tr + period / 2:
                break
            raise MeasureError(f"reference edge {i} at {tr:.4g} s has no feedback edge within half a period")
        refs.append(tr)
        errs.append(inside[0] - tr)
    return np.array(refs), np.array(errs)


def settle_cycles(errors, tol):
    """First cycle (1-based) after which |error| stays within tol to the end of the run.

    errors holds one time error a reference cycle, cycle 1 first. If the last error is
    outside tol the loop never settled and the answer is len(errors) + 1. A run whose
    errors are all within tol from the start settled at cycle 1.
    """
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or e.size < 2:
        raise MeasureError("need at least two cycles of time error")
    if not np.all(np.isfinite(e)):
        raise MeasureError("NaN in the time errors")
    if not tol > 0:
        raise MeasureError("tolerance must be positive")
    outside = np.nonzero(np.abs(e) > tol)[0]
    if outside.size == 0:
        return 1
    return int(outside[-1]) + 2


def tail_end(errors, tau_cycles, first):
    """End value of a time error that still decays on a known slow tail.

    Fits errors[k] = a + b exp(-k / tau_cycles) for k >= first (0-based cycles) by least
    squares and returns (a, rms of the fit's residue). a is an extrapolation: where the
    error would settle if the tail were the only slow part left.
    """
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1:
        raise MeasureError("time errors must be a 1-D array")
    if not np.all(np.isfinite(e)):
        raise MeasureError("NaN in the time errors")
    if not tau_cycles > 0:
        raise MeasureError("the tail's time constant must be positive")
    k = np.arange(e.size)[first:]
    if k.size < 4:
        raise MeasureError(f"need at least 4 cycles from cycle {first}; have {k.size}")
    A = np.vstack([np.ones(k.size), np.exp(-k / tau_cycles)]).T
    coef, *_ = np.linalg.lstsq(A, e[first:], rcond=None)
    return float(coef[0]), float(np.std(e[first:] - A @ coef))


def average_power(t, i_supply, vdd, t0, t1):
    """Mean power drawn from a supply over [t0, t1]: vdd * mean(-i), trapezoidal.

    ngspice gives a voltage source's current flowing into its + node, so a source that
    delivers power has negative current; a supply that takes power on average is an error.
    """
    t, i = _check(t, i_supply)
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {t0:g}..{t1:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    if not vdd > 0:
        raise MeasureError("vdd must be positive")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    ig = np.interp(grid, t, i)
    q = np.trapezoid(ig, grid) if hasattr(np, "trapezoid") else np.trapz(ig, grid)
    p = -vdd * q / (t1 - t0)
    if not math.isfinite(p) or p <= 0:
        raise MeasureError(f"supply power {p:g} W is not positive: sign or connection wrong")
    return p
