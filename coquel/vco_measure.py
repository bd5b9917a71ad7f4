"""Measurements of the VCO bench: tuning curves from a control staircase, Kvco, reach,
band overlap, the divider's ratio and the fixed MIM's share of the tank.

Conventions: a band's frequencies fall as its code rises (code up, frequency down), and
within a band the frequency rises with the control voltage. Every function raises
MeasureError (from coquel.measure) on input it cannot measure; none returns a default.
"""
import re

import numpy as np

from coquel.measure import MeasureError, crossings

__all__ = [
    "MeasureError", "cycle_window", "level_sample", "varactor_control", "TuningCurve", "kvco_spread", "band_steps",
    "overlaps", "overlap_min", "band_range", "reach_steps", "worst", "division_ratios",
    "mim_fraction", "cmim_capacitance", "parse_fixed_mim", "corner_carea", "loop_gain", "swing", "growth",
    "device_stress",
]


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be 1-D arrays of one length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _finite(name, *xs):
    for x in xs:
        if x is None or not np.all(np.isfinite(np.asarray(x, dtype=float))):
            raise MeasureError(f"{name}: missing or non-finite value")


def cycle_window(t, vd, t0, t1, min_cycles=3):
    """First and last rising zero crossing of the differential tank voltage in [t0, t1].

    Returns (ta, tb, n): the window holds exactly n whole cycles from ta to tb.
    """
    t, vd = _check(t, vd)
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {t0:g}..{t1:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    x = crossings(t, vd, 0.0, "rising")
    x = x[(x >= t0) & (x <= t1)]
    if x.size < min_cycles + 1:
        raise MeasureError(f"{x.size} rising crossings in {t0:g}..{t1:g} s; need {min_cycles + 1}")
    return x[0], x[-1], x.size - 1


def _mean_over(t, y, ta, tb):
    grid = np.concatenate(([ta], t[(t > ta) & (t < tb)], [tb]))
    yg = np.interp(grid, t, y)
    area = np.trapezoid(yg, grid) if hasattr(np, "trapezoid") else np.trapz(yg, grid)
    return area / (tb - ta)


def level_sample(t, vd, t0, t1, u=None, min_cycles=3):
    """Frequency of one staircase level, and the control voltage it belongs to.

    The frequency is whole cycles over their span inside [t0, t1]. u is the sampled
    control voltage seen by the varactor (an array like vd); its mean over the same whole
    cycles is returned, so that the tank's ripple does not bias it. With u=None only the
    frequency is returned (control None).
    """
    t, vd = _check(t, vd)
    ta, tb, n = cycle_window(t, vd, t0, t1, min_cycles)
    f = n / (tb - ta)
    if u is None:
        return f, None
    t2, u = _check(t, u)
    return f, _mean_over(t2, u, ta, tb)


def varactor_control(gate, segments):
    """Control voltage the varactor sees, sample by sample.

    gate is the varactors' common gate node (DC at vctrl through an rppd); segments lists,
    for each varactor segment, (well_p, well_n, bias): the well/S/D nodes on the two tank
    sides and the replica bias they sit at through rppd. A segment's control is the gate
    minus its wells' mean offset from their bias (a well pushed up by dv looks like the
    gate pushed down by dv); the varactor's control is the mean over the segments. In
    steady state it equals vctrl.
    """
    if not segments:
        raise MeasureError("no varactor segments")
    g = np.asarray(gate, dtype=float)
    if g.ndim != 1 or g.size < 1:
        raise MeasureError("the gate node must be a 1-D array")
    _finite("varactor gate", g)
    us = []
    for seg in segments:
        if len(seg) != 3:
            raise MeasureError("each segment needs (well_p, well_n, bias)")
        wp, wn, b = (np.asarray(x, dtype=float) for x in seg)
        if not (wp.shape == wn.shape == b.shape == g.shape):
            raise MeasureError("varactor node arrays differ in length")
        _finite("varactor wells", wp, wn, b)
        us.append(g - ((wp + wn) / 2 - b))
    return np.mean(us, axis=0)


class TuningCurve:
    """f(v) of one band from a few (control, frequency) samples, read locally.

    Values between samples come from the quadratic through the three nearest samples;
    a point may lie at most `reach_out` of the local spacing beyond the outer samples.
    """

    def __init__(self, v, f, reach_out=0.3):
        v = np.asarray(v, dtype=float)
        f = np.asarray(f, dtype=float)
        if v.ndim != 1 or v.shape != f.shape or v.size < 3:
            raise MeasureError("a tuning curve needs at least three (v, f) samples of one length")
        _finite("tuning curve", v, f)
        order = np.argsort(v)
        v, f = v[order], f[order]
        if np.any(np.diff(v) <= 0):
            raise MeasureError("two samples at the same control voltage")
        if np.any(f <= 0):
            raise MeasureError("a frequency is not positive")
        self.v, self.f, self.reach_out = v, f, reach_out

    def _local(self, x):
        v = self.v
        lo = v[0] - self.reach_out * (v[1] - v[0])
        hi = v[-1] + self.reach_out * (v[-1] - v[-2])
        if not (lo <= x <= hi):
            raise MeasureError(f"{x:g} V is outside the samples {v[0]:g}..{v[-1]:g} V")
        i = np.sort(np.argsort(np.abs(v - x), kind="stable")[:3])
        return np.polyfit(v[i] - x, self.f[i], 2)

    def freq(self, x):
        return float(self._local(x)[2])

    def kvco(self, x):
        """df/dv at x (Hz/V)."""
        return float(self._local(x)[1])

    def slopes(self):
        """Secant slopes between adjacent samples and their mid voltages."""
        return (self.v[1:] + self.v[:-1]) / 2, np.diff(self.f) / np.diff(self.v)

    def kvco_peak(self):
        """(voltage, Kvco) of the steepest part: the largest secant slope, refined by the
        parabola through it and its neighbours when it is not at an end."""
        vm, k = self.slopes()
        j = int(np.argmax(k))
        if 0 < j < k.size - 1:
            a, b, c = np.polyfit(vm[j - 1:j + 2], k[j - 1:j + 2], 2)
            if a < 0:
                x = -b / (2 * a)
                if vm[j - 1] <= x <= vm[j + 1]:
                    return float(x), float(np.polyval([a, b, c], x))
        return float(vm[j]), float(k[j])


def kvco_spread(curve, v_mid, df, n=9):
    """Largest |Kvco / Kvco(v_mid) - 1| over the control voltages that move the frequency
    by up to +-df from its value at v_mid (on the curve's local quadratics)."""
    k0 = curve.kvco(v_mid)
    if not k0 > 0:
        raise MeasureError("Kvco at mid-rail is not positive: higher vctrl must mean higher frequency")
    if not df > 0:
        raise MeasureError("the frequency span must be positive")
    f0 = curve.freq(v_mid)
    vs = [v_mid]
    for sign in (1, -1):
        x = v_mid
        for _ in range(60):                      # walk out until the frequency moved by df
            x += sign * 0.1 * df / k0
            if abs(curve.freq(x) - f0) >= df:
                break
        vs += list(np.linspace(v_mid, x, n))
    return float(max(abs(curve.kvco(x) / k0 - 1) for x in vs))


def band_steps(f_mid):
    """Step of each band at mid-rail, from its neighbours (one-sided at the ends).

    f_mid lists the bands' mid-rail frequencies in code order; they must fall as the
    code rises, or MeasureError.
    """
    f = np.asarray(f_mid, dtype=float)
    if f.ndim != 1 or f.size < 2:
        raise MeasureError("need the mid-rail frequencies of at least two bands")
    _finite("band steps", f)
    d = -np.diff(f)
    if np.any(d <= 0):
        k = int(np.nonzero(d <= 0)[0][0])
        raise MeasureError(f"band {k + 1} is not below band {k} at mid-rail: code up must mean frequency down")
    s = np.empty_like(f)
    s[0], s[-1] = d[0], d[-1]
    s[1:-1] = (d[:-1] + d[1:]) / 2
    return s


def overlaps(f_lo, f_hi, f_mid):
    """Overlap of each adjacent pair (K, K+1) as a share (%) of their step at mid-rail.

    Band K+1 is the lower one: the overlap is how far its top (f_hi[K+1]) reaches above
    the bottom of band K (f_lo[K]), over f_mid[K] - f_mid[K+1]. Negative is a gap.
    """
    lo, hi, mid = (np.asarray(x, dtype=float) for x in (f_lo, f_hi, f_mid))
    if not (lo.ndim == hi.ndim == mid.ndim == 1 and lo.size == hi.size == mid.size >= 2):
        raise MeasureError("f_lo, f_hi and f_mid must list the same bands")
    _finite("overlaps", lo, hi, mid)
    if np.any(hi <= lo):
        raise MeasureError("a band's top is not above its bottom: higher vctrl must mean higher frequency")
    band_steps(mid)  # checks the code order
    step = mid[:-1] - mid[1:]
    return 100.0 * (hi[1:] - lo[:-1]) / step


def overlap_min(f_lo, f_hi, f_mid):
    """(smallest overlap in %, index K of its pair (K, K+1))."""
    ov = overlaps(f_lo, f_hi, f_mid)
    k = int(np.argmin(ov))
    return float(ov[k]), k


def band_range(f_lo, f_hi):
    """(lowest frequency any band reaches, highest frequency any band reaches)."""
    lo, hi = np.asarray(f_lo, dtype=float), np.asarray(f_hi, dtype=float)
    if lo.size == 0 or lo.shape != hi.shape:
        raise MeasureError("f_lo and f_hi must list the same bands")
    _finite("band range", lo, hi)
    return float(lo.min()), float(hi.max())


def reach_steps(f_mid, f_top, f_bot, step):
    """(reach up, reach down) from mid-rail to the window's top and bottom, in steps."""
    _finite("reach", f_mid, f_top, f_bot, step)
    if not step > 0:
        raise MeasureError("the band step must be positive")
    return (f_top - f_mid) / step, (f_mid - f_bot) / step


def worst(values):
    """(smallest value, its index); values must all be finite."""
    a = np.asarray(values, dtype=float)
    if a.ndim != 1 or a.size == 0:
        raise MeasureError("nothing to take the worst of")
    _finite("worst", a)
    k = int(np.argmin(a))
    return float(a[k]), k


def division_ratios(t, vd, v_fb, level, t0, t1):
    """Division ratio of the fb divider in tank cycles, for each whole fb period in [t0, t1].

    fb periods run between consecutive rising crossings of v_fb through `level`. Each
    ratio is the tank's phase advance over the period in cycles: the rising zero
    crossings of vd counted from one fb edge to the next, plus the fractions of a tank
    cycle at both ends (linear between crossings). A divider by 32 reads 32 within the
    change of the chain's delay over the period; a slipped or extra cycle reads 31 or 33.
    Needs at least two fb rising edges in the window and tank crossings around them.
    """
    t, vd = _check(t, vd)
    _, v_fb = _check(t, v_fb)
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {t0:g}..{t1:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    e = crossings(t, v_fb, level, "rising")
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 2:
        raise MeasureError(f"{e.size} fb rising edges in {t0:g}..{t1:g} s; need 2 for one period")
    x = crossings(t, vd, 0.0, "rising")
    if x.size < 2 or x[0] > e[0] or x[-1] < e[-1]:
        raise MeasureError("the tank does not run across the fb edges")
    phase = np.interp(e, x, np.arange(x.size, dtype=float))
    return list(np.diff(phase))


def mim_fraction(f0, f1, c_extra, c_mim):
    """Share of the tank's capacitance that is c_mim, from the pull of a known c_extra.

    f0 is the frequency without and f1 with c_extra across the tank; the tank's whole
    capacitance (in the same differential sense as c_extra) is c_extra / ((f0/f1)^2 - 1).
    Returns (fraction, c_total).
    """
    _finite("mim fraction", f0, f1, c_extra, c_mim)
    if not (f0 > 0 and f1 > 0 and c_extra > 0 and c_mim > 0):
        raise MeasureError("frequencies and capacitances must be positive")
    if not f1 < f0:
        raise MeasureError("adding capacitance did not lower the frequency")
    c_tot = c_extra / ((f0 / f1) ** 2 - 1)
    return c_mim / c_tot, c_tot


def cmim_capacitance(w_um, l_um, carea, cjsw=40e-18, temp=27.0, tc1=3.6e-6, tc2=2e-9):
    """Capacitance of one cap_cmim (w, l in um) by the kit's model: area at `carea` F/um2
    (the corner's cap_carea), perimeter at cjsw F/um, and the model's temperature terms."""
    _finite("cmim", w_um, l_um, carea)
    if not (w_um > 0 and l_um > 0 and carea > 0):
        raise MeasureError("cmim sizes and area capacitance must be positive")
    dt = temp - 27.0
    return (carea * w_um * l_um + cjsw * 2 * (w_um + l_um)) * (1 + tc1 * dt + tc2 * dt * dt)


def parse_fixed_mim(netlist_text, subckt="vco_core", p="outp", n="outn"):
    """Sizes (w, l in um) of every cap_cmim directly between p and n in a subcircuit."""
    m = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise MeasureError(f"no subcircuit {subckt} in the netlist")
    out = []
    for line in m.group(1).splitlines():
        tok = line.split("$")[0].split()
        if len(tok) >= 4 and tok[0][0] in "xX" and tok[3].lower() == "cap_cmim" and {tok[1], tok[2]} == {p, n}:
            par = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)u", " ".join(tok[4:])))
            if "w" not in par or "l" not in par:
                raise MeasureError(f"cap_cmim {tok[0]} has no w/l in um")
            out.append((float(par["w"]), float(par["l"])))
    if not out:
        raise MeasureError(f"no fixed cap_cmim between {p} and {n} in {subckt}")
    return out


def corner_carea(header_text):
    """cap_carea (F/um2) of the cap library section that a corner header loads."""
    m = re.search(r"^\s*\.lib\s+['\"]?(\S*?cornerCAP\.lib)['\"]?\s+(\S+)", header_text, re.M | re.I)
    if not m:
        raise MeasureError("the header loads no cornerCAP.lib section")
    path, sec = m.group(1), m.group(2)
    try:
        with open(path) as f:
            txt = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}")
    s = re.search(rf"^\.LIB\s+{re.escape(sec)}\s*$(.*?)^\.ENDL", txt, re.M | re.S | re.I)
    if not s:
        raise MeasureError(f"no section {sec} in {path}")
    p = re.search(r"cap_carea\s*=\s*([0-9.eE+\-*]+)\s*$", s.group(1), re.M)
    if not p:
        raise MeasureError(f"no cap_carea in section {sec}")
    val = 1.0
    for part in p.group(1).split("*"):
        try:
            val *= float(part)
        except ValueError:
            raise MeasureError(f"cap_carea of {sec} is not a product of numbers: {p.group(1)}")
    return val


