"""Oscillator fit"""
import math
import os
import re

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.signal import lfilter

from coquel import measure as M
from coquel.fit.netlist import OP_OPTIONS, bits, control_seen, instance, probe_nodes, varactor_probes
from coquel.measure import MeasureError


# ---- the oscillator on its loads ---------------------------------------------------------

def oscillator(netlist, chain=False, bias_en="en", bias=True, control="vctrl"):
    """The oscillator with the bias block, the first /2 and out_buf into 200 fF a side;
    chain adds the rest of the divider to fb. The deck's own lines define en (the
    oscillator's, the dividers' and the buffer's), bias_en, b0-b3 and vctrl; div_rstb too
    when chain is set, and the bias block's outputs when bias is not. control names the
    net on the oscillator's own control pin (vctrl unless a deck meters that pin)."""
    vco = instance(netlist, "vco_core", "xvco", dict(vdd="vdd", vss="0", outp="tankp", outn="tankn", vctrl=control,
                                                      ibias="ib_vco", en="en", b0="b0", b1="b1", b2="b2", b3="b3",
                                                      **{"?": ("b0", "b1", "b2", "b3")}))
    lines = [
        "* bias block; the pump's leg sinks into a diode like its own",
        instance(netlist, "bias", "xbias", dict(vdd="vdd", vss="0", en=bias_en, iref="iref", ib_vco="ib_vco",
                                                ib_div1="ib_div1", ib_div2="ib_div2", ib_c2c="ib_c2c",
                                                ib_buf="ib_buf", vmid="vmid")),
        "XLCP iref iref 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
    ] if bias else []
    lines += [
        "",
        "* oscillator",
        vco,
        instance(netlist, "vco_bank", "xbank", dict(p="tankp", n="tankn", vdd="vdd", vss="0",
                                                    b0="b0", b1="b1", b2="b2", b3="b3")),
        instance(netlist, "coil", "xcoil", dict(p="tankp", n="tankn", ct="vdd")),
        "Cw_tkp tankp 0 4f         $ wire estimate: tank to the divider and buffer inputs, ~30 um",
        "Cw_tkn tankn 0 4f         $ wire estimate: tank to the divider and buffer inputs, ~30 um",
        "Cw_vctrl vctrl 0 20f      $ wire estimate: pump/filter to the varactors, ~150 um",
        "",
        "* loads on the tank",
        instance(netlist, "div2_cml", "xd1", dict(vdd="vdd", vss="0", inp="tankp", inn="tankn", outp="d1p",
                                                  outn="d1n", ibias="ib_div1", en="en")),
        "Cw_d1p d1p 0 3f           $ wire estimate: first /2 to the second, ~25 um",
        "Cw_d1n d1n 0 3f           $ wire estimate: first /2 to the second, ~25 um",
        instance(netlist, "out_buf", "xbuf", dict(vdd="vdd", vss="0", inp="tankp", inn="tankn", outp="bop",
                                                  outn="bon", ibias="ib_buf", en="en")),
        "XCBP bop 0 cap_cmim w=11.49u l=11.49u",
        "XCBN bon 0 cap_cmim w=11.49u l=11.49u",
    ]
    if chain:
        lines += [
            "",
            "* the rest of the divider chain, fb into the pfd's and the tap divider's inputs",
            instance(netlist, "div2_cml", "xd2", dict(vdd="vdd", vss="0", inp="d1p", inn="d1n", outp="d2p",
                                                      outn="d2n", ibias="ib_div2", en="en")),
            instance(netlist, "cml2cmos", "xc2c", dict(vdd="vdd", vss="0", inp="d2p", inn="d2n", out="c4",
                                                       ibias="ib_c2c", en="en")),
            instance(netlist, "div8_tspc", "xdiv8", dict(vdd="vdd", vss="0", clk="c4", out="fb", rstb="div_rstb")),
            "Cw_c4 c4 0 4f             $ wire estimate: cml2cmos to the /8, ~30 um",
            "Cw_fb fb 0 8f             $ wire estimate: /8 output to the pfd and tap divider, ~60 um",
            "XLP1 fbl fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            "XLN1 fbl fb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
            instance(netlist, "div4_tspc", "xtap", dict(vdd="vdd", vss="0", clk="fb", out="tap", rstb="div_rstb")),
            "Ctap tap 0 5f",
        ]
    return "\n".join(lines) + "\n"


