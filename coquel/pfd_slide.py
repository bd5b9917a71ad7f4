"""The phase detector against a sliding phase, cycle by cycle.

The ideal tri-state detector is run on the measured input edges, twice: once seeing every
edge, once losing any edge that arrives while both outputs are on (its reset). Either is
a correct detector, so each reference cycle's measured up less dn is compared with both,
after the detector's own delay, and the nearer one counts. An edge lost after the reset
has ended differs from both.
"""
import numpy as np

from coquel.measure import MeasureError, crossings


def intervals(t, v, level):
    """(start, end) of every stretch where v is above level; a stretch open at either end
    of the data is cut there."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rise = crossings(t, v, level, "rising")
    fall = crossings(t, v, level, "falling")
    starts = list(rise)
    ends = list(fall)
    if v[0] > level:
        starts.insert(0, t[0])
    if v[-1] > level:
        ends.append(t[-1])
    if len(starts) != len(ends):
        raise MeasureError("rising and falling crossings do not pair up")
    out = np.array(list(zip(starts, ends)), dtype=float).reshape(-1, 2)
    if out.size and np.any(out[:, 1] < out[:, 0]):
        raise MeasureError("a stretch ends before it starts")
    return out


def covered(spans, a, b):
    """Time in [a, b] covered by the spans."""
    if spans.size == 0:
        return 0.0
    lo = np.clip(spans[:, 0], a, b)
    hi = np.clip(spans[:, 1], a, b)
    return float(np.sum(hi - lo))


def overlaps(up, dn):
    """Stretches where both up and dn are on."""
    out = []
    for a, b in up:
        for c, d in dn:
            lo, hi = max(a, c), min(b, d)
            if hi > lo:
                out.append((lo, hi))
    return np.array(out, dtype=float).reshape(-1, 2)


def output_delay(edges, spans, period):
    """Median delay from an input edge to the rise of the output it sets, over the edges
    followed by a rise within half a period."""
    starts = spans[:, 0] if spans.size else np.array([])
    delays = []
    for e in edges:
        later = starts[(starts > e) & (starts < e + period / 2)]
        if later.size:
            delays.append(later[0] - e)
    return delays


def ideal_states(ref, fb, reset, t0, state0, t1):
    """Step output of the ideal tri-state detector from t0 to t1: (times, states), the
    state holding from each time to the next. An edge that arrives less than `reset`
    after the edge that completed a pair is lost."""
    events = sorted([(e, 1) for e in ref if t0 <= e < t1] + [(e, -1) for e in fb if t0 <= e < t1])
    times, states = [t0], [state0]
    state, blind = state0, -np.inf
    for e, sign in events:
        if e < blind:
            continue
        if state == -sign:
            state = 0
            blind = e + reset
        elif state == 0:
            state = sign
        else:
            continue
        times.append(e)
        states.append(state)
    return np.array(times), np.array(states, dtype=float)


def step_integral(times, states, a, b):
    """Integral over [a, b] of the step function (times, states)."""
    edges = np.append(times, np.inf)
    total = 0.0
    for k, s in enumerate(states):
        lo, hi = max(a, edges[k]), min(b, edges[k + 1])
        if hi > lo:
            total += s * (hi - lo)
    return total


def slide(t, ref, fb, up, dn, vdd, skip=3):
    """Deviation of the measured mean output from the ideal detector's, cycle by cycle.

    ref, fb: the detector's inputs; up, dn: its outputs (all in V, sampled at t). Each
    reference cycle's mean of up less dn (in fractions of that cycle) is compared with the
    ideal's over the same cycle, moved by the measured delay. Returns a dict with the
    per-cycle deviations, the worst in % of a period, the delay, the reset time and the
    phase covered (in cycles)."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise through the data")
    level = vdd / 2
    r = crossings(t, ref, level, "rising")
    f = crossings(t, fb, level, "rising")
    if r.size < skip + 4 or f.size < skip + 4:
        raise MeasureError(f"{r.size} ref and {f.size} fb edges: too few to slide")
    period = float(np.median(np.diff(r)))
    period_fb = float(np.median(np.diff(f)))
    ups = intervals(t, up, level)
    dns = intervals(t, dn, level)
    both = overlaps(ups, dns)
    if both.shape[0] < 3:
        raise MeasureError("up and dn are never on together: no reset to measure")
    reset = float(np.median(both[:, 1] - both[:, 0]))
    delays = output_delay(r, ups, period) + output_delay(f, dns, period)
    if len(delays) < 3:
        raise MeasureError("no output follows its input edge")
    delay = float(np.median(delays))

    # state at the start, from the measured outputs
    edges = r[skip:]
    t0 = edges[0]
    if t0 + delay >= t[-1] or edges[-1] + delay > t[-1]:
        raise MeasureError("the outputs end before the last cycle")
    on_up = covered(ups, t0 + delay - 1e-12, t0 + delay) > 0
    on_dn = covered(dns, t0 + delay - 1e-12, t0 + delay) > 0
    state0 = float(on_up) - float(on_dn) if on_up != on_dn else 0.0

    models = [ideal_states(r, f, blind, t0, state0, edges[-1]) for blind in (0.0, reset)]
    dev, mean_meas, mean_ideal = [], [], []
    for a, b in zip(edges[:-1], edges[1:]):
        span = b - a
        meas = (covered(ups, a + delay, b + delay) - covered(dns, a + delay, b + delay)) / span
        ideal = min((step_integral(times, states, a, b) / span for times, states in models),
                    key=lambda x: abs(meas - x))
        dev.append(meas - ideal)
        mean_meas.append(meas)
        mean_ideal.append(ideal)
    dev = np.array(dev)
    drift = abs(period_fb - period) / period * dev.size
    return {
        "deviation": dev,
        "mean_measured": np.array(mean_meas),
        "mean_ideal": np.array(mean_ideal),
        "dev_max_pct": float(100 * np.max(np.abs(dev))),
        "period": period,
        "delay": delay,
        "reset": reset,
        "cycles_slipped": float(drift),
    }
