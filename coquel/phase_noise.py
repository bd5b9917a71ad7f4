"""Output phase noise by source and integrated jitter"""
import math

import numpy as np

from coquel.loop_model import (ModelError, band_points, filter_impedance, loop_point,
                               lock_region, open_loop, vctrl_to_phase, worst)
from coquel.params import load

BOLTZMANN = 1.380649e-23
JITTER_F_LO = 1e4
JITTER_F_HI = 1e8
JITTER_POINTS = 2001
WHITE_AT_HZ = 1e6       # offset at which the time-domain noise takes its white level
SOURCES = ("reference", "reference buffer", "divider", "pump", "filter resistor", "oscillator")


def table_psd(table, f, name="table"):
    """A noise table (f_hz, psd) at f, interpolated on log-log axes; f outside is an error."""
    fx, psd = table
    f = np.asarray(f, dtype=float)
    if np.any(f < fx[0] * (1 - 1e-12)) or np.any(f > fx[-1] * (1 + 1e-12)):
        raise ModelError(f"{name} covers {fx[0]:g}..{fx[-1]:g} Hz, not {f.min():g}..{f.max():g} Hz")
    floor = 1e-300
    return 10 ** np.interp(np.log10(f), np.log10(fx), np.log10(np.maximum(psd, floor)))


def vco_l_dbc(params, f):
    """The free-running oscillator's L(f) in dBc/Hz, interpolated against log f."""
    p = load(params)
    fx, l = p.noise["vco_pn_dbc_hz"]
    f = np.asarray(f, dtype=float)
    if np.any(f < fx[0] * (1 - 1e-12)) or np.any(f > fx[-1] * (1 + 1e-12)):
        raise ModelError(f"vco_pn_dbc_hz covers {fx[0]:g}..{fx[-1]:g} Hz, not {f.min():g}..{f.max():g} Hz")
    return np.interp(np.log10(f), np.log10(fx), l)


def sources(params, band, v, f):
    """Output phase noise of each source at offsets f, as one-sided S_phi (rad^2/Hz).

    Each source goes through its own transfer to the output: reference, buffer and divider
    through H, pump current through Z and vctrl's phase gain over (1 + G), the filter
    resistor's 4 k T R as its Norton current into Z and then the same, the oscillator
    through 1 / (1 + G).
    """
    p = load(params)
    lp = loop_point(p, band, v)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    g = open_loop(s, lp)
    h = lp.n * g / (1 + g)
    z = filter_impedance(s, lp.r, lp.c1, lp.c2, lp.rg, lp.cg)
    to_out = np.abs(vctrl_to_phase(s, lp) / (1 + g)) ** 2
    thermal = 4 * BOLTZMANN * (p.temp + 273.15) * p.r
    ref = 2 * 10 ** (p.ref_floor / 10)
    return {
        "reference": ref * np.abs(h) ** 2,
        "reference buffer": table_psd(p.noise["refbuf_rad2_hz"], f, "refbuf_rad2_hz") * np.abs(h) ** 2,
        "divider": table_psd(p.noise["div_rad2_hz"], f, "div_rad2_hz") * np.abs(h) ** 2,
        "pump": table_psd(p.noise["pump_a2_hz"], f, "pump_a2_hz") * np.abs(z) ** 2 * to_out,
        "filter resistor": thermal * np.abs(z / (p.r + 1 / (s * p.c1))) ** 2 * to_out,
        "oscillator": 2 * 10 ** (vco_l_dbc(p, f) / 10) / np.abs(1 + g) ** 2,
    }