def oscillator_at(net, vdd, code, vctrl):
    """Bench lines for the oscillator held at a code and control voltage: the control
    through the loop filter from a source through 10 kOhm."""
    return "\n".join([
        f"vsup vdd 0 {vdd}",
        f"ven ens 0 {vdd}",
        "ren ens en 1k",
        f"vcs vcs 0 {vctrl:.6f}",
        "rcs vcs vctrl 10k",
        instance(net, "lpf", "xlpf", dict(vctrl="vctrl", vss="0")),
    ] + [f"vb{k} b{k}s 0 {b * vdd}\nrb{k} b{k}s b{k} 1k" for k, b in enumerate(bits(code))]) + "\n"


def held_oscillator(net, vdd, code, vctrl, en_line):
    """Bench lines: supply, bias enable, the oscillator's enable (en_line), the code, and
    the control through the loop filter from a source through 10 kOhm."""
    return "\n".join([
        f"vsup vdd 0 {vdd}",
        f"vbe bes 0 {vdd}",
        "rbe bes en_bias 1k",
        en_line,
        "ren ens en 1k",
        f"vcs vcs 0 {vctrl:.6f}",
        "rcs vcs vctrl 10k",
        instance(net, "lpf", "xlpf", dict(vctrl="vctrl", vss="0")),
    ] + [f"vb{k} b{k}s 0 {b * vdd}\nrb{k} b{k}s b{k} 1k" for k, b in enumerate(bits(code))]) + "\n"


def expected_shift(header):
    """Frequency factor of the corner's MIM: every band moves ~-+3.5 % with it."""
    m = re.search(r"cornerCAP\.lib['\"]?\s+cap_([a-z]+)", header)
    return {"wcs": 0.965, "bcs": 1.04}.get(m.group(1) if m else "typ", 1.0)


def per_cycle(t, vd, u, t0, t1):
    """(control, frequency) of every whole cycle of vd within [t0, t1]: the frequency from
    the cycle's two rising zero crossings, the control its mean over the cycle."""
    x = M.crossings(t, vd, 0.0, "rising")
    x = x[(x >= t0) & (x <= t1)]
    if x.size < 3:
        raise MeasureError(f"{x.size} rising crossings in {t0:.4g}..{t1:.4g} s")
    grid = np.concatenate([x, t[(t > x[0]) & (t < x[-1])]])
    grid.sort()
    ug = np.interp(grid, t, u)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (ug[1:] + ug[:-1]) / 2)])
    at = np.interp(x, grid, area)
    return np.diff(at) / np.diff(x), 1.0 / np.diff(x)


# ---- tuning curves -----------------------------------------------------------------------

TUNE_START = 1.3e-9     # the start kick has died out and the tank has its swing
TUNE_LEGS = (0.7e-9, 0.7e-9, 1.6e-9)    # the control's source steps vdd to 2/3, 1/3 and 0 of vdd
TUNE_FROM = 1.0e-9      # the first cycle that is read


