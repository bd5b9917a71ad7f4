"""Pump and pfd fit"""
import math
import os

import numpy as np

from coquel import measure as M
from coquel.fit.netlist import F_REF, bits, instance
from coquel.measure import MeasureError
from coquel.params import SLOPE_SPAN_S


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


def pump_in_lock(net, vdd, code, per, t0, fb_source, ref_source=None, rstb_source=None):
    """The bias, ref_buf, pfd, cp, lpf and vwin cells at one code, with the oscillator's
    control input as its load: ref from a 50 Ohm source with 30 ps edges from t0 through a
    ref_buf, fb from the lines fb_source (which must drive node fin) through another. The
    pump's output reaches the control node vc through vmeas, whose current Fq integrates
    on qi (1 V per pC). ref_source, if given, replaces ref's source (it must drive node
    sr), and rstb_source the pull-up on rstb (it must drive node rstb). Returns the deck's
    lines."""
    pw = per / 2 - 30e-12
    if ref_source is None:
        ref_source = f"vr sr 0 PULSE(0 {vdd} {t0:.6g} 30p 30p {pw:.6g} {per:.6g})"
    if rstb_source is None:
        rstb_source = "rrs vdd rstb 1k"
    return f"""
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="en", iref="iref", ib_vco="ib_vco", ib_div1="ib_div1",
                                      ib_div2="ib_div2", ib_c2c="ib_c2c", ib_buf="ib_buf", vmid="vmid"))}
{ref_source}
rr sr rin 50
{fb_source}
{instance(net, "ref_buf", "xbr", dict(vdd="vdd", vss="0", **{"in": "rin"}, out="ref"))}
{instance(net, "ref_buf", "xbf", dict(vdd="vdd", vss="0", **{"in": "fin"}, out="fb"))}
Cw_ref ref 0 8f               $ wire estimate: ref_buf to the pfd, ~60 um
Cw_fb fb 0 8f                 $ wire estimate: divider to the pfd, ~60 um
{rstb_source}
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


def pfd_lock(ctx, code, vctrl, fref=F_REF, center=0.0, cycles=(PFD_FIRST, PFD_SECOND, PFD_READ), rising=True):
    """The pfd and pump at one code and control voltage with fb a few ps either side of
    ref (or of `center` after it): the static offset (t(fb) - t(ref) where the pump's net
    charge a cycle is zero) and the time both outputs are on at zero phase error. ref
    and fb each come from a 50 Ohm source with 30 ps edges through a ref_buf. cycles are
    the reference cycles of each part and those read at its end. With rising false a
    charge that does not rise from the first part to the second is returned, not failed
    (a search that steps past a dip). Returns a dict."""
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
    res = pfd_readout(data, vdd, t0, per, tb, second, read, rising)
    res["wall"] = ctx.last_wall
    return res


def pfd_readout(data, vdd, t0, per, tb, second=PFD_SECOND, read=PFD_READ, rising=True):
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
    if rising and not slope > 0:
        raise MeasureError(f"the pump's charge falls as fb comes later ({slope:.3g} C/s): a later fb must give more up")
    reset = both[0] + (both[1] - both[0]) * (0 - phase[0]) / (phase[1] - phase[0])
    return {"offset_s": float(offset), "reset_delay_s": float(reset), "phases": phase, "charges": charge,
            "gain_a": float(slope)}


# ---- the pfd's blind time after a reset --------------------------------------------------

BLIND_T0 = 1e-9
BLIND_WIDTH = 0.6e-9        # the pulse of each input that opens and completes the pair
BLIND_HIGH = 1.2e-9         # the probing pulse: long enough for a slow evaluation near the edge
BLIND_LEAD = 2.3e-9         # the probing input's second edge this long after its first
BLIND_PROBE = 4.5e-9
BLIND_RSTB = (3.6e-9, 3.9e-9)
BLIND_LOOK = 1.0e-9         # the probed output is read this long after the new edge
BLIND_COARSE = tuple(k * 100e-12 for k in range(16))
BLIND_FINE = 10e-12
ORDERS = ("ref", "fb")      # the input whose new edge probes; the other completes the pair
SIDE = {"ref": "up", "fb": "dn"}


def blind_sources(vdd, probes, t0=BLIND_T0):
    """PWL sources for ref, fb and rstb. In probe j (at t0 + j BLIND_PROBE) the probing
    input rises at 0 and at BLIND_LEAD, the other input completes the pair d before that
    second edge, and rstb then clears whatever the probe left set."""
    waves = {"ref": [(0.0, 0.0)], "fb": [(0.0, 0.0)]}
    rstb = [(0.0, vdd)]

    def pulse(name, a, width):
        waves[name] += [(a, 0.0), (a + 30e-12, vdd), (a + 30e-12 + width, vdd), (a + 60e-12 + width, 0.0)]

    for j, (order, d) in enumerate(probes):
        if not 0 <= d <= BLIND_LEAD - BLIND_WIDTH - 0.1e-9:
            raise MeasureError(f"a blind probe of {d:g} s does not fit between the probing input's pulses")
        s = t0 + j * BLIND_PROBE
        other = "fb" if order == "ref" else "ref"
        pulse(order, s, BLIND_WIDTH)
        pulse(other, s + BLIND_LEAD - d, BLIND_WIDTH)
        pulse(order, s + BLIND_LEAD, BLIND_HIGH)
        a, b = s + BLIND_RSTB[0], s + BLIND_RSTB[1]
        rstb += [(a, vdd), (a + 50e-12, 0.0), (b, 0.0), (b + 50e-12, vdd)]

    def pwl(points):
        return " ".join(f"{a * 1e12:.3f}p {v:.4g}" for a, v in points)

    return (f"vr sr 0 PWL({pwl(waves['ref'])})",
            f"vf sf 0 PWL({pwl(waves['fb'])})\nrf sf fin 50",
            f"vrs srs 0 PWL({pwl(rstb)})\nrrs srs rstb 1k")


def blind_readout(data, vdd, probes, t0=BLIND_T0):
    """(order, d, seen) of each probe: d = t(new edge) - t(pair-completing edge) at the
    pfd's inputs, and whether the probed output (up for ref, dn for fb) is above mid-rail
    BLIND_LOOK after the new edge."""
    t = data["time"]
    half = vdd / 2
    edges = {name: M.crossings(t, data[f"v({name})"], half, "rising") for name in ORDERS}
    out = {"up": data["v(up)"], "dn": data["v(dn)"]}
    result = []
    for j, (order, _) in enumerate(probes):
        s = t0 + j * BLIND_PROBE
        other = "fb" if order == "ref" else "ref"
        new = edges[order][np.abs(edges[order] - s - BLIND_LEAD) < 0.3e-9]
        comp = edges[other][(edges[other] > s + BLIND_WIDTH) & (edges[other] < s + BLIND_LEAD + 0.3e-9)]
        if new.size != 1 or comp.size != 1:
            raise MeasureError(f"blind probe {j}: {new.size} new {order} edges and {comp.size} {other} edges, not one each")
        probed, completing = out[SIDE[order]], out[SIDE[other]]

        # check that the probe set one side and completed the pair
        if np.interp(comp[0] - 20e-12, t, probed) < 0.8 * vdd:
            raise MeasureError(f"blind probe {j}: {SIDE[order]} was not set by the first {order} edge")
        rise = M.crossings(t, completing, half, "rising")
        if not np.any((rise > comp[0]) & (rise < comp[0] + 0.5e-9)):
            raise MeasureError(f"blind probe {j}: the {other} edge did not set {SIDE[other]}")
        seen = np.interp(new[0] + BLIND_LOOK, t, probed) > half
        result.append((order, float(new[0] - comp[0]), bool(seen)))
    return result


def blind_edge(points):
    """(last lost d, first seen d) of one order's (d, seen) points: every edge closer to
    the pair-completing edge is lost, every later one seen."""
    if len(points) < 2:
        raise MeasureError("a blind time needs at least two probes")
    d, seen = zip(*sorted(points))
    if seen[0] or not seen[-1]:
        raise MeasureError(f"the probes from {d[0]:.3g} to {d[-1]:.3g} s do not span the blind time "
                           f"(first {'seen' if seen[0] else 'lost'}, last {'seen' if seen[-1] else 'lost'})")
    first = seen.index(True)
    if not all(seen[first:]):
        raise MeasureError(f"an edge {d[first]:.3g} s after the pair is seen and a later one lost")
    return d[first - 1], d[first]


def pfd_blind(ctx, code, vctrl, coarse=BLIND_COARSE, fine=BLIND_FINE):
    """The pfd's blind time after a reset in both orders, on pump_in_lock's cells at one
    code and control voltage: a coarse sweep of d, then a fine one across each order's
    step from lost to seen. Returns {blind_ref_s, blind_fb_s, wall}: the first d at which
    a new ref (fb) edge after an fb (ref) edge that completed a pair still sets up (dn)."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd

    def sweep(name, probes):
        ref, fb, rstb = blind_sources(vdd, probes)
        body = pump_in_lock(net, vdd, code, 1 / F_REF, BLIND_T0, fb, ref_source=ref, rstb_source=rstb)
        body += f"""vctl vs 0 {vctrl:.6f}
rhold vs vc 50
.options method=trap gminsteps=0 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {BLIND_T0 + len(probes) * BLIND_PROBE:.6g} 0 40p
wrdata blind.txt v(ref) v(fb) v(up) v(dn)
.endc
"""
        d = ctx.run(name, ctx.deck(f"pfd blind time, code {code}, corner {ctx.corner}", body), outputs=("blind.txt",))
        data = M.read_wrdata(os.path.join(d, "blind.txt"), names=["v(ref)", "v(fb)", "v(up)", "v(dn)"])
        return blind_readout(data, vdd, probes)

    wall = 0.0
    probes = [(order, d) for order in ORDERS for d in coarse]
    points = {order: [] for order in ORDERS}
    for order, d, seen in sweep("fit_blind", probes):
        points[order].append((d, seen))
    wall += ctx.last_wall

    # refine each order's step between the coarse source delays that bracket it
    probes = []
    for order in ORDERS:
        lost, seen = blind_edge([(d, s) for d, (_, s) in zip(coarse, points[order])])
        probes += [(order, lost + k * fine) for k in range(1, round((seen - lost) / fine))]
    for order, d, seen in sweep("fit_blind_fine", probes):
        points[order].append((d, seen))
    wall += ctx.last_wall
    edge = {order: blind_edge(points[order]) for order in ORDERS}
    return {"blind_ref_s": edge["ref"][1], "blind_fb_s": edge["fb"][1], "wall": wall}


