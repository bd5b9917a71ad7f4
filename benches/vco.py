#!/usr/bin/env python3
"""VCO bench

    benches/vco.py                    # under signoff: SIGNOFF_HEADER / _NETLIST / _DIR
    benches/vco.py --local tt         # design run from circuits/ at a named corner
    benches/vco.py --local slow --bands 0,7,15
    benches/vco.py --local tt --vdd 1.14 --bands 7

One transient a band: the oscillator on its real loads and the real divider chain, all
biased by the bias block. A short kick into one tank side leaves the tank below its
settled swing. The control, through 1 kOhm, is railed at vdd while the divider's reset
is released, long enough for two fb edges, then steps down a staircase from vdd - 0.3 V
whose source runs ahead of the window, so that the varactor's lagging control spans the
window within the short holds. Frequencies are read from whole tank cycles and the
control at the varactor itself (its gate node less each well's offset from its bias).
Band 8 runs once more with a known cmim across the tank for the fixed MIM's share.
A band that does not divide by 32 with the control railed, or whose swing decays over
the railed level, fails the bench.
"""
import argparse
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from coquel import measure as M  # noqa: E402
from coquel import vco_measure as VM  # noqa: E402
from coquel.spice import Context, SpiceError  # noqa: E402

CELLS = ["vco_core", "vco_bank", "coil", "div2_cml", "cml2cmos", "div8_tspc", "out_buf", "bias", "ota"]
F_CENTRE = 7.84e9       # code 7/8 at mid-rail, tt
LSB = 0.0108            # nominal step a code, for the time step and hold lengths only
F_TOP = 1.06            # the railed control's frequency over the band's nominal, at most
T_REL = 1.0e-9          # divider reset released, after the chain's start-up (AC coupling, duty loop)
T_SETTLE = 1.5e-9       # the kick has died out and the tank has its amplitude
HOLD = 0.9e-9           # each lower level
MEAS = 0.65e-9          # the measured end of each lower level
DRIVE = 1.7             # the lower levels step DRIVE times faster than the window's
                        # span needs (never below 0 V): the varactor's bias RC (~1 ns)
                        # makes its control lag vctrl's source, and the measured control
                        # must reach 0.3 V
X_SIDE = 6.0            # the known extra cmim (um) of the MIM-share run, at code 8
MIM_CODE = 8
KICK = "10m"            # 10 mA for 80 ps into one side: below the settled swing, so a band
                        # that holds its swing is seen to hold it and not to ring down
GROWTH_MIN = 0.9        # late over early swing at the railed control; below it the band decays
WINDOW = 1.0e-9         # the early and late swing windows of the railed level
SEGMENTS = "abc"        # the varactor's segments in vco_core: wells s?p/s?n at bias vb?
NODES = ["v(xvco.gc)"] + [n for k in SEGMENTS for n in (f"v(xvco.s{k}p)", f"v(xvco.s{k}n)", f"v(xvco.vb{k})")]
STRESS = ["v(xvco.tail)", "v(xvco.ts)", "v(xvco.gt)"] + [f"v(xbank.{x}{k})" for k in range(4) for x in "xy"] + [f"v(b{k})" for k in range(4)]


# drain, gate and source of every oscillator device that sees the swing
DEVICES = {
    "pair_p": ("v(tankp)", "v(tankn)", "v(xvco.tail)"),
    "pair_n": ("v(tankn)", "v(tankp)", "v(xvco.tail)"),
    "tail": ("v(xvco.tail)", "v(xvco.gt)", "v(xvco.ts)"),
    **{f"varactor_{k}{x}": (f"v(xvco.s{k}{x})", "v(xvco.gc)", f"v(xvco.s{k}{x})") for k in SEGMENTS for x in "pn"},
    **{f"bank_switch_{k}": (f"v(xbank.x{k})", f"v(b{k})", f"v(xbank.y{k})") for k in range(4)},
}


