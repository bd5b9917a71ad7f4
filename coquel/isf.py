"""Impulse sensitivity and oscillator phase noise"""
import numpy as np

from coquel.measure import MeasureError


def _finite(name, *arrays):
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise MeasureError(f"{name}: empty, NaN or infinite values")


def kick_phases(n):
    """Kick phases in cycles, n of them evenly spread, in pairs half a cycle apart.

    Consecutive kicks alternate between a phase and the one opposite it. The ISF of a
    differential tank changes sign over half a cycle, so the phase steps alternate in
    sign and their running sum stays small, which keeps them apart from the run's own
    slow drift in the fit.
    """
    if n < 4 or n % 2:
        raise MeasureError(f"need an even number of kicks, at least 4 (got {n})")
    half = n // 2
    base = (np.arange(half) + 0.5) / n
    return np.ravel(np.column_stack([base, base + 0.5]))


def kick_steps(rise, fall, kicks, skip=2, degree=4, guard=0.0):
    """Time step of the crossings at each kick, from one transient.

    rise and fall are the rising and falling zero crossings of the tank's differential
    voltage; kicks the kick times. The crossings are fitted as a smooth drift (a
    polynomial of `degree` in the half-cycle count, shared by rising and falling
    crossings, with an offset of its own for the falling ones) plus a step at each kick.
    The first `skip` cycles after a kick are left out while the amplitude settles, and so
    is a crossing within `guard` before a kick (the kick's own width), which it moves in part.
    Returns (steps in s, later is positive; rms residue in s).
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    _finite("crossings", rise, fall)
    _finite("kick times", kicks)
    if np.any(np.diff(rise) <= 0) or np.any(np.diff(fall) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("crossing and kick times must increase")
    if rise.size < 8:
        raise MeasureError(f"{rise.size} rising crossings; need at least 8")
    if kicks[0] <= rise[0] or kicks[-1] >= rise[-1]:
        raise MeasureError("every kick must fall between the first and last crossings")

    # half-cycle count of every crossing: 0, 1, 2 ... for rises, +0.5 for the fall after each
    j = np.searchsorted(rise, fall) - 1
    keep = j >= 0
    fall, j = fall[keep], j[keep]
    times = np.concatenate([rise, fall])
    count = np.concatenate([np.arange(rise.size, dtype=float), j + 0.5])
    falling = np.concatenate([np.zeros(rise.size), np.ones(fall.size)])
    order = np.argsort(times)
    times, count, falling = times[order], count[order], falling[order]

    # leave out the crossings while each kick's amplitude settles
    use = np.ones(times.size, dtype=bool)
    for t in kicks:
        after = np.nonzero(times > t)[0]
        use[after[:2 * skip]] = False
        use[(times > t - guard) & (times <= t)] = False
    for a, b in zip(np.concatenate([kicks, [np.inf]])[:-1], np.concatenate([kicks[1:], [np.inf]])):
        inside = use & (times > a) & (times < b)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than 2 usable crossings after the kick at {a:.4g} s")

    x = times[use]
    u = count[use]
    u = (u - u.mean()) / max(np.ptp(u) / 2, 1.0)
    cols = [u ** p for p in range(degree + 1)] + [falling[use]]
    cols += [(x > t).astype(float) for t in kicks]
    a = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(a, x, rcond=None)
    res = x - a @ coef
    return coef[degree + 2:], float(np.sqrt(np.mean(res ** 2)))


def kick_phase(rise, kicks):
    """Phase of each kick in cycles (0 at the rising zero crossing before it)."""
    rise = np.asarray(rise, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    _finite("crossings", rise)
    i = np.searchsorted(rise, kicks) - 1
    if np.any(i < 0) or np.any(i + 1 >= rise.size):
        raise MeasureError("a kick lies outside the crossings")
    return (kicks - rise[i]) / (rise[i + 1] - rise[i])


def sensitivity(steps, periods, charge):
    """Phase shift per charge (rad/C) of each kick: a later crossing is a phase lag."""
    steps = np.asarray(steps, dtype=float)
    periods = np.asarray(periods, dtype=float)
    _finite("steps", steps, periods)
    if not charge or not np.isfinite(charge):
        raise MeasureError("the kick charge must be finite and non-zero")
    if np.any(periods <= 0):
        raise MeasureError("periods must be positive")
    return -2 * np.pi * steps / periods / charge


class Isf:
    """A sensitivity s(theta) in rad/C as a Fourier series in the phase (cycles)."""

    def __init__(self, a0, a, b):
        self.a0 = float(a0)
        self.a = np.asarray(a, dtype=float)
        self.b = np.asarray(b, dtype=float)

    @classmethod
    def fit(cls, phase, s, harmonics):
        phase = np.asarray(phase, dtype=float)
        s = np.asarray(s, dtype=float)
        _finite("ISF samples", phase, s)
        if phase.shape != s.shape or phase.ndim != 1:
            raise MeasureError("phases and sensitivities must be 1-D arrays of one length")
        if harmonics < 1 or phase.size < 2 * harmonics + 2:
            raise MeasureError(f"{phase.size} samples are too few for {harmonics} harmonics")
        m = np.arange(1, harmonics + 1)
        w = 2 * np.pi * np.outer(phase, m)
        a = np.column_stack([np.ones(phase.size), np.cos(w), np.sin(w)])
        coef, *_ = np.linalg.lstsq(a, s, rcond=None)
        fit = cls(coef[0], coef[1:harmonics + 1], coef[harmonics + 1:])
        fit.residue = float(np.sqrt(np.mean((s - fit(phase)) ** 2)))
        return fit

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        m = np.arange(1, self.a.size + 1)
        w = 2 * np.pi * np.multiply.outer(phase, m)
        return self.a0 + np.cos(w) @ self.a + np.sin(w) @ self.b

    def rms(self):
        return float(np.sqrt(self.a0 ** 2 + 0.5 * np.sum(self.a ** 2 + self.b ** 2)))


def signed_root(s_pp, s_nn, s_ss):
    """Signed noise amplitudes of one source into the two tank sides, phase by phase.

    s_pp and s_nn are the source's densities in the currents into p and n, s_ss that in
    their sum (phases along the first axis). The side with more noise over the cycle keeps
    a positive sign at every phase; the other side takes the sign of the cross density
    (s_ss - s_pp - s_nn) / 2. This holds for a source whose path to each side does not
    change sign over the cycle.
    """
    s_pp, s_nn, s_ss = (np.asarray(x, dtype=float) for x in (s_pp, s_nn, s_ss))
    if not (s_pp.shape == s_nn.shape == s_ss.shape):
        raise MeasureError("noise densities of the two sides and their sum differ in shape")
    _finite("noise densities", s_pp, s_nn, s_ss)
    if np.any(s_pp < 0) or np.any(s_nn < 0) or np.any(s_ss < 0):
        raise MeasureError("a noise density is negative")
    cross = (s_ss - s_pp - s_nn) / 2
    sign = np.where(cross < 0, -1.0, 1.0)
    ap, an = np.sqrt(s_pp), np.sqrt(s_nn)
    if np.sum(s_pp) >= np.sum(s_nn):
        return ap, sign * an
    return sign * ap, an


def phase_noise(isf, phase, offsets, white, low):
    """SSB phase noise L(df) (linear, 1/Hz) of an oscillator from its ISF and frozen noise.

    isf gives s(theta) in rad/C for charge into the p side; the n side's is s(theta + 1/2).
    phase lists the K frozen phases (cycles, uniform over a cycle). white[source] is a
    tuple (s_pp, s_nn, s_ss) of arrays of shape (K,) at the carrier (A^2/Hz, one-sided);
    low[source] the same with shape (K, len(offsets)) at each offset. For each source the
    phase's drift has a density of

        (mean over the cycle of its signed sensitivity at df)^2                      (upconverted)
      + mean of its squared sensitivity at the carrier - (its mean at the carrier)^2  (around the harmonics)

    and L(df) = sum over sources / (2 (2 pi df)^2). Returns (L total, {source: L}).
    """
    phase = np.asarray(phase, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    _finite("phases", phase)
    _finite("offsets", offsets)
    if np.any(offsets <= 0):
        raise MeasureError("offsets must be positive")
    k = phase.size
    if k < 4 or k % 2:
        raise MeasureError("need an even number of at least 4 frozen phases")
    spread = np.diff(np.sort(np.mod(phase, 1.0)))
    if not np.allclose(spread, 1.0 / k, atol=1e-6):
        raise MeasureError("frozen phases must be evenly spread over one cycle")
    if set(white) != set(low) or not white:
        raise MeasureError("white and low-frequency noise must name the same sources")
    sp = isf(phase)
    sn = isf(phase + 0.5)
    w2 = (2 * np.pi * offsets) ** 2
    parts = {}
    for name in white:
        pp, nn, ss = white[name]
        ap, an = signed_root(pp, nn, ss)
        if ap.shape != (k,):
            raise MeasureError(f"{name}: white noise has shape {ap.shape}, not ({k},)")
        y2 = sp ** 2 * np.asarray(pp) + sn ** 2 * np.asarray(nn) + sp * sn * (np.asarray(ss) - np.asarray(pp) - np.asarray(nn))
        harm = max(float(np.mean(y2) - np.mean(sp * ap + sn * an) ** 2), 0.0)
        lp, ln, ls = low[name]
        bp, bn = signed_root(lp, ln, ls)
        if bp.shape != (k, offsets.size):
            raise MeasureError(f"{name}: low-frequency noise has shape {bp.shape}, not ({k}, {offsets.size})")
        up = np.mean(sp[:, None] * bp + sn[:, None] * bn, axis=0) ** 2
        parts[name] = (up + harm) / (2 * w2)
    total = np.sum(list(parts.values()), axis=0)
    return total, parts


def dbc(linear):
    linear = np.asarray(linear, dtype=float)
    _finite("phase noise", linear)
    if np.any(linear <= 0):
        raise MeasureError("phase noise must be positive to be given in dBc/Hz")
    return 10 * np.log10(linear)


def closed_form(isf_rms, density, offsets):
    """Hajimiri and Lee's L(df) for one white source: isf_rms^2 density / (2 (2 pi df)^2),
    with isf_rms in rad/C (the ISF over q_max) and density one-sided in A^2/Hz."""
    offsets = np.asarray(offsets, dtype=float)
    return isf_rms ** 2 * density / (2 * (2 * np.pi * offsets) ** 2)