def l_dbc(s_phi):
    """SSB L(f) in dBc/Hz of a one-sided phase density S_phi = 2 L."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def integrated_jitter(f, l_dbc_hz, f_out):
    """RMS jitter (s) of an SSB density L(f) over the grid f: sigma^2 = 2 int L df.

    The grid must be increasing; the integral runs from its first to its last point,
    trapezoidal in L f against ln f, which is exact for power laws in the limit.
    """
    f = np.asarray(f, dtype=float)
    l_lin = 10 ** (np.asarray(l_dbc_hz, dtype=float) / 10)
    if f.ndim != 1 or f.size < 2 or f.shape != l_lin.shape:
        raise ModelError("jitter needs a grid and a density of one length, two points at least")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(l_lin))) or np.any(f <= 0):
        raise ModelError("jitter grid or density is not finite and positive")
    if not np.all(np.diff(f) > 0):
        raise ModelError("jitter grid must increase")
    if not f_out > 0:
        raise ModelError("output frequency must be positive")
    y = l_lin * f
    x = np.log(f)
    area = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))
    return math.sqrt(2 * area) / (2 * math.pi * f_out)


def jitter_grid(f_lo=JITTER_F_LO, f_hi=JITTER_F_HI, points=JITTER_POINTS):
    return np.logspace(math.log10(f_lo), math.log10(f_hi), points)


def point_noise(params, band, v, f=None):
    """Sources, total (both as L in dBc/Hz) and jitter (s) of one band at control v."""
    p = load(params)
    f = jitter_grid() if f is None else np.asarray(f, dtype=float)
    parts = sources(p, band, v, f)
    total = sum(parts.values())
    f_out = float(p.f(band, v))
    return {"band": band, "v": v, "f": f, "f_out": f_out,
            "sources": {k: l_dbc(x) for k, x in parts.items()},
            "total": l_dbc(total), "jitter_s": integrated_jitter(f, l_dbc(total), f_out)}


def noise_figures(params, region=None):
    """jitter_ps at the worst point (every band at vmid and its region's ends) and
    vco_pn_1mhz_dbc; the worst point's band and voltage with them."""
    p = load(params)
    region = lock_region(p) if region is None else region
    rows = []
    for band, where, v in band_points(p, region):
        rows.append({"band": band, "where": where, "v": v,
                     "jitter_s": point_noise(p, band, v)["jitter_s"]})
    top = worst(rows, "jitter_s")
    return {"jitter_ps": top["jitter_s"] * 1e12, "jitter_at": (top["band"], top["where"], top["v"]),
            "vco_pn_1mhz_dbc": float(vco_l_dbc(p, 1e6)), "jitter_rows": rows}


def time_domain_noise(params, fref_hz):
    """White equivalents of the noise tables for the event loop, one draw a reference cycle.

    ref_jitter_s: rms edge jitter at the pfd from the reference floor, the buffer and the
    divider, each folded to the pfd's Nyquist band. pump_rms_a: rms of a constant current
    held for one cycle, from the pump's density at 1 MHz plus the filter resistor's 4 k T / R
    (its Norton current, which holds above the filter's zero). vco_cycles2_s: the
    oscillator's phase diffusion (cycles^2 a second) from its 1/f^2 level at 1 MHz.
    """
    p = load(params)
    nyquist = fref_hz / 2
    folded = 10 ** (p.ref_floor / 10) * fref_hz
    for name in ("refbuf_rad2_hz", "div_rad2_hz"):
        fx, _ = p.noise[name]
        if fx[0] >= nyquist:
            raise ModelError(f"{name} starts above the pfd's Nyquist frequency")
        grid = np.logspace(math.log10(fx[0]), math.log10(min(nyquist, fx[-1])), 801)
        psd = table_psd(p.noise[name], grid, name)
        folded += float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(grid)))
    pump = float(table_psd(p.noise["pump_a2_hz"], WHITE_AT_HZ, "pump_a2_hz"))
    pump += 4 * BOLTZMANN * (p.temp + 273.15) / p.r
    l_white = 10 ** (float(vco_l_dbc(p, WHITE_AT_HZ)) / 10)
    return {"ref_jitter_s": math.sqrt(folded) / (2 * math.pi * fref_hz),
            "pump_rms_a": math.sqrt(pump * fref_hz / 2),
            "vco_cycles2_s": l_white * WHITE_AT_HZ ** 2}


def plot(params, path, band=None, v=None):
    """Draw the output phase noise by source at one point (the worst by default) to a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p = load(params)
    if band is None:
        band, _, v = noise_figures(p)["jitter_at"]
    elif v is None:
        v = p.vmid
    fx = [p.noise[k][0] for k in ("pump_a2_hz", "div_rad2_hz", "refbuf_rad2_hz", "vco_pn_dbc_hz")]
    f_lo = max(1e3, max(x[0] for x in fx))
    f_hi = min(1e9, min(x[-1] for x in fx))
    point = point_noise(p, band, v, np.logspace(math.log10(f_lo), math.log10(f_hi), 400))
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    styles = dict(zip(SOURCES, ("-", "--", ":", "-", "-.", "-")))
    for name in SOURCES:
        ax.semilogx(point["f"], point["sources"][name], styles[name], lw=1.0, label=name)
    ax.semilogx(point["f"], point["total"], "k", lw=1.8, label="sum")
    jitter = point_noise(p, band, v)["jitter_s"]
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Output phase noise by source, {p.corner}, band {band} at {v:.3f} V\n"
                 f"estimate from device noise (model): {jitter * 1e12:.3f} ps rms, 10 kHz-100 MHz",
                 fontsize=9)
    ax.set_ylim(max(-200, float(np.min(point["total"])) - 40), float(np.max(point["total"])) + 10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.text(0.01, 0.01, f"parameters: {p.source[:110]}", fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    return path
