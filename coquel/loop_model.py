"""Loop gain, band search and lock region"""
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from coquel.params import BAND_COUNT, load

FREF_MIN = 240e6
FREF_MAX = 250e6
FREF_POINTS = 2001
WINDOW_CYCLES = 256     # logic cycles a count, and the nominal count
LOGIC_DIV = 4           # the logic clock is ref/4
SEARCH_BITS = (8, 4, 2, 1)


class ModelError(ValueError):
    pass


@dataclass
class LoopPoint:
    """One operating point of the loop: pump current, oscillator gain, filter with the
    oscillator's control input, division, delay."""
    icp: float      # A, the pump's gain about zero error
    kvco: float     # Hz/V, against the gates' voltage
    r: float
    c1: float
    c2: float
    rg: float       # the control input: Rg in series with the gates' Cg
    cg: float
    n: int
    td: float       # s, the pfd's sampling delay


def filter_impedance(s, r, c1, c2, rg, cg):
    """Z(s) at vctrl: C2, R in series with C1, and Rg in series with Cg, in parallel."""
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1) + s * cg / (1 + s * rg * cg))


def gate_divider(s, rg, cg):
    """The gates' voltage over vctrl's."""
    return 1 / (1 + s * rg * cg)


def vctrl_to_phase(s, lp):
    """Output phase (rad) per volt on vctrl: the Rg-Cg divider and 2 pi Kvco / s."""
    return gate_divider(s, lp.rg, lp.cg) * 2 * np.pi * lp.kvco / s


def open_loop(s, lp):
    """G(s) = (Icp / 2 pi) Z(s) D(s) (2 pi Kvco / s) / N e^(-s Td), D the gate divider."""
    z = filter_impedance(s, lp.r, lp.c1, lp.c2, lp.rg, lp.cg)
    return lp.icp / (2 * np.pi) * z * vctrl_to_phase(s, lp) / lp.n * np.exp(-s * lp.td)


def closed_loop(s, lp):
    """H(s) = N G / (1 + G), reference phase to output phase."""
    g = open_loop(s, lp)
    return lp.n * g / (1 + g)


def phase_margin_deg(lp):
    """180 deg plus the phase of G where |G| = 1, and that crossover frequency (Hz)."""
    def log_gain(log_f):
        return math.log(abs(open_loop(2j * math.pi * 10 ** log_f, lp)))
    fc = 10 ** brentq(log_gain, 0, 12)
    w = 2 * math.pi * fc

    # Take the phase part by part: a passive impedance lies within -90..0 degrees, so no
    # part wraps.
    z = filter_impedance(1j * w, lp.r, lp.c1, lp.c2, lp.rg, lp.cg)
    phase = -math.pi / 2 + float(np.angle(z)) - math.atan(w * lp.rg * lp.cg) - w * lp.td
    return 180 + math.degrees(phase), fc