# ---- the pump's charge per reference window ----------------------------------------------

CHARGE_T0 = 3e-9
CHARGE_ERRORS = tuple(e * 1e-12 for e in (10, -10, 25, -25, 50, -50, 100, -100, 200, -200, 300, -300))
CHARGE_QUIET = 10           # zero-error windows before the first single one
CHARGE_AFTER = 8            # zero-error windows after each single one
CHARGE_HELD = (100e-12, -100e-12)
CHARGE_HELD_WINDOWS = 12
CHARGE_HELD_AFTER = 16      # zero-error windows after each held error: its slow tail is ~5 windows at slow
CHARGE_READ = 5             # quiet windows read for the zero-error charge and the reset delay

# The slow tail's time constant is kept at least twice the fast one's. At slow the replica
# loop rings, and near-equal decays fit that as two tails of +-130 % of the window's charge
# for a residue only 4 % smaller.
TAIL_SPREAD = 2.0

# Hold vc through far more than the filter's R: 10 kOhm, as in pfd_lock, drains C2's step
# after each window within the next one and takes ~1 fC out of the tail at slow.
CHARGE_HOLD = "1Meg"

# At the default reltol a window's charge scatters by ~1 fC (~3 ps of phase), the size of
# the tail to be read; 1e-4 brings it to ~0.02 fC for a third more run time.
CHARGE_OPTIONS = "reltol=1e-4"