def smooth_curve(u, f, points=13, near=6, edge=0.005):
    """A band's tuning curve on an even grid over the span of its samples: at each grid
    point the quadratic through the `near` nearest samples. Fails when the samples
    scatter about the curve by more than 0.02 % of f."""
    u = np.asarray(u, dtype=float)
    f = np.asarray(f, dtype=float)
    if u.shape != f.shape or u.ndim != 1 or u.size < 2 * near:
        raise MeasureError(f"a tuning curve needs at least {2 * near} (control, frequency) samples")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(f))):
        raise MeasureError("NaN in the tuning samples")
    if np.any(f <= 0):
        raise MeasureError("a frequency is not positive")
    lo, hi = u.min() + edge, u.max() - edge
    if not hi - lo > 0.1:
        raise MeasureError(f"the samples span only {u.min():.3f}..{u.max():.3f} V")
    grid = np.linspace(lo, hi, points)
    out = []
    for g in grid:
        i = np.argsort(np.abs(u - g), kind="stable")[:near]
        if np.ptp(u[i]) < 1e-3:
            raise MeasureError(f"the samples near {g:.3f} V are all at one control voltage")
        out.append(np.polyfit(u[i] - g, f[i], 2)[2])
    out = np.array(out)
    rel = float(np.sqrt(np.mean(((f - np.interp(u, grid, out)) / f) ** 2)))
    if rel > 2e-4:
        raise MeasureError(f"the tuning samples scatter by {100 * rel:.3f} % about their curve")
    return grid, out, rel


def rising_part(v, f, v_top):
    """The curve up to its highest frequency. Above the control window the frequency may
    fall again (the varactor is spent and the swing grows); that part is dropped. A curve
    that peaks inside the window does not tune and is an error."""
    v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
    peak = int(np.argmax(f))
    if v[peak] < v_top:
        raise MeasureError(f"the frequency peaks at {v[peak]:.3f} V, inside the control window")
    v, f = v[:peak + 1], f[:peak + 1]
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the frequency does not rise with the control below its peak")
    return v, f


def tuning(ctx, codes=range(16), f_max=None, op_options=""):
    """Tuning curves f(code, control): one transient a band in one ngspice session.

    Each run starts from the operating point with the control at vdd and the tank kicked;
    once the swing has settled, the control's source steps down to 0 V in three equal
    steps and the varactors' control follows its gate node's own RC (a single step moves
    it by ~0.15 V in the first cycle, too fast for the swing to follow). Every cycle gives
    a (control, frequency) sample. op_options go on the deck's .options line (the model
    bench passes OP_OPTIONS; the default keeps the deck that other benches have run).
    Returns (bands, wall)."""
    codes = list(codes)
    with open(ctx.netlist) as f:
        net = f.read()
    with open(ctx.header) as f:
        hdr = f.read()
    probes = varactor_probes(net)
    vdd = ctx.vdd
    f_max = f_max or 1.12 * 8.7e9 * expected_shift(hdr)
    tstep = 1 / (50 * f_max)
    steps, t, level = [f"0 {vdd}"], TUNE_START, vdd
    for k, leg in enumerate(TUNE_LEGS):
        new = vdd * (len(TUNE_LEGS) - 1 - k) / len(TUNE_LEGS)
        steps.append(f"{t:.4g} {level:.4g} {t + 30e-12:.4g} {new:.4g}")
        t, level = t + leg, new
    tstop = t
    nodes = ["v(tankp)", "v(tankn)"] + probe_nodes(probes)
    runs = []
    for code in codes:
        runs += [f"alter vb{k} dc = {b * vdd}" for k, b in enumerate(bits(code))]
        runs += [f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}", f"wrdata tune{code}.txt {' '.join(nodes)}", "destroy all", "reset"]
    body = f"""
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vcs vcs 0 PWL({" ".join(steps)})
rcs vcs vctrl 100
{chr(10).join(f"vb{k} b{k}s 0 0{chr(10)}rb{k} b{k}s b{k} 1k" for k in range(4))}
{oscillator(net)}
ikick 0 tankp PULSE(0 10m 20p 10p 10p 80p 1)
.ic v(xd1.mp)={vdd} v(xd1.mn)={vdd - 0.4:.4g}
.options {f"method=trap {op_options}".rstrip()}
.save {" ".join(nodes)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
"""
    d = ctx.run("fit_tuning", ctx.deck(f"tuning curves, corner {ctx.corner}", body),
                outputs=tuple(f"tune{c}.txt" for c in codes))
    wall = ctx.last_wall
    bands = []
    for code in codes:
        data = M.read_wrdata(os.path.join(d, f"tune{code}.txt"), names=nodes)
        t = data["time"]
        us, fs = per_cycle(t, data["v(tankp)"] - data["v(tankn)"], control_seen(data, probes), TUNE_FROM, t[-1])
        v, fv, rel = smooth_curve(us, fs)
        v, fv = rising_part(v, fv, vdd - 0.3)
        bands.append({"code": code, "v": v.tolist(), "f_hz": fv.tolist(), "scatter": rel})
    top = max(max(b["f_hz"]) for b in bands)
    if tstep * top * 50 > 1 + 1e-9:
        if top > f_max:
            bands, more = tuning(ctx, codes, f_max=1.02 * top, op_options=op_options)
            return bands, wall + more
        raise MeasureError(f"time step {tstep:.3g} s is over 1/50 of the {top / 1e9:.3f} GHz period")
    return bands, wall


