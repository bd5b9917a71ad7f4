"""Pump and pfd fit"""
import os

import numpy as np

from coquel import measure as M
from coquel.fit.netlist import F_REF, bits, instance
from coquel.measure import MeasureError


# ---- the pump's currents -----------------------------------------------------------------

PUMP_POINTS = 13
LEAK = 1e-6              # a current this far below zero at a rail is leakage
PUMP_W1, PUMP_W2 = 0.3e-9, 1.0e-9
PUMP_T1, PUMP_T2 = 0.3e-9, 1.3e-9     # both-on windows after the operating point
PUMP_STOP = 3.0e-9


def pump_diff_voltages(v):
    """Where up less dn is measured, from the pump's grid: both rails, the next point in
    from each, where the replica loop runs out of range, and mid-rail."""
    return np.asarray(v)[[0, 1, len(v) // 2, -2, -1]]


def pump_bench(net, vdd):
    """The pump with its bias from the bias block, its output held through 50 Ohm at the
    control voltage (vs) over the loop filter and the oscillator's control input, with a 0 V ammeter (vmeas) and a charge meter (qi, 1 V
    for 1 pC) on its output. up/upb and dn/dnb come through 150 Ohm (the pfd's output
    stage) with 40 ps edges: statically up on and dn off in .dc, both-on windows in
    transients."""
    def pair(name, dc_on, windows):
        hi, lo = (vdd, 0.0) if dc_on else (0.0, vdd)
        pts = [(0.0, 0.0)]
        for t0, w in windows:
            pts += [(t0, 0.0), (t0 + 40e-12, vdd), (t0 + w, vdd), (t0 + w + 40e-12, 0.0)]
        wave = " ".join(f"{a:.5g} {b:.5g}" for a, b in pts)
        inv = " ".join(f"{a:.5g} {vdd - b:.5g}" for a, b in pts)
        return (f"v{name} s{name} 0 DC {hi} PWL({wave})\nr{name} s{name} {name} 150\n"
                f"v{name}b s{name}b 0 DC {lo} PWL({inv})\nr{name}b s{name}b {name}b 150")
    windows = [(PUMP_T1, PUMP_W1), (PUMP_T2, PUMP_W2)]
    return f"""
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="en", iref="iref", ib_vco="ib_vco", ib_div1="ib_div1",
                                      ib_div2="ib_div2", ib_c2c="ib_c2c", ib_buf="ib_buf", vmid="vmid"))}
{pair("up", True, windows)}
{pair("dn", False, windows)}
vh hs 0 0
rh hs hold 1k
{chr(10).join(f"vb{k} b{k}s 0 0{chr(10)}rb{k} b{k}s b{k} 1k" for k in (1, 2, 3))}
{instance(net, "cp", "xcp", dict(vdd="vdd", vss="0", up="up", upb="upb", dn="dn", dnb="dnb", out="out", iref="iref",
                                  b1="b1", b2="b2", b3="b3", hold="hold", vmid="vmid"))}
Cw_up up 0 5f                 $ wire estimate: pfd to pump, ~40 um
Cw_upb upb 0 5f               $ wire estimate
Cw_dn dn 0 5f                 $ wire estimate
Cw_dnb dnb 0 5f               $ wire estimate
vmeas out vc 0
Fq 0 qi vmeas 1
Cq qi 0 1p
Rq qi 0 1T
vctl vs 0 {vdd / 2}
rctl vs vc 50
{instance(net, "lpf", "xlpf", dict(vctrl="vc", vss="0"))}
XRG vc gc 0 rppd w=0.5u l=3.8u           $ the oscillator's control input: ~2 kOhm to the varactors' gates
XCG gc 0 cap_cmim w=18.3u l=18.3u        $ ~0.5 pF: the varactors' gates
Cw_vc vc 0 20f                $ wire estimate: top-level vctrl route
.options method=trap gminsteps=0 noopiter
"""


def pump(ctx, codes=range(0, 16, 2)):
    """Up and dn current against the control voltage for each distinct code (the legs follow
    bits 1-3). up: a .dc sweep with up on and dn off, the current into out. dn: near
    the rails and at mid-rail, from the operating point with both switches
    off (the replica loop settled), two both-on windows of different widths; their
    charge difference over the width difference is up less dn, which is interpolated
    between those voltages. Returns ({v, codes}, wall)."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    codes = list(codes)
    v = np.linspace(0.0, vdd, PUMP_POINTS)
    vd = pump_diff_voltages(v)
    cmds = ["set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        cmds += [f"alter vb{k} dc = {b * vdd}" for k, b in enumerate(bits(code)) if k]
        cmds += [f"dc vctl 0 {vdd} {vdd / (PUMP_POINTS - 1):.6g}", f"wrdata up{code}.txt i(vmeas)"]
        for j, vj in enumerate(vd):
            cmds += [f"alter vctl dc = {vj:.6f}", f"tran 5p {PUMP_STOP:.4g} 0 50p", f"wrdata on{code}_{j}.txt v(qi)",
                     "destroy all"]
    body = pump_bench(net, vdd) + ".control\nset num_threads=1\n" + "\n".join(cmds) + "\n.endc\n"
    outs = tuple(f"up{c}.txt" for c in codes) + tuple(f"on{c}_{j}.txt" for c in codes for j in range(vd.size))
    d = ctx.run("fit_pump", ctx.deck(f"pump currents, corner {ctx.corner}", body), outputs=outs)
    out = {"v": v.tolist(), "codes": {}}
    for code in codes:
        up = M.read_wrdata(os.path.join(d, f"up{code}.txt"), names=["v-sweep", "i(vmeas)"])
        i_up = pump_up_current(up["v-sweep"], up["i(vmeas)"], v)
        diff = []
        for j in range(vd.size):
            on = M.read_wrdata(os.path.join(d, f"on{code}_{j}.txt"), names=["v(qi)"])
            diff.append(both_on_difference(on["time"], on["v(qi)"]))
        i_dn = i_up - np.interp(v, vd, diff)

        # read leakage at a rail as no current: a source cannot push past its rail
        i_up, i_dn = (np.where((x < 0) & (x > -LEAK), 0.0, x) for x in (i_up, i_dn))
        for c in (code, code + 1):
            out["codes"][str(c)] = {"i_up": i_up.tolist(), "i_dn": i_dn.tolist()}
    return out, ctx.last_wall


def pump_up_current(sweep, i_meas, v):
    """The up current at the voltages v from a .dc sweep of the holding source: the
    ammeter's current (out to the filter node) is what up sources into out."""
    sweep = np.asarray(sweep, dtype=float)
    i_meas = np.asarray(i_meas, dtype=float)
    if sweep.size != np.asarray(v).size or not np.allclose(sweep, v, atol=1e-6):
        raise MeasureError("the .dc sweep's voltages are not the pump's grid")
    if not np.all(np.isfinite(i_meas)):
        raise MeasureError("NaN in the pump current")
    if np.max(i_meas) <= 0:
        raise MeasureError("the up switch sources no current into out: sign or connection wrong")
    return i_meas


def both_on_difference(t, q, w1=PUMP_W1, w2=PUMP_W2, t1=PUMP_T1, t2=PUMP_T2):
    """up less dn current (A) from the charge meter (V = pC) over two both-on windows."""
    def charge(a, b):
        if not (t[0] <= a < b <= t[-1] * (1 + 1e-12)):
            raise MeasureError(f"window {a:g}..{b:g} s is outside the data")
        return 1e-12 * (np.interp(b, t, q) - np.interp(a, t, q))
    q1 = charge(t1 - 0.2e-9, t1 + w1 + 0.5e-9)
    q2 = charge(t2 - 0.2e-9, t2 + w2 + 0.5e-9)
    return (q2 - q1) / (w2 - w1)


# ---- the pfd and pump in lock ------------------------------------------------------------

PFD_STEP = 5e-12        # fb's source this much before, then after, ref's
PFD_FIRST, PFD_SECOND = 10, 8
PFD_READ = 4            # cycles read at the end of each part


def edge_pairs(ref, fb, period):
    """t(fb) - t(ref) for each ref edge with an fb edge within half a period."""
    out = []
    for r in ref:
        j = np.argmin(np.abs(fb - r)) if fb.size else None
        if j is None or abs(fb[j] - r) > period / 2:
            raise MeasureError(f"no fb edge within half a period of the ref edge at {r:.4g} s")
        out.append(fb[j] - r)
    return np.array(out)


def overlap(t, up, dn, level, t0, t1):
    """Mean time per cycle that both up and dn are above level, over the pulses of up
    that start in [t0, t1]."""
    ur, uf = M.crossings(t, up, level, "rising"), M.crossings(t, up, level, "falling")
    dr, df = M.crossings(t, dn, level, "rising"), M.crossings(t, dn, level, "falling")
    both = []
    for a in ur[(ur >= t0) & (ur <= t1)]:
        b = uf[uf > a]
        c = dr[np.abs(dr - a) < 1e-9]
        if b.size == 0 or c.size == 0:
            raise MeasureError(f"up pulse at {a:.4g} s has no end or no dn pulse beside it")
        d = df[df > c[0]]
        if d.size == 0:
            raise MeasureError(f"dn pulse at {c[0]:.4g} s has no end")
        both.append(max(0.0, min(b[0], d[0]) - max(a, c[0])))
    if not both:
        raise MeasureError(f"no up pulse in {t0:.4g}..{t1:.4g} s")
    return float(np.mean(both))


def zero_crossing(x, y):
    """x where the line through (x0, y0) and (x1, y1) crosses zero."""
    (x0, x1), (y0, y1) = x, y
    if x1 == x0 or y1 == y0:
        raise MeasureError("the two points do not define a line")
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def pump_in_lock(net, vdd, code, per, t0, fb_source):
    """The bias, ref_buf, pfd, cp, lpf and vwin cells at one code, with the oscillator's
    control input as its load: ref from a 50 Ohm source with 30 ps edges from t0 through a
    ref_buf, fb from the lines fb_source (which must drive node fin) through another. The
    pump's output reaches the control node vc through vmeas, whose current Fq integrates
    on qi (1 V per pC). Returns the deck's lines."""
    pw = per / 2 - 30e-12
    return f"""
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="en", iref="iref", ib_vco="ib_vco", ib_div1="ib_div1",
                                      ib_div2="ib_div2", ib_c2c="ib_c2c", ib_buf="ib_buf", vmid="vmid"))}
vr sr 0 PULSE(0 {vdd} {t0:.6g} 30p 30p {pw:.6g} {per:.6g})
rr sr rin 50
{fb_source}
{instance(net, "ref_buf", "xbr", dict(vdd="vdd", vss="0", **{"in": "rin"}, out="ref"))}
{instance(net, "ref_buf", "xbf", dict(vdd="vdd", vss="0", **{"in": "fin"}, out="fb"))}
Cw_ref ref 0 8f               $ wire estimate: ref_buf to the pfd, ~60 um
Cw_fb fb 0 8f                 $ wire estimate: divider to the pfd, ~60 um
rrs vdd rstb 1k
{instance(net, "pfd", "xpfd", dict(vdd="vdd", vss="0", ref="ref", fb="fb", rstb="rstb", up="up", upb="upb", dn="dn",
                                    dnb="dnb"))}
Cw_up up 0 5f                 $ wire estimate: pfd to pump, ~40 um
Cw_upb upb 0 5f               $ wire estimate
Cw_dn dn 0 5f                 $ wire estimate
Cw_dnb dnb 0 5f               $ wire estimate
rh 0 hold 1k
{chr(10).join(f"vb{k} b{k}s 0 {b * vdd}{chr(10)}rb{k} b{k}s b{k} 1k" for k, b in enumerate(bits(code)) if k)}
{instance(net, "cp", "xcp", dict(vdd="vdd", vss="0", up="up", upb="upb", dn="dn", dnb="dnb", out="out", iref="iref",
                                  b1="b1", b2="b2", b3="b3", hold="hold", vmid="vmid"))}
vmeas out vc 0
Fq 0 qi vmeas 1
Cq qi 0 1p
Rq qi 0 1T
{instance(net, "lpf", "xlpf", dict(vctrl="vc", vss="0"))}
{instance(net, "vwin", "xwin", dict(vdd="vdd", vss="0", vctrl="vc", vlo="vlo", vhi="vhi"))}
XRG vc gc 0 rppd w=0.5u l=3.8u           $ the oscillator's control input: ~2 kOhm to the varactors' gates
XCG gc 0 cap_cmim w=18.3u l=18.3u        $ ~0.5 pF: the varactors' gates
Cw_vc vc 0 20f                $ wire estimate: top-level vctrl route
"""


def pfd_lock(ctx, code, vctrl, fref=F_REF, center=0.0, cycles=(PFD_FIRST, PFD_SECOND, PFD_READ)):
    """The pfd and pump at one code and control voltage with fb a few ps either side of
    ref (or of `center` after it): the static offset (t(fb) - t(ref) where the pump's net
    charge a cycle is zero) and the time both outputs are on at zero phase error. ref
    and fb each come from a 50 Ohm source with 30 ps edges through a ref_buf. cycles are
    the reference cycles of each part and those read at its end. Returns a dict."""
    first, second, read = cycles
    if not (isinstance(read, int) and read >= 2 and first >= read + 1 and second >= read + 1):
        raise MeasureError(f"pfd_lock needs parts longer than the {read!r} cycles read, not {cycles!r}")
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    per = 1 / fref
    t0 = 1e-9
    pw = per / 2 - 30e-12
    tb = t0 + first * per
    tstop = tb + second * per + 0.5e-9
    fb_source = f"""vf sf 0 PULSE(0 {vdd} {t0 + center - PFD_STEP:.6g} 30p 30p {pw:.6g} {per:.6g} {first})
vf2 sf2 sf PULSE(0 {vdd} {tb + center + PFD_STEP:.6g} 30p 30p {pw:.6g} {per:.6g})
rf sf2 fin 50"""
    body = pump_in_lock(net, vdd, code, per, t0, fb_source) + f"""vctl vs 0 {vctrl:.6f}
rhold vs vc 10k
.options method=trap gminsteps=0 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {tstop:.6g} 0 40p
wrdata pfd.txt v(ref) v(fb) v(up) v(dn) v(qi)
.endc
"""
    d = ctx.run("fit_pfd", ctx.deck(f"pfd and pump in lock, code {code}, corner {ctx.corner}", body), outputs=("pfd.txt",))
    data = M.read_wrdata(os.path.join(d, "pfd.txt"), names=["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(qi)"])
    res = pfd_readout(data, vdd, t0, per, tb, second, read)
    res["wall"] = ctx.last_wall
    return res


def pfd_readout(data, vdd, t0, per, tb, second=PFD_SECOND, read=PFD_READ):
    t = data["time"]
    half = vdd / 2
    ref = M.crossings(t, data["v(ref)"], half, "rising")
    fb = M.crossings(t, data["v(fb)"], half, "rising")
    phase, charge, both = [], [], []
    for end in (tb, tb + second * per):
        start = end - (read + 0.5) * per
        r = ref[(ref > start) & (ref < end - 0.5 * per)]
        if r.size != read:
            raise MeasureError(f"{r.size} ref edges in {start:.4g}..{end:.4g} s")
        phase.append(float(np.mean(edge_pairs(r, fb, per))))
        a, b = r[0] - 1e-9, r[0] - 1e-9 + (r.size) * per
        if b > t[-1]:
            raise MeasureError("the charge window runs past the data")
        charge.append(1e-12 * (np.interp(b, t, data["v(qi)"]) - np.interp(a, t, data["v(qi)"])) / r.size)
        both.append(overlap(t, data["v(up)"], data["v(dn)"], half, r[0] - 0.2e-9, r[-1] + 0.2e-9))
    offset = zero_crossing(phase, charge)
    slope = (charge[1] - charge[0]) / (phase[1] - phase[0])
    if not slope > 0:
        raise MeasureError(f"the pump's charge falls as fb comes later ({slope:.3g} C/s): a later fb must give more up")
    reset = both[0] + (both[1] - both[0]) * (0 - phase[0]) / (phase[1] - phase[0])
    return {"offset_s": float(offset), "reset_delay_s": float(reset), "phases": phase, "charges": charge,
            "gain_a": float(slope)}
