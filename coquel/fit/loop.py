"""Loop filter, timing and a corner's parameters"""
import json
import os
import re
import resource
import time

import numpy as np

from coquel import isf as I
from coquel import measure as M
from coquel.fit.edges import divider_chain, edge_noises, edge_phase_noise, refbuf_edge
from coquel.fit.netlist import F_REF, N_DIV, OP_OPTIONS, TAP_DIV, instance
from coquel.fit.noise import OFFSETS, log_interp, pump_noise, vco_isf, vco_noise
from coquel.fit.oscillator import control_input, kvco, lock_point, oscillator, tuning, vco_start
from coquel.fit.pump import charge_entry, pfd_blind, pump, tail_shares, window_charge, worst_blind
from coquel.measure import MeasureError
from coquel.params import load
from coquel.spice import SpiceError


CELLS = ["bias", "ota", "vco_core", "vco_bank", "coil", "div2_cml", "cml2cmos", "div8_tspc", "div4_tspc",
         "ref_buf", "pfd", "cp", "lpf", "vwin", "out_buf"]
PARTS = ("passives", "tuning", "control", "pump", "pfd", "bias", "hold", "start", "chain", "isf", "noise")


# ---- the loop filter and the window comparators ------------------------------------------

def filter_values(freq, z):
    """R, C1, C2 of vctrl's impedance z(f) (complex): 1/z = s C2 + s C1 / (1 + s R C1).
    C1 + C2 from the lowest frequency, C2 from the highest, R from where C1 turns."""
    from scipy.optimize import least_squares
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.size < 6 or freq.shape != z.shape or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise MeasureError("the filter's impedance needs at least 6 finite, non-zero points")
    w = 2 * np.pi * freq
    y = 1 / z
    ctot = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    if not (ctot > c2 > 0):
        raise MeasureError(f"the impedance is not a filter's: C at the bottom {ctot:.3g} F, at the top {c2:.3g} F")
    c1 = ctot - c2
    g = np.interp(0.5, np.sort(y.real / y.real.max()), np.sort(w))  # where half of 1/R is reached
    r0 = 1 / (g * c1) if g > 0 else 1e4

    def resid(p):
        r, a, b = np.exp(p)
        s = 1j * w
        model = s * b + s * a / (1 + s * r * a)
        return np.concatenate([(model.real - y.real) / np.abs(y), (model.imag - y.imag) / np.abs(y)])

    sol = least_squares(resid, np.log([r0, c1, c2]))
    r, c1, c2 = np.exp(sol.x)
    if np.max(np.abs(sol.fun)) > 0.02:
        raise MeasureError(f"the filter's impedance departs from R, C1, C2 by {100 * np.max(np.abs(sol.fun)):.1f} %")
    return float(r), float(c1), float(c2)


def passives(ctx):
    """The loop filter's R, C1 and C2 from its impedance (.ac of the lpf cell alone), and
    the window comparators' thresholds (.dc sweeps of vctrl down and up). Returns
    ({r_ohm, c1_f, c2_f}, {vlo, vhi}, wall)."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    body = f"""