def f_nominal(band):
    return F_CENTRE * (1 + LSB) ** (7.5 - band)


def corner_shift(header_text):
    """Expected frequency factor of the corner's MIM (+-10 % moves every band ~-+3.5 %)."""
    m = re.search(r"cornerCAP\.lib['\"]?\s+cap_([a-z]+)", header_text)
    return {"wcs": 0.965, "bcs": 1.04}.get(m.group(1) if m else "typ", 1.0)


def schedule(band, vdd, nlev, shift=1.0):
    """(source levels high to low, top hold, time step, stop time). The first level
    rails the control at vdd for the divider's check; the staircase follows it."""
    span = (vdd - 0.6) / (nlev - 1)
    stair = [vdd - 0.3] + [max(vdd - 0.3 - k * DRIVE * span, 0.0) for k in range(1, nlev)]
    levels = np.array([vdd] + stair)
    f_lo = 0.95 * shift * f_nominal(band)         # lowest top-of-band frequency expected
    t_top = T_REL + 1.5 * 32 / f_lo + 0.6e-9      # fb rises ~16 cycles after release, falls and rises
                                                  # again 16 and 32 later; ~0.2-0.5 ns of chain delay
    tstep = 1 / (50 * F_TOP * shift * f_nominal(band))   # 1/50 of the shortest period expected
    tstop = t_top + nlev * HOLD
    return levels, t_top, tstep, tstop


def check_cells(netlist_text):
    missing = [c for c in CELLS if not re.search(rf"^\.subckt\s+{c}\b", netlist_text, re.M | re.I)]
    if missing:
        raise SpiceError("the netlist has no subcircuit for " + ", ".join(missing))


def deck_body(vdd, band, pwl, tstep, tstop, extra=""):
    bits = [(band >> k) & 1 for k in range(4)]
    code = "\n".join(f"vb{k} b{k}s 0 {bits[k] * vdd}\nrb{k} b{k}s b{k} 1k" for k in range(4))
    return f"""
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vrst rsts 0 PWL(0 0 {T_REL:.4g} 0 {T_REL + 50e-12:.4g} {vdd})
rrst rsts rstb 1k
vcs vcs 0 PWL({pwl})
rcs vcs vctrl 1k
{code}

* bias block; the pump's leg sinks into a diode like its user's
xbias vdd 0 en iref ib_vco ib_div1 ib_div2 ib_c2c ib_buf vmid bias
.subckt ldiode d vss
XM d d vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends ldiode
xlcp iref 0 ldiode

* the oscillator
xvco vdd 0 tankp tankn vctrl ib_vco en vco_core
xbank tankp tankn vdd 0 b0 b1 b2 b3 vco_bank
xcoil tankp tankn vdd coil
Cw_tkp tankp 0 4f         $ wire estimate: tank to the divider and buffer inputs, ~30 um
Cw_tkn tankn 0 4f         $ wire estimate: tank to the divider and buffer inputs, ~30 um
Cw_vctrl vctrl 0 20f      $ wire estimate: pump/filter to the varactors, ~150 um
ikick 0 tankp PULSE(0 {KICK} 20p 10p 10p 80p 1)
{extra}

* divider chain behind the first /2 (each /2 seeded as its own noise would: .ic on the master)
xd1 vdd 0 tankp tankn d1p d1n ib_div1 en div2_cml
xd2 vdd 0 d1p d1n d2p d2n ib_div2 en div2_cml
xc2c vdd 0 d2p d2n c4 ib_c2c en cml2cmos
xdiv8 vdd 0 c4 fb rstb div8_tspc
.ic v(xd1.mp)={vdd} v(xd1.mn)={vdd - 0.4:.4g} v(xd2.mp)={vdd} v(xd2.mn)={vdd - 0.4:.4g}
Cw_d1p d1p 0 3f           $ wire estimate: first /2 to the second, ~25 um
Cw_d1n d1n 0 3f           $ wire estimate: first /2 to the second, ~25 um
Cw_c4 c4 0 4f             $ wire estimate: cml2cmos to the /8, ~30 um
Cw_fb fb 0 8f             $ wire estimate: /8 output to the pfd and tap divider, ~60 um
XLP1 fbl fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN1 fbl fb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLP2 fbm fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 fbm fb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffer into 200 fF a side
xbuf vdd 0 tankp tankn bop bon ib_buf en out_buf
XCBP bop 0 cap_cmim w=11.49u l=11.49u
XCBN bon 0 cap_cmim w=11.49u l=11.49u

.options method=trap
.save v(tankp) v(tankn) v(fb) {" ".join(NODES + STRESS)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tstep:.4g} {tstop + 20e-12:.4g} 0 {tstep:.4g}
wrdata out.txt v(tankp) v(tankn) v(fb) {" ".join(NODES + STRESS)}
.endc
"""


