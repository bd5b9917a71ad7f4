#!/usr/bin/env python3
"""Closed loop on transistors

    benches/loop.py                         # under signoff
    benches/loop.py --local tt [--late -100e-12] [--plot doc/img/lock_tt.png]
"""
import argparse
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coquel import measure as m  # noqa: E402
from coquel.spice import CELLS, Context, SpiceError  # noqa: E402

DECK = os.path.join(ROOT, "benches", "tb_loop.sp")
FREF = 245e6
N = 32
LATE = 100e-12       # the divider's edge this much after the reference's at release
TOL = 20e-12         # lock: |time error| within 20 ps
HELD = 20            # cycles the error must stay within TOL after settling
CYCLES = 42          # reference cycles of closed loop
T_SETTLE = 60e-9     # free run before release: the swing and the varactor wells settle
STEP = 2.5e-12       # 1/50 of the fastest VCO period (8.0 GHz)
POWER_CYCLES = 20
SAVED = ["time", "v(refs)", "v(xpll.refb)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.tankp)",
         "v(xpll.tankn)", "i(vsup)", "v(pfd_rstb)"]


def bits(code):
    return {f"b{k}v": (code >> k) & 1 for k in range(4)}


def release_control(vdd, late, tstop):
    """Control block: free run, then place the reference edge `late` before an fb edge.

    The run stops at T_SETTLE with the pfd in reset, reads the divider's period and last
    edge and the reference buffer's delay, moves the reference source's phase so that a
    buffered reference edge comes `late` before a coming fb edge, releases the pfd half a
    nanosecond before it, and resumes. The phase move happens while the pfd is in reset.
    """
    period = 1 / FREF
    half = vdd / 2
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when time = {T_SETTLE:.6e}
run

* read the divider's last edge and period
meas tran fb_last when v(xpll.fb)={half:.4f} rise=last
let fb_to = fb_last - {period / 2:.6e}
meas tran fb_prev when v(xpll.fb)={half:.4f} rise=last to=$&fb_to
let t_fb = fb_last - fb_prev
let k_next = floor(({T_SETTLE:.6e} + 1e-9 - fb_last) / t_fb) + 1
let t_ref = fb_last + k_next * t_fb - {late:.6e}

* read the reference buffer's delay
meas tran rs_last when v(refs)={half:.4f} rise=last
let rb_from = rs_last - {period / 2:.6e}
meas tran rb_last when v(xpll.refb)={half:.4f} rise=last from=$&rb_from
let d_buf = rb_last - rs_last
if d_buf < 0
  let d_buf = d_buf + {period:.6e}
end