def charge_schedule(errors=CHARGE_ERRORS, quiet=CHARGE_QUIET, after=CHARGE_AFTER, held=CHARGE_HELD,
                    held_windows=CHARGE_HELD_WINDOWS, held_after=CHARGE_HELD_AFTER):
    """Each reference window's fb error at the source, with its role: 'quiet', 'single'
    (one window at an error), 'after' (zero error after a single one) or 'held'."""
    out = [(0.0, "quiet")] * quiet
    for e in errors:
        out += [(e, "single")] + [(0.0, "after")] * after
    for e in held:
        out += [(e, "held")] * held_windows + [(0.0, "after")] * held_after
    return out


def charge_sources(vdd, per, errors, t0=CHARGE_T0):
    """ref as a pulse train from t0, and fb's PWL with each window's edge errors[k] after ref's."""
    pw = per / 2 - 30e-12
    points = [(0.0, 0.0)]
    for k, e in enumerate(errors):
        a = t0 + k * per + e
        points += [(a, 0.0), (a + 30e-12, vdd), (a + 30e-12 + pw, vdd), (a + 60e-12 + pw, 0.0)]
    wave = " ".join(f"{a * 1e12:.3f}p {v:.4g}" for a, v in points)
    ref = f"vr sr 0 PULSE(0 {vdd} {t0 * 1e12:.3f}p 30p 30p {pw * 1e12:.4f}p {per * 1e12:.4f}p)"
    return ref, f"vf sf 0 PWL({wave})\nrf sf fin 50"


