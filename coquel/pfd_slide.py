"""The phase detector against a sliding phase, cycle by cycle.

The ideal tri-state detector is run on the measured input edges, twice: once seeing every
edge, once losing any edge that arrives while both outputs are on (its reset). Either is
a correct detector, so each reference cycle's measured up less dn is compared with both,
after the detector's own delay, and the nearer one counts. An edge lost after the reset
has ended differs from both.

Lost edges are counted cycle by cycle, each cycle running from a quiet instant to the
next (the middle of the longest gap between input edges in a reference period), with
both ideals started from the detector's own state there. A cycle that ends in another
state than both ideals, or whose mean output is off both by a quarter of a period or
more, holds an edge lost after the reset. Restarting every cycle from the measured state
keeps one lost edge from spoiling the cycles after it.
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


def ideal_states(ref, fb, reset, t0, state0, t1, blind_until=-np.inf):
    """Step output of the ideal tri-state detector from t0 to t1: (times, states), the
    state holding from each time to the next. An edge that arrives less than `reset`
    after the edge that completed a pair is lost, and so is one before blind_until."""
    events = sorted([(e, 1) for e in ref if t0 <= e < t1] + [(e, -1) for e in fb if t0 <= e < t1])
    times, states = [t0], [state0]
    state, blind = state0, blind_until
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


def state_at(ups, dns, both, at, delay):
    """The detector's state at input time `at` from its outputs `delay` later: +1 (up), -1
    (dn) or 0, and the input time until which it is in its reset (both on)."""
    on_up = any(a <= at + delay < b for a, b in ups)
    on_dn = any(a <= at + delay < b for a, b in dns)
    if on_up and on_dn:
        end = [b for a, b in both if a <= at + delay < b]
        return 0.0, (end[0] if end else at + delay) - delay
    return float(on_up) - float(on_dn), -np.inf


def quiet_points(ref, fb, first, last):
    """One instant a reference period, from the period starting at `first` to the one
    ending at `last`: the middle of the longest gap between input edges in it."""
    edges = np.sort(np.concatenate((ref, fb)))
    r = ref[(ref >= first) & (ref <= last)]
    points = []
    for a, b in zip(r[:-1], r[1:]):
        inside = np.concatenate(([a], edges[(edges > a) & (edges < b)], [b]))
        k = int(np.argmax(np.diff(inside)))
        points.append(0.5 * (inside[k] + inside[k + 1]))
    return np.array(points)


def lost_edges(r, f, ups, dns, both, delay, reset, period, first, last):
    """Cycles between quiet instants in which the detector matches neither ideal (every
    edge seen, or edges lost during the reset), each started from its measured state."""
    points = quiet_points(r, f, first, last)
    if points.size < 2:
        raise MeasureError("fewer than two quiet instants to count lost edges between")
    lost = []
    for a, b in zip(points[:-1], points[1:]):
        state0, until = state_at(ups, dns, both, a, delay)
        end_meas, _ = state_at(ups, dns, both, b, delay)
        meas = covered(ups, a + delay, b + delay) - covered(dns, a + delay, b + delay)
        matched = False
        for blind in (0.0, reset):
            times, states = ideal_states(r, f, blind, a, state0, b, until if blind else -np.inf)
            same_end = states[-1] == end_meas
            close = abs(meas - step_integral(times, states, a, b)) < period / 4
            matched = matched or (same_end and close)
        if not matched:
            lost.append(a)
    return np.array(lost)


def slide(t, ref, fb, up, dn, vdd, skip=3):
    """Deviation of the measured mean output from the ideal detector's, cycle by cycle.

    ref, fb: the detector's inputs; up, dn: its outputs (all in V, sampled at t). Each
    reference cycle's mean of up less dn (in fractions of that cycle) is compared with the
    ideal's over the same cycle, moved by the measured delay. Returns a dict with the
    per-cycle deviations, the worst in % of a period, the delay, the reset time, the
    phase covered (in cycles) and the edges lost after the reset (count and times)."""
    if skip < 1:
        raise MeasureError("the slide needs a reference period before its first cycle (skip >= 1)")
    t = np.asarray(t, dtype=float)
    if t.size < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time must rise through the data")
    for name, wave in (("ref", ref), ("fb", fb), ("up", up), ("dn", dn)):
        if np.shape(wave) != t.shape:
            raise MeasureError(f"{name} has {np.size(wave)} samples for {t.size} times")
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

    # Start both ideals from the measured state at a quiet instant before the first cycle:
    # read at a reference edge, the state could already show that edge's own output.
    edges = r[skip:]
    t0 = edges[0]
    if t0 + delay >= t[-1] or edges[-1] + delay > t[-1]:
        raise MeasureError("the outputs end before the last cycle")
    start = quiet_points(r, f, r[skip - 1], t0)[0]
    state0, until = state_at(ups, dns, both, start, delay)

    models = [ideal_states(r, f, blind, start, state0, edges[-1], until if blind else -np.inf)
              for blind in (0.0, reset)]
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
    lost = lost_edges(r, f, ups, dns, both, delay, reset, period, t0, edges[-1])
    return {
        "deviation": dev,
        "mean_measured": np.array(mean_meas),
        "mean_ideal": np.array(mean_ideal),
        "dev_max_pct": float(100 * np.max(np.abs(dev))),
        "period": period,
        "delay": delay,
        "reset": reset,
        "cycles_slipped": float(drift),
        "lost_edges": int(lost.size),
        "lost_at": lost,
    }