def bandwidth_peaking(lp):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of |H/N|, with phase margin (deg).

    A loop with no phase margin is unstable, so its peaking is infinite.
    """
    pm, fc = phase_margin_deg(lp)

    def gain_db(log_f):
        return 20 * np.log10(np.abs(closed_loop(2j * np.pi * 10 ** log_f, lp)) / lp.n)

    # find the first fall below -3 dB
    log_f = np.linspace(math.log10(fc) - 3, math.log10(fc) + 3, 1201)
    g = gain_db(log_f)
    below = np.nonzero(g < -10 * math.log10(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("closed loop has no -3 dB point near its crossover")
    i = below[0]
    bw = 10 ** brentq(lambda x: gain_db(x) + 10 * math.log10(2), log_f[i - 1], log_f[i])

    # refine the grid's peak
    j = int(np.argmax(g))
    lo, hi = log_f[max(j - 1, 0)], log_f[min(j + 1, log_f.size - 1)]
    best = minimize_scalar(lambda x: -gain_db(x), bounds=(lo, hi), method="bounded",
                           options={"xatol": 1e-7})
    peaking = max(float(g[j]), float(-best.fun), 0.0)
    if pm <= 0:
        peaking = math.inf
    return bw, peaking, pm


def loop_point(params, band, v):
    """LoopPoint of a band at control voltage v, with the reference that it locks there."""
    p = load(params)
    f = float(p.f(band, v))
    fref = f / p.n_div
    return LoopPoint(icp=p.pump_gain(band, v), kvco=float(p.kvco(band, v)), r=p.r, c1=p.c1,
                     c2=p.c2, rg=p.rg, cg=p.cg, n=p.n_div, td=0.5 / fref)


def lock_voltage(params, band, f_target):
    """Control voltage at which a band makes f_target; an error if its curve cannot."""
    p = load(params)
    curve = p.curve(band)
    lo, hi = curve.lo, curve.hi
    if not curve(lo) <= f_target <= curve(hi):
        raise ModelError(f"band {band} cannot make {f_target / 1e9:.5f} GHz within "
                         f"{lo:g}..{hi:g} V ({curve(lo) / 1e9:.5f}..{curve(hi) / 1e9:.5f} GHz)")
    return brentq(lambda v: curve(v) - f_target, lo, hi, xtol=1e-9)


# ---- band search ----

def window_count(params, code, fref_hz):
    """Tap edges in one count window at vmid, as a real number (the nominal count is 256)."""
    p = load(params)
    return float(p.f(code, p.vmid)) / p.tap_div * WINDOW_CYCLES * LOGIC_DIV / fref_hz


def choose(counts, code, tie="faster"):
    """The final band or code + 1, whichever count is nearer 256.

    A tie keeps the faster band (the final one) with tie="faster", code + 1 otherwise.
    """
    if code + 1 not in counts:
        return code
    here, below = abs(counts[code] - WINDOW_CYCLES), abs(counts[code + 1] - WINDOW_CYCLES)
    if here < below:
        return code
    if below < here:
        return code + 1
    return code if tie == "faster" else code + 1


def band_search(count, tie="faster"):
    """Binary search of the band code with count(code) the window's count; returns the code.

    A bit is kept when its trial still counts above 256 (code up, frequency down). The
    search has counted the final band and code + 1, except at code 0, which gets a window
    of its own.
    """
    code, counts = 0, {}
    for bit in SEARCH_BITS:
        trial = code | bit
        counts[trial] = count(trial)
        if counts[trial] > WINDOW_CYCLES:
            code = trial
    if code == 0:
        counts[0] = count(0)
    return choose(counts, code, tie)


def _roundings(x):
    return sorted({math.floor(x), math.ceil(x)})


def search_outcomes(real_counts):
    """Every code that the search can keep when each window counts floor or ceil of its
    real count, with either rule for a tie; real_counts lists one count a code."""
    found = set()

    def step(code, depth, counts):
        if depth == len(SEARCH_BITS):
            if code == 0:
                for c in _roundings(real_counts[0]):
                    finish(0, {**counts, 0: c})
            else:
                finish(code, counts)
            return
        trial = code | SEARCH_BITS[depth]
        for c in _roundings(real_counts[trial]):
            step(trial if c > WINDOW_CYCLES else code, depth + 1, {**counts, trial: c})

    def finish(code, counts):
        found.add(choose(counts, code, "faster"))
        found.add(choose(counts, code, "slower"))

    step(0, 0, {})
    return found


def lock_region(params, fref_min=FREF_MIN, fref_max=FREF_MAX, points=FREF_POINTS):
    """Per chosen band: the references that choose it and its lock voltages at both ends.

    Targets are 32 fref over the reference range; each target's band is any outcome of
    the search at this corner, and its lock voltage makes the target with that band.
    """
    p = load(params)
    frefs = np.linspace(fref_min, fref_max, points)
    f_mid = np.array([float(p.f(k, p.vmid)) for k in range(BAND_COUNT)])
    scale = WINDOW_CYCLES * LOGIC_DIV / p.tap_div
    chosen = {}
    for fref in frefs.tolist():
        for band in search_outcomes(f_mid * scale / fref):
            lo, hi = chosen.get(band, (fref, fref))
            chosen[band] = (min(lo, fref), max(hi, fref))
    region = {}
    for band, (lo, hi) in sorted(chosen.items()):
        region[band] = {"fref_lo": lo, "fref_hi": hi,
                        "v_lo": lock_voltage(p, band, p.n_div * lo),
                        "v_hi": lock_voltage(p, band, p.n_div * hi)}
    return region


# ---- bandwidth and peaking over the bands ----

def band_points(params, region=None):
    """(band, where, v): every band at vmid, and each chosen band at its region's ends."""
    p = load(params)
    region = lock_region(p) if region is None else region
    points = [(band, "mid", p.vmid) for band in range(BAND_COUNT)]
    for band, r in region.items():
        points += [(band, "low end", r["v_lo"]), (band, "high end", r["v_hi"])]
    return points


def band_table(params, region=None):
    """One row a point: band, where, v, Kvco, Icp, bandwidth, peaking, phase margin."""
    p = load(params)
    rows = []
    for band, where, v in band_points(p, region):
        lp = loop_point(p, band, v)
        bw, peaking, pm = bandwidth_peaking(lp)
        rows.append({"band": band, "where": where, "v": v, "f_hz": float(p.f(band, v)),
                     "kvco_hz_v": lp.kvco, "icp_a": lp.icp, "bw_hz": bw,
                     "peaking_db": peaking, "phase_margin_deg": pm,
                     "in_window": p.vlo <= v <= p.vhi})
    return rows


def worst(rows, key, largest=True):
    """The row with the largest (or smallest) rows[key]; an empty list is an error."""
    if not rows:
        raise ModelError("no rows to pick a worst from")
    values = [r[key] for r in rows]
    if any(not isinstance(x, (int, float)) or math.isnan(x) for x in values):
        raise ModelError(f"a row has no number for {key}")
    pick = max if largest else min
    return rows[values.index(pick(values))]


def loop_figures(params, region=None):
    """bw_min_mhz, bw_max_mhz and peaking_max_db over every point, with the table."""
    p = load(params)
    region = lock_region(p) if region is None else region
    rows = band_table(p, region)
    low, high, peak = worst(rows, "bw_hz", False), worst(rows, "bw_hz"), worst(rows, "peaking_db")
    return {"bw_min_mhz": low["bw_hz"] / 1e6, "bw_max_mhz": high["bw_hz"] / 1e6,
            "peaking_max_db": peak["peaking_db"],
            "bw_min_at": (low["band"], low["where"]), "bw_max_at": (high["band"], high["where"]),
            "peaking_max_at": (peak["band"], peak["where"]),
            "region": region, "table": rows}


def format_table(rows):
    """The per-point table as Markdown lines, for the datasheet."""
    head = ("band", "point", "vctrl (V)", "f (GHz)", "Kvco (MHz/V)", "Icp (uA)", "bandwidth (MHz)",
            "peaking (dB)", "phase margin (deg)")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in sorted(rows, key=lambda r: (r["band"], r["v"])):
        window = "" if r["in_window"] else " (outside the window)"
        lines.append(f"| {r['band']} | {r['where']}{window} | {r['v']:.3f} | {r['f_hz'] / 1e9:.4f} | "
                     f"{r['kvco_hz_v'] / 1e6:.1f} | {r['icp_a'] * 1e6:.1f} | {r['bw_hz'] / 1e6:.2f} | "
                     f"{r['peaking_db']:.2f} | {r['phase_margin_deg']:.1f} |")
    return lines