def window_charges(data, vdd, per, count):
    """(ref edges, t(fb) - t(ref), charge) of the first count windows, each window the
    reference period centred on its ref edge at the pfd's input."""
    t = data["time"]
    half = vdd / 2
    ref = M.crossings(t, data["v(ref)"], half, "rising")
    fb = M.crossings(t, data["v(fb)"], half, "rising")
    if ref.size < count:
        raise MeasureError(f"{ref.size} ref edges for {count} windows")
    ref = ref[:count]
    if ref[0] - per / 2 < t[0] or ref[-1] + per / 2 > t[-1]:
        raise MeasureError("a window runs past the data")
    error = edge_pairs(ref, fb, per)
    q = 1e-12 * (np.interp(ref + per / 2, t, data["v(qi)"]) - np.interp(ref - per / 2, t, data["v(qi)"]))
    return ref, error, q


def tail_columns(count, starts, decay):
    """One column a single window: the share of a unit tail that window k > start delivers,
    (1 - decay) decay^(k - start - 1)."""
    k = np.arange(count)[:, None] - np.asarray(starts)[None, :]
    return np.where(k >= 1, (1 - decay) * decay ** np.clip(k - 1, 0, None), 0.0)


def dn_share(error, reset):
    """The time dn is on in a window of this error over that of a zero-error window: the
    share of a tail's release that the window carries, the tail being a trim current."""
    return (reset + np.maximum(0.0, -np.asarray(error, dtype=float))) / reset