* move the reference's phase and release the pfd before its next edge
let td = t_ref - d_buf
let m_back = floor((td - {T_SETTLE:.6e}) / {period:.6e}) + 1
let td = td - m_back * {period:.6e}
let trel = t_ref - 0.5e-9
let trel2 = trel + 50e-12
alter @vrefs[pulse] = [ 0 {vdd:.4f} $&td 30p 30p {period / 2 - 30e-12:.6e} {period:.6e} ]
alter @vpfdr[pwl] = [ 0 0 $&trel 0 $&trel2 {vdd:.4f} ]
echo "release_t = $&trel"
echo "fb_period_open = $&t_fb"
resume
wrdata loop.txt {" ".join(SAVED[1:])}
.endc
"""


def deck_text(ctx, params, late, tstop):
    with open(DECK) as f:
        text = f.read()
    out = [f"* Coquel closed loop, corner {ctx.corner}"]
    cell_lines = {f".include ../circuits/{c}.sp" for c in CELLS}
    netlist_done = False
    lines = text.splitlines()[1:]
    control_at = lines.index(".control")
    for line in lines[:control_at]:
        s = line.strip()
        if s == ".include corners/tt.sp":
            out.append(f".include {ctx.header}")
            continue
        if s in cell_lines:
            if not netlist_done:
                out.append(f".include {ctx.netlist}")
                netlist_done = True
            continue
        if s.startswith(".include ../"):
            out.append(".include " + os.path.normpath(os.path.join(ROOT, "benches", s.split()[1])))
            continue
        mp = re.match(r"^\.param\s+(\w+)\s*=", s)
        if mp and mp.group(1) in params:
            out.append(f".param {mp.group(1)}={params[mp.group(1)]}")
            continue
        if s.startswith(".tran "):
            out.append(f".tran {STEP:g} {tstop:.6e} 0 {STEP:g}")
            continue
        out.append(line)
    if not netlist_done:
        raise SpiceError("tb_loop.sp includes no cells")
    return "\n".join(out) + release_control(ctx.vdd, late, tstop) + ".end\n"


def logged(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise m.MeasureError(f"the loop deck printed {len(found)} {name} lines; need one")
    return float(found[0])


def closed_loop(ctx, code, vpre, late):
    """The transistor loop from a preset code and control voltage; its data and release."""
    period = 1 / FREF
    tstop = T_SETTLE + 1e-9 + period + (CYCLES + 0.6) * period
    params = dict(bits(code), vpre=f"{vpre:.6f}")
    t0 = time.time()
    d = ctx.run("closed", deck_text(ctx, params, late, tstop), timeout=3600, outputs=("loop.txt",))
    wall = time.time() - t0
    with open(os.path.join(d, "ngspice.log")) as f:
        log = f.read()
    data = m.read_wrdata(os.path.join(d, "loop.txt"), SAVED)
    return data, logged(log, "release_t"), wall


def judge(data, release, vdd, vpre):
    """Time errors after release and the figures of the run."""
    period = 1 / FREF
    t = data["time"]
    half = vdd / 2
    rise = m.crossings(t, data["v(pfd_rstb)"], half, "rising")
    if rise.size != 1 or abs(rise[0] - release) > 0.2e-9:
        raise m.MeasureError(f"the pfd's release is not where the deck put it ({release:.4g} s)")
    refs = m.crossings(t, data["v(xpll.refb)"], half, "rising")
    fbs = m.crossings(t, data["v(xpll.fb)"], half, "rising")
    refs = refs[refs > release]
    fbs = fbs[fbs > release - period / 2]
    t_ref, err = m.time_errors(refs, fbs)
    if err.size < CYCLES:
        raise m.MeasureError(f"only {err.size} reference cycles measured; need {CYCLES}")
    settle = m.settle_cycles(err, TOL)
    if settle > err.size - HELD + 1:
        settle = err.size + 1              # not seen to hold for HELD cycles
    f_free = m.differential_frequency(t, data["v(xpll.tankp)"], data["v(xpll.tankn)"], release - 3e-9, release)
    t_end = t[-1]
    in_last = t > t_end - 10 * period
    return {
        "t_ref": t_ref, "err": err,
        "settle_cycles": settle,
        "power_mw": 1e3 * m.average_power(t, data["i(vsup)"], vdd, t_end - POWER_CYCLES * period, t_end),
        "err_first_ps": err[0] * 1e12,
        "err_final_ps": float(np.mean(err[-10:])) * 1e12,
        "err_spread_ps": float(np.ptp(err[-10:])) * 1e12,
        "freq_err_ppm": (f_free / (N * FREF) - 1) * 1e6,
        "vctrl_shift_mv": (float(np.mean(data["v(xpll.vctrl)"][in_last])) - vpre) * 1e3,
        "cycles_run": err.size,
    }


def lock_plot(path, data, res, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    a1.plot(data["time"] * 1e9, data["v(xpll.vctrl)"] * 1e3, lw=0.8)
    a1.set_ylabel("vctrl (mV)")
    a1.set_title(f"Closed loop on transistors, corner {corner} (schematic, loop bench)", fontsize=9)
    a2.plot(res["t_ref"] * 1e9, res["err"] * 1e12, ".-", ms=3, lw=0.8, label="transistors")
    if "model_err" in res:
        a2.plot(res["t_ref"] * 1e9, res["model_err"] * 1e12, "-", lw=0.8, label="model")
        a2.legend(fontsize=7)
    a2.axhspan(-20, 20, color="0.9")
    a2.set_ylabel("t(fb) - t(ref) (ps)")
    a2.set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--local", metavar="CORNER", help="design run outside signoff")
    ap.add_argument("--late", type=float, default=LATE, help="fb after ref at release, s (default 100 ps)")
    ap.add_argument("--code", type=int, help="preset band code (design runs)")
    ap.add_argument("--vpre", type=float, help="preset control voltage (design runs)")
    ap.add_argument("--plot", metavar="PNG", help="write the lock transient")
    a = ap.parse_args()
    t_all = time.time()
    try:
        ctx = Context.local(a.local) if a.local else Context.from_env()
        code, vpre = a.code, a.vpre
        data, release, wall = closed_loop(ctx, code, vpre, a.late)
        res = judge(data, release, ctx.vdd, vpre)
    except (SpiceError, m.MeasureError) as e:
        print(f"loop: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
    if a.plot:
        lock_plot(a.plot, data, res, ctx.corner)
    res.update(preset_code=code, vpre_v=vpre, loop_wall_s=wall, bench_wall_s=time.time() - t_all)
    for k, v in res.items():
        if isinstance(v, np.ndarray):
            continue
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