vsup vdd 0 {vdd}
iz 0 z dc 0 ac 1
{instance(net, "lpf", "xlpf", dict(vctrl="z", vss="0"))}
vc vc 0 {vdd / 2}
{instance(net, "vwin", "xwin", dict(vdd="vdd", vss="0", vctrl="vc", vlo="vlo", vhi="vhi"))}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1e4 1e10
wrdata zf.txt real(v(z)) imag(v(z))
dc vc {vdd / 2} 0 -0.002
wrdata down.txt v(vlo)
dc vc {vdd / 2} {vdd} 0.002
wrdata up.txt v(vhi)
.endc
"""
    d = ctx.run("fit_passives", ctx.deck(f"loop filter and window, corner {ctx.corner}", body),
                outputs=("zf.txt", "down.txt", "up.txt"))
    zf = M.read_wrdata(os.path.join(d, "zf.txt"), names=["real(v(z))", "imag(v(z))"])
    r, c1, c2 = filter_values(zf["frequency"], zf["real(v(z))"] + 1j * zf["imag(v(z))"])
    down = M.read_wrdata(os.path.join(d, "down.txt"), names=["v-sweep", "v(vlo)"])
    up = M.read_wrdata(os.path.join(d, "up.txt"), names=["v-sweep", "v(vhi)"])
    vlo = threshold(down["v-sweep"], down["v(vlo)"], vdd)
    vhi = threshold(up["v-sweep"], up["v(vhi)"], vdd)
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2}, {"vlo": vlo, "vhi": vhi}, ctx.last_wall


def threshold(sweep, out, vdd):
    """The swept voltage where a comparator's output first crosses vdd/2 (one crossing)."""
    sweep, out = np.asarray(sweep, dtype=float), np.asarray(out, dtype=float)
    if sweep.size != out.size or sweep.size < 3:
        raise MeasureError("a threshold needs a sweep")
    s = out - vdd / 2
    i = np.nonzero(np.sign(s[:-1]) != np.sign(s[1:]))[0]
    if i.size != 1:
        raise MeasureError(f"the comparator's output crosses mid-rail {i.size} times in the sweep, not once")
    k = i[0]
    return float(sweep[k] + (sweep[k + 1] - sweep[k]) * s[k] / (s[k] - s[k + 1]))


# ---- timing: bias settling and the hold --------------------------------------------------

BIAS_EN = 20e-9
BIAS_STOP = 0.5e-6
BIAS_OUTPUTS = ("iref", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf")
HOLD_STOP = 5e-6
HOLD_STEP = 0.25        # the control starts this far above mid-rail


def settle_time(t, y, t0, tol=0.01, tail=0.1):
    """Time from t0 after which y stays within tol of its final value (the mean over the
    last `tail` of the run), which must itself have settled: the last `tail` and the one
    before it differ by less than tol / 5."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    M._check(t, y)
    span = t[-1] - t0
    last = y[t >= t[-1] - tail * span]
    before = y[(t >= t[-1] - 2 * tail * span) & (t < t[-1] - tail * span)]
    if last.size < 2 or before.size < 2:
        raise MeasureError("too few samples to judge the final value")
    final = float(np.mean(last))
    if final == 0 or abs(np.mean(before) / final - 1) > tol / 5:
        raise MeasureError(f"not settled by the end of the run ({np.mean(before):.4g} then {final:.4g})")
    out = np.nonzero((np.abs(y / final - 1) > tol) & (t >= t0))[0]
    if out.size == 0:
        return 0.0, final
    if out[-1] + 1 >= t.size:
        raise MeasureError("outside the band at the end of the run")
    return float(t[out[-1] + 1] - t0), final


def bias_settle(ctx):
    """en_bias high to every bias current within 1 % of its final value, each output
    into its own user (pump, oscillator, dividers, buffer) with en_vco low and hold high
    as in the bias wait. Returns (time, vmid, wall)."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    meters = "\n".join(f"va_{o} {o}_s {o} 0" for o in BIAS_OUTPUTS)
    body = f"""
vsup vdd 0 {vdd}
vbe bes 0 PWL(0 0 {BIAS_EN:.4g} 0 {BIAS_EN + 50e-12:.4g} {vdd})
rbe bes en_bias 1k
ven en 0 0
vrst rstb 0 0
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="en_bias", **{o: f"{o}_s" for o in BIAS_OUTPUTS}, vmid="vmid"))}
{meters}
{chr(10).join(f"vb{k} b{k} 0 0" for k in range(4))}
{oscillator(net, chain=True, bias=False).replace(" div_rstb ", " rstb ")}
vhold hold 0 {vdd}
{instance(net, "cp", "xcp", dict(vdd="vdd", vss="0", up="0", upb="vdd", dn="0", dnb="vdd", out="vctrl", iref="iref",
                                  b1="b1", b2="b2", b3="b3", hold="hold", vmid="vmid"))}
{instance(net, "lpf", "xlpf", dict(vctrl="vctrl", vss="0"))}
{instance(net, "vwin", "xwin", dict(vdd="vdd", vss="0", vctrl="vctrl", vlo="vlo", vhi="vhi"))}
.options method=trap gminsteps=0 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {BIAS_STOP:.4g} 0 5n
wrdata bias.txt {" ".join(f"i(va_{o})" for o in BIAS_OUTPUTS)} v(vmid)
.endc
"""
    d = ctx.run("fit_bias", ctx.deck(f"bias settling, corner {ctx.corner}", body), outputs=("bias.txt",))
    data = M.read_wrdata(os.path.join(d, "bias.txt"), names=[f"i(va_{o})" for o in BIAS_OUTPUTS] + ["v(vmid)"])
    worst = slowest_settle(data["time"], {o: data[f"i(va_{o})"] for o in BIAS_OUTPUTS}, BIAS_EN)
    _, vmid = settle_time(data["time"], data["v(vmid)"], 0.0)
    return worst, vmid, ctx.last_wall


def slowest_settle(t, currents, t0, least=1e-6):
    """The latest settling time (1 %) over several bias currents, each of which must end
    sourcing at least `least` into its user."""
    if not currents:
        raise MeasureError("no bias currents")
    worst = 0.0
    for name, i in currents.items():
        ts, final = settle_time(t, i, t0)
        if not final > least:
            raise MeasureError(f"bias output {name} carries {final:.3g} A: not sourcing into its user")
        worst = max(worst, ts)
    return worst


def exp_tau(t, y, y_final, hi=0.6, lo=0.05):
    """Time constant of y's relaxation to y_final: a straight line through log|y - y_final|
    while the deviation falls from hi to lo of its largest value."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    M._check(t, y)
    dev = np.abs(y - y_final)
    top = dev.max()
    if not top > 0:
        raise MeasureError("no deviation to relax")
    k0 = int(np.argmax(dev))
    sel = np.arange(t.size) >= k0
    sel &= (dev <= hi * top) & (dev >= lo * top)
    if np.count_nonzero(sel) < 5:
        raise MeasureError("too few samples between the fit's bounds")
    slope = np.polyfit(t[sel], np.log(dev[sel]), 1)[0]
    if not slope < 0:
        raise MeasureError("the deviation does not decay")
    return float(-1 / slope)


def hold_tau(ctx):
    """Time constant of the control's relaxation to vmid with hold high: the pump (both
    switches off) with the loop filter, the window comparators and the oscillator's
    control input on vctrl, started HOLD_STEP above mid-rail."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    body = f"""