def lock_point(bands, vdd, target, window=(0.3, None)):
    """The band a search would choose at mid-rail (its frequency there nearest the
    target) and the control voltage inside the window that makes the target in it."""
    lo, hi = window[0], window[1] if window[1] is not None else vdd - 0.3
    mid = [(abs(np.interp(vdd / 2, b["v"], b["f_hz"]) - target), b) for b in bands]
    band = min(mid, key=lambda m: m[0])[1]
    v = np.linspace(lo, hi, 61)
    f = np.interp(v, band["v"], band["f_hz"])
    if np.any(np.diff(f) <= 0):
        raise MeasureError(f"band {band['code']}'s frequency does not rise with the control inside the window")
    if not f[0] <= target <= f[-1]:
        raise MeasureError(f"band {band['code']} does not reach {target / 1e9:.4f} GHz inside the window")
    return band["code"], float(np.interp(target, f, v))


def kvco(band, v):
    """Slope (Hz/V) of a band's curve at v: the quadratic through the three nearest points."""
    x, f = np.asarray(band["v"]), np.asarray(band["f_hz"])
    i = np.sort(np.argsort(np.abs(x - v))[:3])
    return float(np.polyfit(x[i] - v, f[i], 2)[1])


# ---- the control input -------------------------------------------------------------------

CONTROL_STEP_V = 0.01       # each run steps the control by this much, one up and one down
CONTROL_AT = 2.5e-9         # the step; the tank's start kick has died out by then
CONTROL_SPAN = 6e-9         # the fit reads this long after the step, 1.5 reference periods
CONTROL_RAMP = 20e-12
CONTROL_RESIDUE = 0.03      # of the step's charge: a larger residue is not one R-C branch
CONTROL_AC_BAND = (50e6, 1e9)
TAU_RANGE = (1e-12, 1e-8)