def loop_gain(f, y_on, y_off):
    """Small-signal loop gain of the oscillator from the tank's differential admittance.

    f is the AC sweep (Hz, rising); y_on and y_off are the complex admittances across the
    tank with the tail on and off. The tank resonates with the tail on where Im(y_on)
    crosses zero going up; there the pair's negative conductance over the tank's own,
    (G_off - G_on) / G_off, is the loop gain (above 1 the oscillator starts). Returns
    (gain, resonance in Hz, G_off in S, G_on in S).
    """
    f = np.asarray(f, dtype=float)
    y_on = np.asarray(y_on, dtype=complex)
    y_off = np.asarray(y_off, dtype=complex)
    if f.ndim != 1 or f.size < 3 or y_on.shape != f.shape or y_off.shape != f.shape:
        raise MeasureError("the sweep and both admittances must be 1-D arrays of one length >= 3")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y_on)) and np.all(np.isfinite(y_off))):
        raise MeasureError("NaN or infinite admittance samples")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the sweep is not strictly rising")
    b = y_on.imag
    k = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if k.size != 1:
        raise MeasureError(f"{k.size} resonances in {f[0] / 1e9:.3f}..{f[-1] / 1e9:.3f} GHz with the tail on; need one")
    i = int(k[0])
    x = -b[i] / (b[i + 1] - b[i])
    f0 = f[i] + x * (f[i + 1] - f[i])
    g_on = y_on.real[i] + x * (y_on.real[i + 1] - y_on.real[i])
    g_off = y_off.real[i] + x * (y_off.real[i + 1] - y_off.real[i])
    if not g_off > 0:
        raise MeasureError(f"the tank's own conductance at {f0 / 1e9:.3f} GHz is not positive ({g_off:.3g} S)")
    return float((g_off - g_on) / g_off), float(f0), float(g_off), float(g_on)