def control_seen(D):
    """The control voltage the varactor sees: gate node minus the wells' offset from bias."""
    segs = [(D[f"v(xvco.s{k}p)"], D[f"v(xvco.s{k}n)"], D[f"v(xvco.vb{k})"]) for k in SEGMENTS]
    return VM.varactor_control(D["v(xvco.gc)"], segs)


def run_band(ctx, band, nlev, shift, extra="", name=None):
    vdd = ctx.vdd
    levels, t_top, tstep, tstop = schedule(band, vdd, nlev, shift)
    pts = [(0.0, levels[0])]
    for i, lv in enumerate(levels[1:]):
        ts = t_top + i * HOLD
        pts += [(ts, levels[i]), (ts + 30e-12, lv)]
    pwl = " ".join(f"{a:.5g} {b:.5g}" for a, b in pts)
    text = ctx.deck(f"vco bench, band {band}, corner {ctx.corner}", deck_body(vdd, band, pwl, tstep, tstop, extra))
    d = ctx.run(name or f"vco_b{band}", text, outputs=("out.txt",))
    D = M.read_wrdata(os.path.join(d, "out.txt"), names=["v(tankp)", "v(tankn)", "v(fb)"] + NODES + STRESS)
    t = D["time"]
    vd = D["v(tankp)"] - D["v(tankn)"]
    u = control_seen(D)
    f_top, _ = VM.level_sample(t, vd, T_SETTLE, t_top, u)
    samples = []
    swings = [VM.swing(t, vd, t_top - WINDOW, t_top)]
    for i in range(1, len(levels)):
        te = t_top + i * HOLD
        samples.append(tuple(reversed(VM.level_sample(t, vd, te - MEAS, te, u))))
        swings.append(VM.swing(t, vd, te - MEAS, te))
    fmax = max([f_top] + [f for _, f in samples])
    if tstep * fmax * 50 > 1.0 + 1e-9:
        raise M.MeasureError(f"band {band}: time step {tstep:.3g} s is over 1/50 of the {fmax / 1e9:.3f} GHz period")
    counts = VM.division_ratios(t, vd, D["v(fb)"], vdd / 2, T_REL, t_top)
    grow = VM.growth(t, vd, (T_SETTLE, T_SETTLE + WINDOW), (t_top - WINDOW, t_top))
    curve = VM.TuningCurve([s[0] for s in samples], [s[1] for s in samples], reach_out=0.5)
    print(f"# band {band}: railed {f_top / 1e9:.4f} GHz; " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in samples)
          + f"; fb ratios {[round(float(c), 3) for c in counts]}; swing {min(swings):.3f} V, growth {grow:.3f}"
          + f"; {ctx.last_wall:.1f} s", file=sys.stderr)
    late = t >= T_SETTLE
    stress = VM.device_stress({n: D[n][late] for n in set(sum(DEVICES.values(), ()))}, DEVICES)
    return dict(curve=curve, counts=counts, wall=ctx.last_wall, f_top=f_top, swing=min(swings), growth=grow,
                stress=stress)