def tail_fit(q, roles, share=None):
    """The charge that each single window leaves to the windows after it, as a fast and a
    slow first-order tail (per-window decays a < b shared by every window), with the
    zero-error charge: a least-squares fit to every zero-error window, the tails of
    earlier windows overlapping. share is each window's dn_share (1 where not given).
    Returns {base, direct, fast, slow, a, b, rms}, direct being each single window's own
    charge without the earlier windows' tails."""
    from scipy.optimize import minimize

    q = np.asarray(q, dtype=float)
    share = np.ones(q.size) if share is None else np.asarray(share, dtype=float)
    if q.size != len(roles) or share.shape != q.shape or q.size < 3 or not np.all(np.isfinite(q)):
        raise MeasureError("the window charges do not match the schedule")
    starts = [k for k, r in enumerate(roles) if r == "single"]
    zero = np.array([r in ("quiet", "after") for r in roles])
    if not starts or np.count_nonzero(zero) < 2 * len(starts) + 3 or roles[0] != "quiet":
        raise MeasureError("a tail fit needs quiet windows first and more zero-error windows than unknowns")

    def solve(a, b):
        tails = np.hstack([tail_columns(q.size, starts, a), tail_columns(q.size, starts, b)]) * share[:, None]
        cols = np.hstack([np.ones((q.size, 1)), tails])
        x, *_ = np.linalg.lstsq(cols[zero], q[zero], rcond=None)
        return x, float(np.sqrt(np.mean((cols[zero] @ x - q[zero]) ** 2))), cols

    def allowed(a, b):
        return 0.005 < a < b < 0.995 and math.log(a) <= TAIL_SPREAD * math.log(b)

    # search the two decays on a grid, then refine
    grid = [(a, b) for a in np.linspace(0.02, 0.9, 45) for b in np.linspace(0.3, 0.97, 68) if allowed(a, b)]
    a, b = min(grid, key=lambda ab: solve(*ab)[1])
    best = minimize(lambda p: solve(*p)[1] if allowed(*p) else 1.0,
                    [a, b], method="Nelder-Mead", options={"xatol": 1e-4, "fatol": 1e-20})
    a, b = (float(v) for v in best.x)
    x, rms, cols = solve(a, b)
    n = len(starts)
    base, fast, slow = float(x[0]), x[1:1 + n], x[1 + n:]
    earlier = cols[:, 1:] @ x[1:]
    direct = q[starts] - earlier[starts]
    return {"base": base, "direct": direct, "fast": fast, "slow": slow, "a": a, "b": b, "rms": rms}


def replay(errors, table, a, b, reset):
    """Each window's charge from the table (error_s, direct_c, fast_c, slow_c) and the two
    tails, window after window, as the model delivers it."""
    e_t, d_t, f_t, s_t = (np.asarray(table[k], dtype=float) for k in ("error_s", "direct_c", "fast_c", "slow_c"))
    fast = slow = 0.0
    out = []
    for e in errors:
        out.append(np.interp(e, e_t, d_t) + dn_share(e, reset) * ((1 - a) * fast + (1 - b) * slow))
        fast = a * fast + np.interp(e, e_t, f_t)
        slow = b * slow + np.interp(e, e_t, s_t)
    return np.array(out)


def charge_readout(data, vdd, per, schedule):
    """The charge table from a run of charge_schedule: the zero-error charge and the reset
    delay from the quiet windows, each single window's own charge and its two tails, the
    held errors checked against the table's prediction, the gain about zero and the
    table's zero. Returns a dict."""
    roles = [r for _, r in schedule]
    ref, error, q = window_charges(data, vdd, per, len(schedule))
    quiet = [k for k, r in enumerate(roles) if r == "quiet"]
    if len(quiet) < CHARGE_READ:
        raise MeasureError(f"{len(quiet)} quiet windows; need {CHARGE_READ}")
    read = quiet[-CHARGE_READ:]
    reset = overlap(data["time"], data["v(up)"], data["v(dn)"], vdd / 2, ref[read[0]] - 0.2e-9, ref[read[-1]] + 0.2e-9)

    # fit the single windows' tails
    end = max(k for k, r in enumerate(roles) if r == "single") + 1
    while end < len(roles) and roles[end] == "after":
        end += 1
    fit = tail_fit(q[:end], roles[:end], dn_share(error[:end], reset))
    starts = [k for k, r in enumerate(roles) if r == "single"]
    points = [(float(np.mean(error[read])), fit["base"], 0.0, 0.0)]
    points += [(float(error[k]), float(d), float(f), float(s))
               for k, d, f, s in zip(starts, fit["direct"], fit["fast"], fit["slow"])]
    points.sort()
    e_t = np.array([p[0] for p in points])
    if not np.all(np.diff(e_t) > 0):
        raise MeasureError("two windows of the table have the same error")
    table = {"error_s": e_t.tolist(), "direct_c": [p[1] for p in points], "fast_c": [p[2] for p in points],
             "slow_c": [p[3] for p in points]}
    total = np.array([p[1] + p[2] + p[3] for p in points])
    if not np.all(np.diff(total) > 0):
        raise MeasureError("the window's charge does not rise with the error: a later fb must give more up")

    # check the held errors against the table's prediction
    held = np.array([r == "held" for r in roles])
    if not held.any():
        raise MeasureError("the schedule holds no error")
    predicted = replay(error, table, fit["a"], fit["b"], reset)
    # judged as the row charge_replay (at most 5 %) in the sign-off, so that a pump which
    # breaks the table still gives the model's figures, and their rows, a value
    deviation = float(np.max(np.abs(predicted[held] - q[held])) / np.mean(np.abs(q[held])))

    # gain about zero and the table's zero
    near = np.abs(e_t) <= SLOPE_SPAN_S
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than three points within {SLOPE_SPAN_S * 1e12:.0f} ps of zero")
    gain = float(np.polyfit(e_t[near], total[near], 1)[0])
    if not (total[0] < 0 < total[-1]):
        raise MeasureError("the table's charge does not change sign")
    zero = float(np.interp(0.0, total, e_t))
    return dict(table, fast_tau_s=-per / np.log(fit["a"]), slow_tau_s=-per / np.log(fit["b"]),
                reset_delay_s=reset, held_deviation=deviation, fit_rms_c=fit["rms"], gain_a=gain, zero_s=zero)