def swing(t, vd, t0, t1, min_cycles=3):
    """Peak amplitude of the differential tank voltage over the whole cycles in [t0, t1]:
    half of each cycle's peak-to-peak, averaged over the cycles (V)."""
    t, vd = _check(t, vd)
    ta, tb, n = cycle_window(t, vd, t0, t1, min_cycles)
    x = crossings(t, vd, 0.0, "rising")
    x = x[(x >= ta) & (x <= tb)]
    amps = []
    for a, b in zip(x[:-1], x[1:]):
        sel = (t >= a) & (t <= b)
        if np.count_nonzero(sel) < 4:
            raise MeasureError(f"fewer than 4 samples in the cycle at {a:g} s")
        amps.append((vd[sel].max() - vd[sel].min()) / 2)
    return float(np.mean(amps))


def growth(t, vd, early, late, min_cycles=3):
    """Ratio of the swing in the `late` window to the swing in the `early` one (each a
    (t0, t1) pair, early before late): below 1 the oscillation decays."""
    if not (len(early) == 2 and len(late) == 2 and early[0] < early[1] <= late[0] < late[1]):
        raise MeasureError("growth needs an early window that ends before the late one starts")
    a0 = swing(t, vd, early[0], early[1], min_cycles)
    a1 = swing(t, vd, late[0], late[1], min_cycles)
    if not a0 > 0:
        raise MeasureError("no swing in the early window")
    return a1 / a0


def device_stress(data, devices):
    """Peak |Vgs|, |Vgd| and |Vds| of each device over the samples given.

    data maps node names to equal-length arrays; devices maps a device name to its
    (drain, gate, source) nodes. Returns {device: (vgs, vgd, vds)}."""
    if not devices:
        raise MeasureError("no devices to read")
    out = {}
    size = None
    for name, nodes in devices.items():
        if len(nodes) != 3:
            raise MeasureError(f"{name}: need drain, gate and source nodes")
        missing = [n for n in nodes if n not in data]
        if missing:
            raise MeasureError(f"{name}: no samples of {', '.join(missing)}")
        d, g, s = (np.asarray(data[n], dtype=float) for n in nodes)
        if not (d.ndim == 1 and d.size > 0 and d.shape == g.shape == s.shape):
            raise MeasureError(f"{name}: node samples of unequal or zero length")
        if size is not None and d.size != size:
            raise MeasureError(f"{name}: node samples of another length than the other devices'")
        size = d.size
        _finite(name, d, g, s)
        out[name] = (float(np.max(np.abs(g - s))), float(np.max(np.abs(g - d))), float(np.max(np.abs(d - s))))
    return out