def cycle_charge(t, vd, i):
    """(time, charge) at each rising zero crossing of the tank's vd, the charge being what
    i has carried since the run's start. Over whole cycles the tank's second-harmonic
    current into the gates cancels."""
    t, vd, i = (np.asarray(x, dtype=float) for x in (t, vd, i))
    if not t.shape == vd.shape == i.shape or t.ndim != 1 or t.size < 3:
        raise MeasureError("time, tank and current must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vd)) and np.all(np.isfinite(i))):
        raise MeasureError("NaN in the time, the tank or the current")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    keep = np.concatenate((np.diff(t) > 0, [True]))
    t, vd, i = t[keep], vd[keep], i[keep]
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    x = M.crossings(t, vd, 0.0, "rising")
    if x.size < 10:
        raise MeasureError(f"{x.size} tank cycles: the oscillator does not run")
    return x, np.interp(x, t, q)


def lag_response(t, v, tau):
    """vg(t) of tau vg' = v - vg from vg = 0, exact for v linear between the samples of an
    even grid t."""
    h = t[1] - t[0]
    e = math.exp(-h / tau)
    k = tau / h * (1 - e)
    return lfilter([1 - k, k - e], [1, -e], v)


def branch_fit(up, down, t_step, span=CONTROL_SPAN):
    """R and C of the control input from a step up and a step down of the control.

    up and down each hold time, vd (the tank), v (the control) and i (the current into
    the control pin). Half their difference is the step's own response, free of the drift
    and of the swing's even-order effect on the gates. Its charge at each tank cycle is
    fitted by C times the response of a lag tau = R C to the control's own difference.
    Returns {r_ohm, c_f, tau_s, residue}, the residue as a share of the step's charge."""
    runs = []
    for name, run in (("up", up), ("down", down)):
        for key in ("time", "vd", "v", "i"):
            if key not in run:
                raise MeasureError(f"the {name} run has no {key}")
        x, q = cycle_charge(run["time"], run["vd"], run["i"])
        runs.append((x, q) + M._check(run["time"], run["v"]))
    (xu, qu, tu, vu), (xd, qd, td, vdn) = runs
    t_end = t_step + span
    if not (max(xu[0], xd[0]) < t_step - 0.5e-9 and min(xu[-1], xd[-1]) >= t_end):
        raise MeasureError(f"the runs do not cover {t_step:.3g}..{t_end:.3g} s with tank cycles")

    # the step's own charge at the up run's cycles
    grid = xu[(xu >= t_step - 0.5e-9) & (xu <= t_end)]
    dq = (np.interp(grid, xu, qu) - np.interp(grid, xd, qd)) / 2
    dq -= np.mean(dq[grid < t_step])
    fine = np.linspace(grid[0], grid[-1], 1 + int(round((grid[-1] - grid[0]) / 1e-12)))
    dv = (np.interp(fine, tu, vu) - np.interp(fine, td, vdn)) / 2
    dv -= dv[0]
    step = float(dv[-1])
    before = np.abs(dv[fine < t_step - 0.1e-9])
    if not step > 0 or np.max(before, initial=0.0) > 0.01 * step:
        raise MeasureError("the up run's control does not step above the down run's at the step")
    read = grid >= t_step

    # fit C for each tau in closed form, tau by a bounded search
    def fitted(log_tau):
        g = np.interp(grid, fine, lag_response(fine, dv, math.exp(log_tau)))[read]
        return float(g @ dq[read] / (g @ g)), g

    def cost(log_tau):
        c, g = fitted(log_tau)
        return float(np.sum((dq[read] - c * g) ** 2))

    lo, hi = (math.log(x) for x in TAU_RANGE)
    best = minimize_scalar(cost, bounds=(lo, hi), method="bounded", options={"xatol": 1e-5})
    tau = math.exp(best.x)
    c, g = fitted(best.x)
    if not c > 0:
        raise MeasureError(f"the step's charge has the wrong sign (C {c:.3g} F): the meter is reversed")
    if not 5 * TAU_RANGE[0] < tau < span / 3:
        raise MeasureError(f"the branch's time constant {tau:.3g} s is not inside the read span")
    residue = float(np.sqrt(np.mean((dq[read] - c * g) ** 2)) / (c * step))
    if residue > CONTROL_RESIDUE:
        raise MeasureError(f"the step's charge departs from one R-C branch by {100 * residue:.1f} %")
    return {"r_ohm": tau / c, "c_f": c, "tau_s": tau, "residue": residue}


def branch_ac(freq, current, band=CONTROL_AC_BAND):
    """R and C of the control input from its small-signal current per volt at the
    operating point: Z = R + 1 / (s C), least squares over the band. Fails when a point
    departs from that by more than 5 %."""
    freq = np.asarray(freq, dtype=float)
    current = np.asarray(current, dtype=complex)
    if freq.ndim != 1 or freq.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasureError("the .ac current must be a finite array, one value a frequency")
    sel = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(sel) < 4 or np.any(current[sel] == 0):
        raise MeasureError(f"fewer than four non-zero .ac points in {band[0]:g}..{band[1]:g} Hz")
    z = 1 / current[sel]
    w = 2 * np.pi * freq[sel]
    r = float(np.mean(z.real))
    elastance = float(np.mean(-z.imag * w))
    if not (r > 0 and elastance > 0):
        raise MeasureError(f"the .ac impedance is not a resistor and a capacitor (R {r:.3g}, 1/C {elastance:.3g})")
    spread = float(np.max(np.abs(z / (r - 1j * elastance / w) - 1)))
    if spread > 0.05:
        raise MeasureError(f"the .ac impedance departs from R + 1/(s C) by {100 * spread:.1f} %")
    return r, 1 / elastance


def control_input(ctx, code, vctrl, f_expect):
    """The oscillator's control input at a code and control voltage, an ideal source on
    vctrl metered into the oscillator's control pin: a .ac at the operating point (the
    tank at rest), then two transients with the tank running that step the control by
    CONTROL_STEP_V up and down at CONTROL_AT. Returns {r_ohm, c_f, tau_s, residue,
    r_ac_ohm, c_ac_f, wall}: the transients' R and C, and the .ac's."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    tstep = 1 / (50 * 1.12 * f_expect)
    tstop = CONTROL_AT + CONTROL_SPAN + 0.5e-9
    nodes = ["i(vmeter)", "v(tankp)", "v(tankn)", "v(vctrl)"]
    runs = []
    for name, sign in (("up", 1), ("down", -1)):
        runs += [f"alter @vcs[pwl] = [ 0 {vctrl:.6f} {CONTROL_AT:.4e} {vctrl:.6f} "
                 f"{CONTROL_AT + CONTROL_RAMP:.4e} {vctrl + sign * CONTROL_STEP_V:.6f} ]",
                 f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}", f"wrdata {name}.txt {' '.join(nodes)}",
                 "destroy all", "reset"]
    body = f"""
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vcs vctrl 0 PWL(0 {vctrl:.6f} 1 {vctrl:.6f}) ac 1
vmeter vctrl vgate_in 0
{chr(10).join(f"vb{k} b{k}s 0 {b * vdd}{chr(10)}rb{k} b{k}s b{k} 1k" for k, b in enumerate(bits(code)))}
{oscillator(net, control="vgate_in")}
ikick 0 tankp PULSE(0 10m 20p 10p 10p 80p 1)
.ic v(xd1.mp)={vdd} v(xd1.mn)={vdd - 0.4:.4g}
.options method=trap {OP_OPTIONS}
.save {" ".join(nodes)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e6 1e10
wrdata ac.txt real(i(vmeter)) imag(i(vmeter))
destroy all
{chr(10).join(runs)}
.endc
"""
    d = ctx.run("fit_control", ctx.deck(f"oscillator control input, code {code}, corner {ctx.corner}", body),
                outputs=("ac.txt", "up.txt", "down.txt"))
    ac = M.read_wrdata(os.path.join(d, "ac.txt"), names=["real(i(vmeter))", "imag(i(vmeter))"])
    r_ac, c_ac = branch_ac(ac["frequency"], ac["real(i(vmeter))"] + 1j * ac["imag(i(vmeter))"])
    steps = {}
    for name in ("up", "down"):
        data = M.read_wrdata(os.path.join(d, f"{name}.txt"), names=nodes)
        steps[name] = {"time": data["time"], "vd": data["v(tankp)"] - data["v(tankn)"], "v": data["v(vctrl)"],
                       "i": data["i(vmeter)"]}
    fit = branch_fit(steps["up"], steps["down"], CONTROL_AT)
    fit.update(r_ac_ohm=r_ac, c_ac_f=c_ac, wall=ctx.last_wall)
    return fit


# ---- the oscillator's start --------------------------------------------------------------

START_EN = 1.0e-9
START_STOP = 50e-9
START_STEPS = 12                # a cycle: enough for the envelope's growth, not for its frequency
NOISE_KICK = 0.1e-15            # ~sqrt(kT C) for ~2 pF a side: the tank's thermal charge
NOISE_EVERY = 0.5e-9


def noise_kicks(tstop, seed=1):
    """A stand-in for the tank's thermal noise in a noiseless transient: NOISE_KICK of
    charge every NOISE_EVERY with seeded random signs, 20 ps triangles into tankp."""
    rng = np.random.default_rng(seed)
    pts = ["0 0"]
    for t in np.arange(0.2e-9, tstop, NOISE_EVERY):
        a = rng.choice((-1.0, 1.0)) * 2 * NOISE_KICK / 20e-12
        pts += [f"{t:.6e} 0", f"{t + 10e-12:.6e} {a:.4e}", f"{t + 20e-12:.6e} 0"]
    return f"inoise 0 tankp PWL({' '.join(pts)})"


def envelope(t, vd):
    """(time, amplitude) per cycle: half the peak to peak of vd between rising crossings."""
    x = M.crossings(t, vd, 0.0, "rising")
    out_t, out_a = [], []
    for a, b in zip(x[:-1], x[1:]):
        sel = (t >= a) & (t <= b)
        if np.count_nonzero(sel) >= 3:
            out_t.append((a + b) / 2)
            out_a.append(np.ptp(vd[sel]) / 2)
    return np.array(out_t), np.array(out_a)


def start_time(t, vd, t_en, settle=3e-9, tol=0.01):
    """en to the oscillator at 90 % of its settled swing: (time, swing). The swing is the
    envelope's mean over the last `settle`, which must differ from the mean over the
    `settle` before by less than `tol`."""
    te, amp = envelope(t, vd)
    if te.size < 10:
        raise MeasureError("the oscillator did not start")
    end = te[-1]
    last = amp[te > end - settle]
    before = amp[(te > end - 2 * settle) & (te <= end - settle)]
    if last.size < 3 or before.size < 3:
        raise MeasureError("too few cycles to judge the swing")
    final = float(np.mean(last))
    if abs(np.mean(before) / final - 1) > tol:
        raise MeasureError(f"the swing has not settled {t[-1] * 1e9:.0f} ns into the run "
                           f"({np.mean(before):.3f} then {final:.3f} V)")
    above = np.nonzero(amp >= 0.9 * final)[0]
    return float(te[above[0]] - t_en), final


def vco_start(ctx, code, vctrl, f_expect):
    """en_vco high (the bias settled) to the oscillator at 90 % of its swing, its loads
    enabled by the same edge and seeded noise kicks standing in for the tank's thermal
    noise (no initial condition). Returns a dict: start time, swing, wall."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    en = f"ven ens 0 PWL(0 0 {START_EN:.4g} 0 {START_EN + 50e-12:.4g} {vdd})"
    tstep = 1 / (START_STEPS * f_expect)
    body = f"""
{held_oscillator(net, vdd, code, vctrl, en)}
{oscillator(net, bias_en="en_bias")}
{noise_kicks(START_STOP)}
.options method=trap {OP_OPTIONS}
.save v(tankp) v(tankn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tstep:.4g} {START_STOP:.4g} 0 {tstep:.4g}
wrdata start.txt v(tankp) v(tankn)
.endc
"""
    d = ctx.run("fit_start", ctx.deck(f"oscillator start, code {code}, corner {ctx.corner}", body),
                outputs=("start.txt",))
    data = M.read_wrdata(os.path.join(d, "start.txt"), names=["v(tankp)", "v(tankn)"])
    start, swing = start_time(data["time"], data["v(tankp)"] - data["v(tankn)"], START_EN)
    return {"start_s": start, "swing": swing, "wall": ctx.last_wall}