def window_charge(ctx, code, vctrl, fref=F_REF, schedule=None):
    """The charge that the pump delivers per reference window against the phase error,
    both signs, at one code and control voltage on pump_in_lock's cells: single windows
    at each error between stretches at zero error, then held errors. Returns
    charge_readout's dict with the wall time."""
    schedule = schedule or charge_schedule()
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    per = 1 / fref
    ref, fb = charge_sources(vdd, per, [e for e, _ in schedule])
    tstop = CHARGE_T0 + (len(schedule) - 0.5) * per + 0.2e-9
    body = pump_in_lock(net, vdd, code, per, CHARGE_T0, fb, ref_source=ref) + f"""vctl vs 0 {vctrl:.6f}
rhold vs vc {CHARGE_HOLD}
.options method=trap gminsteps=0 noopiter {CHARGE_OPTIONS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {tstop:.6g} 0 40p
wrdata charge.txt v(ref) v(fb) v(up) v(dn) v(qi)
.endc
"""
    d = ctx.run("fit_charge", ctx.deck(f"pump charge per window, code {code}, corner {ctx.corner}", body),
                outputs=("charge.txt",))
    data = M.read_wrdata(os.path.join(d, "charge.txt"), names=["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(qi)"])
    res = charge_readout(data, vdd, per, schedule)
    res["wall"] = ctx.last_wall
    return res


def charge_entry(charge, code, vctrl):
    """The parameters' charge table from window_charge's result."""
    keys = ("error_s", "direct_c", "fast_c", "slow_c", "fast_tau_s", "slow_tau_s")
    return dict({"code": int(code), "vctrl": float(vctrl)}, **{k: charge[k] for k in keys})


def tail_shares(charge, error, period=1 / F_REF):
    """(all, next): the tails' whole charge, and what the next window a period later
    carries of it, over the single window's whole charge, at the table's point nearest
    error."""
    e = np.asarray(charge["error_s"], dtype=float)
    k = int(np.argmin(np.abs(e - error)))
    fast, slow = charge["fast_c"][k], charge["slow_c"][k]
    whole = charge["direct_c"][k] + fast + slow
    if abs(e[k] - error) > 0.1 * abs(error) or whole == 0:
        raise MeasureError(f"the charge table has no point near {error * 1e12:+.0f} ps")
    next_window = (fast * (1 - math.exp(-period / charge["fast_tau_s"]))
                   + slow * (1 - math.exp(-period / charge["slow_tau_s"])))
    return (fast + slow) / whole, next_window / whole


def worst_blind(blind):
    """(order, time) of the longer of the two blind times."""
    times = {order: blind[f"blind_{order}_s"] for order in ORDERS}
    order = max(times, key=times.get)
    return order, times[order]