vsup vdd 0 {vdd}
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="vdd", iref="iref", ib_vco="ib_vco", ib_div1="ib_div1",
                                      ib_div2="ib_div2", ib_c2c="ib_c2c", ib_buf="ib_buf", vmid="vmid"))}
vhold hs 0 {vdd}
rhold hs hold 1k
rup up 0 150
rupb upb vdd 150
rdn dn 0 150
rdnb dnb vdd 150
{chr(10).join(f"rb{k} b{k} 0 1k" for k in (1, 2, 3))}
{instance(net, "cp", "xcp", dict(vdd="vdd", vss="0", up="up", upb="upb", dn="dn", dnb="dnb", out="vctrl", iref="iref",
                                  b1="b1", b2="b2", b3="b3", hold="hold", vmid="vmid"))}
{instance(net, "lpf", "xlpf", dict(vctrl="vctrl", vss="0"))}
{instance(net, "vwin", "xwin", dict(vdd="vdd", vss="0", vctrl="vctrl", vlo="vlo", vhi="vhi"))}
XRG vctrl gc 0 rppd w=0.5u l=3.8u        $ the oscillator's control input: ~2 kOhm to the varactors' gates
XCG gc 0 cap_cmim w=18.3u l=18.3u        $ ~0.5 pF: the varactors' gates
Cw_vctrl vctrl 0 20f          $ wire estimate: top-level vctrl route
.ic v(vctrl)={vdd / 2 + HOLD_STEP:.4f}
.options method=trap {OP_OPTIONS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {HOLD_STOP:.4g} 0 10n
wrdata hold.txt v(vctrl) v(vmid)
.endc
"""
    d = ctx.run("fit_hold", ctx.deck(f"hold to vmid, corner {ctx.corner}", body), outputs=("hold.txt",))
    data = M.read_wrdata(os.path.join(d, "hold.txt"), names=["v(vctrl)", "v(vmid)"])
    t, v = data["time"], data["v(vctrl)"]
    final = float(data["v(vmid)"][-1])
    if abs(v[-1] - final) > 0.01 * HOLD_STEP:
        raise MeasureError(f"vctrl ends {1e3 * (v[-1] - final):.1f} mV from vmid: the hold has not pulled it in")
    return exp_tau(t, v, final), ctx.last_wall


# ---- one corner's parameters -------------------------------------------------------------

def simulator_cpu():
    """User CPU seconds of every finished child process (the ngspice runs): unlike the wall
    time, it does not grow with the load that other work puts on the machine."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def fit_corner(ctx, parts=PARTS, log=print):
    """Every part of the model's parameters at the context's corner. Returns (params,
    figures, walls, failures); params is None unless every part ran."""
    vdd = ctx.vdd
    target = N_DIV * F_REF
    with open(ctx.netlist) as f:
        net = f.read()
    missing = [c for c in CELLS if not re.search(rf"^\.subckt\s+{c}\b", net, re.M | re.I)]
    if missing:
        raise SpiceError("the netlist has no subcircuit for " + ", ".join(missing))
    p = {"schema": 1, "source": f"benches/model.py at corner {ctx.corner}, schematic",
         "corner": ctx.corner, "vdd": vdd, "temp": ctx.temp, "n_div": N_DIV, "tap_div": TAP_DIV,
         "noise": {"ref_floor_dbc_hz": -150.0}}
    fig, walls, failures, state = {}, {}, [], {}

    def part(name, fn):
        if name not in parts:
            return
        t0, cpu0 = time.time(), simulator_cpu()
        log(f"# {name} ...")
        try:
            fn()
        except (SpiceError, MeasureError, OSError) as e:
            failures.append(f"{name}: {e}")
            log(f"# {name} FAILED: {e}")
        walls[name] = time.time() - t0
        log(f"# {name} done in {walls[name]:.1f} s, {simulator_cpu() - cpu0:.1f} s of simulator CPU")

    def need(*keys):
        missing = [k for k in keys if k not in state]
        if missing:
            raise MeasureError(f"needs {', '.join(missing)} from an earlier part, which did not run")
        return [state[k] for k in keys]

    def passives_part():
        lpf, window, _ = passives(ctx)
        p["lpf"], p["window"] = lpf, window
        fig.update(r_kohm=lpf["r_ohm"] / 1e3, c1_pf=lpf["c1_f"] * 1e12, c2_pf=lpf["c2_f"] * 1e12,
                   vlo_v=window["vlo"], vhi_v=window["vhi"])

    def tuning_part():
        bands, _ = tuning(ctx, op_options=OP_OPTIONS)
        p["bands"] = [{"code": b["code"], "v": b["v"], "f_hz": b["f_hz"]} for b in bands]
        for b in bands:
            fig[f"kvco_mhz_per_v_b{b['code']}"] = kvco(b, vdd / 2) / 1e6
        code, v = lock_point(bands, vdd, target)
        state.update(code=code, v=v)
        fig.update(lock_code=code, lock_vctrl_v=v, tune_scatter_max_pct=100 * max(b["scatter"] for b in bands))

    def control_part():
        code, v = need("code", "v")
        r = control_input(ctx, code, v, target)
        p["control_input"] = control_entry(r)
        fig.update(control_figures(r))

    def pump_part():
        pump_data, _ = pump(ctx)
        p["pump"] = pump_data
        for c in (0, 8, 15):
            d = pump_data["codes"][str(c)]
            fig[f"icp_up_ua_code{c}"] = 1e6 * float(np.interp(vdd / 2, pump_data["v"], d["i_up"]))
            fig[f"icp_dn_ua_code{c}"] = 1e6 * float(np.interp(vdd / 2, pump_data["v"], d["i_dn"]))

    def pfd_part():
        code, v = need("code", "v")
        charge = window_charge(ctx, code, v)
        blind = pfd_blind(ctx, code, v)
        p["pfd"], p["charge"] = pfd_entry(charge, blind), charge_entry(charge, code, v)
        state["pfd"] = p["pfd"]
        fig.update(pfd_figures(charge, blind))

    def bias_part():
        settle, vmid, _ = bias_settle(ctx)
        state["bias_settle_s"] = settle
        p["vmid"] = vmid
        fig.update(bias_settle_us=settle * 1e6, vmid_v=vmid)

    def hold_part():
        tau, _ = hold_tau(ctx)
        state["hold_tau_s"] = tau
        fig["hold_tau_us"] = tau * 1e6

    def start_part():
        code, v = need("code", "v")
        r = vco_start(ctx, code, v, target)
        state["vco_start_s"] = r["start_s"]
        fig.update(vco_start_ns=r["start_s"] * 1e9, vco_swing_v=r["swing"])

    def chain_part():
        code, v = need("code", "v")
        r = divider_chain(ctx, code, v, target)
        fig["div_ratio"] = r["ratio"]
        stages = dict(r["stages"])
        stages["xbr"] = refbuf_edge(ctx)
        edges, _ = edge_noises(ctx, stages)
        for name, (s2, _, _) in edges.items():
            fig[f"edge_jitter_fs_{name}"] = np.sqrt(s2) * 1e15
        chain = [edges[name] for name in r["stages"]]
        div = edge_phase_noise(r["f_fb"], sum(e[0] for e in chain), sum(e[1] for e in chain))
        ref = edge_phase_noise(F_REF, edges["xbr"][0], edges["xbr"][1])
        p["noise"]["div_rad2_hz"] = {"f_hz": OFFSETS.tolist(), "psd": div.tolist()}
        p["noise"]["refbuf_rad2_hz"] = {"f_hz": OFFSETS.tolist(), "psd": ref.tolist()}

    def isf_part():
        code, v = need("code", "v")
        r = vco_isf(ctx, code, v, target)
        state["isf"] = r
        fig.update(isf_rms_rad_per_fc=r["isf"].rms() * 1e-15, isf_dc_rad_per_fc=r["isf"].a0 * 1e-15,
                   isf_fit_residue_fs=r["residue"] * 1e15)

    def noise_part():
        code, v, pfd_run, isf_run = need("code", "v", "pfd", "isf")
        density, cap, _ = pump_noise(ctx, code, v, pfd_run["reset_delay_s"])
        p["noise"]["pump_a2_hz"] = {"f_hz": OFFSETS.tolist(), "psd": density.tolist()}
        fig["pump_noise_a2_hz_1mhz"] = float(log_interp(1e6, OFFSETS, density))
        r = vco_noise(ctx, code, v, isf_run)
        lin = log_interp(OFFSETS, r["offsets"], r["l"])
        p["noise"]["vco_pn_dbc_hz"] = {"f_hz": OFFSETS.tolist(), "l": I.dbc(lin).tolist()}
        fig["vco_pn_1mhz_dbc"] = float(I.dbc(log_interp(1e6, r["offsets"], r["l"])))
        state["vco_noise"] = r

    for name, fn in (("passives", passives_part), ("tuning", tuning_part), ("control", control_part),
                     ("pump", pump_part), ("pfd", pfd_part),
                     ("bias", bias_part), ("hold", hold_part), ("start", start_part), ("chain", chain_part),
                     ("isf", isf_part), ("noise", noise_part)):
        part(name, fn)
    if all(k in state for k in ("bias_settle_s", "vco_start_s", "hold_tau_s")):
        p["timing"] = {k: state[k] for k in ("bias_settle_s", "vco_start_s", "hold_tau_s")}
    keys = ("lpf", "control_input", "window", "bands", "pump", "pfd", "charge", "vmid", "timing")
    noise_keys = ("pump_a2_hz", "vco_pn_dbc_hz", "div_rad2_hz", "refbuf_rad2_hz")
    complete = not failures and all(k in p for k in keys) and all(k in p["noise"] for k in noise_keys)
    return (p if complete else None), fig, walls, failures, state


def control_entry(r):
    """The control input as the model takes it: the transient's R and C, with the tank running."""
    return {"r_ohm": r["r_ohm"], "c_f": r["c_f"]}


def control_figures(r):
    return {"control_r_kohm": r["r_ohm"] / 1e3, "control_c_pf": r["c_f"] * 1e12,
            "control_residue_pct": 100 * r["residue"], "control_r_ac_kohm": r["r_ac_ohm"] / 1e3,
            "control_c_ac_pf": r["c_ac_f"] * 1e12}


def pfd_entry(charge, blind):
    return {"reset_delay_s": charge["reset_delay_s"], "offset_s": charge["zero_s"],
            "blind_ref_s": blind["blind_ref_s"], "blind_fb_s": blind["blind_fb_s"]}


def pfd_figures(charge, blind):
    """The pfd's and the charge table's figures: reset delay, the table's zero and slope,
    the blind times and the worst of them, and the tails' shares of a single window's
    charge at +-100 ps (all of them, and what the next window carries)."""
    order, worst = worst_blind(blind)
    fig = {"reset_delay_ps": charge["reset_delay_s"] * 1e12, "offset_ps": charge["zero_s"] * 1e12,
           "pfd_gain_ua": charge["gain_a"] * 1e6, "blind_ref_ps": blind["blind_ref_s"] * 1e12,
           "blind_fb_ps": blind["blind_fb_s"] * 1e12, "blind_ps": worst * 1e12,
           "tail_fast_tau_ns": charge["fast_tau_s"] * 1e9, "tail_slow_tau_ns": charge["slow_tau_s"] * 1e9,
           "held_deviation_pct": 100 * charge["held_deviation"]}
    for name, error in (("p100", 100e-12), ("m100", -100e-12)):
        whole, next_window = tail_shares(charge, error)
        fig[f"tail_pct_{name}"], fig[f"tail_next_pct_{name}"] = 100 * whole, 100 * next_window
    return fig


def write_params(params, path):
    with open(path, "w") as f:
        json.dump(params, f, indent=1)


# ---- the loop bench's own fit ------------------------------------------------------------

def own_params(ctx, code, band, vpre, f_settled, log=print):
    """Parameters of one operating point: the preset band's curve scaled to the settled
    oscillator, the pump at the code, the pfd, the filter. (params, walls)."""
    walls = {}
    t0 = time.time()
    lpf, window, _ = passives(ctx)
    walls["passives"] = time.time() - t0
    t0 = time.time()
    control = control_input(ctx, code, vpre, f_settled)
    walls["control"] = time.time() - t0
    t0 = time.time()
    pump_data, _ = pump(ctx, codes=[code & ~1])
    walls["pump"] = time.time() - t0
    t0 = time.time()
    charge = window_charge(ctx, code, vpre)
    walls["charge"] = time.time() - t0
    t0 = time.time()
    blind = pfd_blind(ctx, code, vpre)
    walls["blind"] = time.time() - t0
    scale = f_settled / float(np.interp(vpre, band["v"], band["f_hz"]))
    raw = {
        "schema": 1, "corner": ctx.corner, "vdd": ctx.vdd, "temp": ctx.temp,
        "source": f"the loop bench's own fit at corner {ctx.corner} (band {code}, schematic)",
        "n_div": N_DIV, "tap_div": TAP_DIV, "vmid": ctx.vdd / 2, "window": window,
        "bands": [{"code": code, "v": band["v"], "f_hz": [scale * x for x in band["f_hz"]]}],
        "pump": {"v": pump_data["v"], "codes": {str(code): pump_data["codes"][str(code)]}},
        "pfd": pfd_entry(charge, blind), "charge": charge_entry(charge, code, vpre),
        "lpf": lpf, "control_input": control_entry(control),
    }
    log(f"# model: band {code} scaled by {scale:.5f} to the settled oscillator")
    for k, v in {**control_figures(control), **pfd_figures(charge, blind)}.items():
        log(f"# model: {k} = {v:.4g}")
    return load(raw, partial=True), walls