def run_mim(ctx, nlev, shift):
    """Band MIM_CODE's staircase once more with the known cmim across the tank: its curve."""
    extra = f"XCX tankp tankn cap_cmim w={X_SIDE}u l={X_SIDE}u    $ the known extra capacitance"
    r = run_band(ctx, MIM_CODE, nlev, shift, extra=extra, name="vco_mim")
    return r["curve"], r["wall"]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--local", metavar="CORNER", help="design run from circuits/ at tt, slow or fast")
    ap.add_argument("--bands", help="comma-separated bands (design runs only; default all 16)")
    ap.add_argument("--levels", type=int, default=5, help="staircase levels (default 5)")
    ap.add_argument("--vdd", type=float, help="design runs only: the corner at another supply")
    a = ap.parse_args()
    t_start = time.time()
    if a.vdd and not a.local:
        sys.exit("vco.py: --vdd is for design runs (--local) only")
    if a.local:
        tag = a.local + (f"_{a.vdd:g}V" if a.vdd else "")
        extra = {"vdd": a.vdd} if a.vdd else {}
        ctx = Context.local(a.local, workdir=os.path.join(ROOT, "build", "vco", tag), **extra)
    else:
        ctx = Context.from_env()
    with open(ctx.netlist) as f:
        net = f.read()
    with open(ctx.header) as f:
        hdr = f.read()
    check_cells(net)
    bands = [int(b) for b in a.bands.split(",")] if a.bands else list(range(16))
    if a.bands and not a.local:
        sys.exit("vco.py: --bands is for design runs (--local) only")
    vdd = ctx.vdd
    vmid, vlo, vhi = vdd / 2, 0.3, vdd - 0.3
    shift = corner_shift(hdr)
    failures = []
    res = {}
    for b in bands:
        try:
            r = run_band(ctx, b, a.levels, shift)
            curve = r["curve"]
            r.update(f_lo=curve.freq(vlo), f_hi=curve.freq(vhi), f_mid=curve.freq(vmid),
                     kvco=curve.kvco(vmid), peak=curve.kvco_peak())
            res[b] = r
        except (SpiceError, M.MeasureError, OSError) as e:
            failures.append(f"band {b}: {e}")
            print(f"# band {b} failed: {e}", file=sys.stderr)

    if res:
        with open(os.path.join(ctx.workdir, "vco_curves.csv"), "w") as f:
            f.write("corner,vdd,band,control_v,freq_hz\n")
            for b in sorted(res):
                for v, fr in zip(res[b]["curve"].v, res[b]["curve"].f):
                    f.write(f"{ctx.corner},{vdd:.4g},{b},{v:.5f},{fr:.6e}\n")

    def out(name, value):
        print(f"{name} = {value:.6g}")

    for b in bands:
        if b in res:
            r = res[b]
            out(f"f_lo_ghz_b{b}", r["f_lo"] / 1e9)
            out(f"f_mid_ghz_b{b}", r["f_mid"] / 1e9)
            out(f"f_hi_ghz_b{b}", r["f_hi"] / 1e9)
            out(f"kvco_mhz_per_v_b{b}", r["kvco"] / 1e6)
            out(f"v_kvco_peak_b{b}", r["peak"][0])
            out(f"f_top_ghz_b{b}", r["f_top"] / 1e9)
            ok = int(len(r["counts"]) > 0 and all(abs(c - 32) < 0.5 for c in r["counts"]))
            out(f"div_ok_b{b}", ok)
            if not ok:
                failures.append(f"band {b}: fb periods of {[round(float(c), 2) for c in r['counts']]} tank cycles "
                                f"at vctrl = vdd, not 32")
            out(f"swing_v_b{b}", r["swing"])
            out(f"growth_b{b}", r["growth"])
            if not r["growth"] >= GROWTH_MIN:
                failures.append(f"band {b}: the swing decays (growth {r['growth']:.3f} < {GROWTH_MIN})")
    got = sorted(res)
    if len(got) >= 2 and got == list(range(got[0], got[-1] + 1)):
        try:
            fm = [res[b]["f_mid"] for b in got]
            steps = VM.band_steps(fm)
            reach, flat = [], []
            for b, s in zip(got, steps):
                up, dn = VM.reach_steps(res[b]["f_mid"], res[b]["f_hi"], res[b]["f_lo"], s)
                out(f"reach_up_steps_b{b}", up)
                out(f"reach_dn_steps_b{b}", dn)
                out(f"step_pct_b{b}", 100 * s / res[b]["f_mid"])
                reach += [up, dn]
                dev = VM.kvco_spread(res[b]["curve"], vmid, 0.9 * s)
                out(f"kvco_spread_pct_b{b}", 100 * dev)
                flat.append(-dev)
            out("reach_min_steps", VM.worst(reach)[0])
            out("kvco_spread_max_pct", -100 * VM.worst(flat)[0])
            ov, k = VM.overlap_min([res[b]["f_lo"] for b in got], [res[b]["f_hi"] for b in got], fm)
            if got == list(range(16)):
                out("overlap_min_pct", ov)
                lo, hi = VM.band_range([res[b]["f_lo"] for b in got], [res[b]["f_hi"] for b in got])
                out("f_low_ghz", lo / 1e9)
                out("f_high_ghz", hi / 1e9)
            else:
                print(f"# smallest overlap over bands {got[0]}-{got[-1]}: {ov:.1f} % (pair {got[k]}/{got[k] + 1})")
        except M.MeasureError as e:
            failures.append(f"band figures: {e}")
    if res:
        # peak terminal voltages over the bands, by device group and over every device
        peak = {d: [max(res[b]["stress"][d][i] for b in res) for i in range(3)] for d in DEVICES}
        groups = {"pair": ("pair_p", "pair_n"), "tail": ("tail",),
                  "varactor": [d for d in DEVICES if d.startswith("varactor")],
                  "bank_switch": [d for d in DEVICES if d.startswith("bank_switch")]}
        for g, members in groups.items():
            for i, kind in enumerate(("vgs", "vgd", "vds")):
                if kind == "vds" and g == "varactor":
                    continue
                out(f"{kind}_{g}_max_v", max(peak[d][i] for d in members))
        for i, kind in enumerate(("vgs", "vgd", "vds")):
            out(f"{kind}_max_v", max(peak[d][i] for d in DEVICES))
        out("swing_min_v", min(res[b]["swing"] for b in res))
        out("growth_min", min(res[b]["growth"] for b in res))
    if all(b in res for b in bands) and len(bands) == 16:
        out("div_ok", int(all(all(abs(c - 32) < 0.5 for c in res[b]["counts"]) and res[b]["counts"] for b in bands)))
        out("div_ratio_min", min(min(res[b]["counts"]) for b in bands))
        out("div_ratio_max", max(max(res[b]["counts"]) for b in bands))
    if MIM_CODE in res:
        try:
            carea = VM.corner_carea(hdr)
            sizes = VM.parse_fixed_mim(net)
            c_mim = sum(VM.cmim_capacitance(w, l, carea, temp=ctx.temp) for w, l in sizes)
            curve1, _ = run_mim(ctx, a.levels, shift)
            c_x = VM.cmim_capacitance(X_SIDE, X_SIDE, carea, temp=ctx.temp)
            frac, c_tot = VM.mim_fraction(res[MIM_CODE]["f_mid"], curve1.freq(vmid), c_x, c_mim)
            out("mim_fraction_pct", 100 * frac)
            out("tank_c_diff_ff", c_tot * 1e15)
            out("mim_c_diff_ff", c_mim * 1e15)
        except (SpiceError, M.MeasureError, OSError) as e:
            failures.append(f"MIM share: {e}")
    out("bench_wall_s", time.time() - t_start)
    if failures:
        for f in failures:
            print(f"# FAILED {f}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
