#!/usr/bin/env python3
"""The closed loop on transistors (command bench `loop`), and the project's main job.

Runs benches/tb_loop.sp, the whole analog top on transistors, at one corner, in passes:

1. preset code: with the PFD held in reset and the control voltage preset to mid-rail,
   the tank's frequency for a band code; the code nearest 32 x fref at mid-rail is kept
   (the code a band search would choose at this corner);
2. preset voltage: the same at two control voltages about mid-rail, and the voltage that
   gives 32 x fref by the secant through them;
3. phase: at that voltage, still open loop, the feedback edges' times at the PFD, from
   which the reference source's delay is set so that the divider's edge comes 100 ps
   after the reference's;
4. the closed loop: the PFD is released just before a reference edge and the loop runs
   at least 60 reference cycles from there, trap, at most 1/50 of a VCO period a step.

Prints, as "name = number": settle_cycles (the first cycle after which |t(fb) - t(ref)|
at the PFD inputs stays within 20 ps to the end of the run; cycles run + 1 if never),
power_mw (supply power of the whole analog deck over the last 20 cycles; the reference
source is a separate source and excluded), err_final_ps and err_spread_ps (mean and
peak-to-peak time error over the last 10 cycles), err_end_est_ps (where the error would
end: a constant plus the filter's R C1 tail fitted to cycles 30 on, an extrapolation) with
err_end_fit_rms_ps, err_first_ps, cycles_run, the preset
(preset_code, vpre_v, f_preset_ghz) and the wall times (loop_wall_s for the closed-loop
pass, bench_wall_s for all passes).

Under signoff it reads SIGNOFF_HEADER and SIGNOFF_NETLIST (Context.from_env); with
--local CORNER it builds both from circuits/ for design work. --plot PNG writes the lock
transient. Exits non-zero when a simulation or a measurement fails.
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
LATE = 100e-12       # the divider's edge this much after the reference's at the start
TOL = 20e-12         # lock: |time error| within 20 ps
CYCLES = 60          # reference cycles of closed loop, at least
STEP = 2.5e-12       # at most 1/50 of the fastest VCO period (8.0 GHz -> 2.5 ps)
LSB = 0.011          # planned band step, a share of frequency (architecture, Budgets)
TAIL = 10e3 * 22e-12  # the loop filter's R C1 (lpf.sp: 10 kOhm, 4 x 5.5 pF): the error's slow tail
TAIL_FROM = 30       # the tail fit starts at this cycle (0-based), past the fast settling


def bits(code):
    return {f"b{k}v": (code >> k) & 1 for k in range(4)}


def deck_text(ctx, params, tstop, signoff):
    """tb_loop.sp for this context: the corner's header, the cells, then the parameters."""
    with open(DECK) as f:
        text = f.read()
    out = [f"* tb_loop (benches/loop.py) at corner {ctx.corner}"]
    cell_lines = {f".include ../circuits/{c}.sp" for c in CELLS}
    netlist_done = False
    for line in text.splitlines()[1:]:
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
            out.append(f".tran {STEP:g} {tstop:g} 0 {STEP:g}")
            continue
        out.append(line)
    if not netlist_done:
        raise SpiceError("tb_loop.sp includes no cells")
    return "\n".join(out) + "\n"


class Loop:
    def __init__(self, ctx, signoff):
        self.ctx, self.signoff = ctx, signoff
        self.vdd = ctx.vdd
        self.runs = 0

    def sim(self, name, params, tstop):
        p = dict(params)
        text = deck_text(self.ctx, p, tstop, self.signoff)
        d = self.ctx.run(name, text, timeout=1800, outputs=("loop.txt",))
        self.runs += 1
        return m.read_wrdata(os.path.join(d, "loop.txt"),
                             ["time", "v(xpll.refb)", "v(xpll.fb)", "v(xpll.tankp)", "v(xpll.tankn)", "i(vsup)"])

    def open_loop(self, name, code, vpre, tstop=8e-9, tdref=0.0):
        """PFD held in reset all run: the oscillator runs free at the preset voltage."""
        p = dict(bits(code), vpre=f"{vpre:.6f}", tdref=f"{tdref:.6e}", trel=f"{2 * tstop:.6e}")
        return self.sim(name, p, tstop)

    def tank_freq(self, d, t0=4e-9):
        return m.differential_frequency(d["time"], d["v(xpll.tankp)"], d["v(xpll.tankn)"], t0, d["time"][-1])

    def preset(self):
        target = N * FREF
        vmid = self.vdd / 2
        seen = {}

        def f_at(code):
            if code not in seen:
                seen[code] = self.tank_freq(self.open_loop(f"preset_code{code}", code, vmid))
            return seen[code]

        code = 7
        for _ in range(4):
            f = f_at(code)
            jump = int(round((f / target - 1) / LSB))   # code up, frequency down
            nxt = min(15, max(0, code + jump))
            if nxt == code:
                break
            code = nxt
        # the nearer of the code and its neighbour on the target's side
        f = f_at(code)
        other = code + 1 if f > target else code - 1
        if 0 <= other <= 15 and abs(f_at(other) - target) < abs(f - target):
            code = other
        f0 = f_at(code)
        dv = 0.08
        f1 = self.tank_freq(self.open_loop("preset_v1", code, vmid + (dv if f0 < target else -dv)))
        v1 = vmid + (dv if f0 < target else -dv)
        if (f1 - f0) * (v1 - vmid) <= 0:
            raise SpiceError(f"frequency does not rise with control voltage at code {code}: "
                             f"{f0 / 1e9:.4f} GHz at {vmid:.3f} V, {f1 / 1e9:.4f} GHz at {v1:.3f} V")
        vpre = vmid + (target - f0) * (v1 - vmid) / (f1 - f0)
        lo, hi = 0.3, self.vdd - 0.3
        if not lo <= vpre <= hi:
            raise SpiceError(f"preset voltage {vpre:.3f} V for code {code} is outside the window")
        return code, vpre, seen

    def run(self, plot=None):
        t_all = time.time()
        code, vpre, seen = self.preset()
        T = 1 / FREF
        # phase pass: open loop at the preset, reference undelayed
        d = self.open_loop("phase", code, vpre, tstop=10.5e-9)
        f_pre = self.tank_freq(d)
        t = d["time"]
        half = self.vdd / 2
        fb = m.crossings(t, d["v(xpll.fb)"], half, "rising")
        rf = m.crossings(t, d["v(xpll.refb)"], half, "rising")
        fb = fb[fb > 6e-9]
        if fb.size < 1 or rf.size < 1:
            raise m.MeasureError(f"phase pass: {fb.size} feedback and {rf.size} reference edges after 6 ns")
        # shift the reference so that some reference edge at the pfd lies LATE before fb[0]
        # (the reference path is the same in every pass, so its edges move by tdref)
        tdref = (fb[0] - LATE - rf[0]) % T
        t_ref0 = fb[0] - LATE
        trel = t_ref0 - 0.5e-9      # the pfd wakes just before the first reference edge
        tstop = t_ref0 + (CYCLES + 0.6) * T
        p = dict(bits(code), vpre=f"{vpre:.6f}", tdref=f"{tdref:.6e}", trel=f"{trel:.6e}")
        t0 = time.time()
        d = self.sim("closed", p, tstop)
        wall = time.time() - t0
        t = d["time"]
        rf = m.crossings(t, d["v(xpll.refb)"], half, "rising")
        fb = m.crossings(t, d["v(xpll.fb)"], half, "rising")
        rf = rf[rf > trel]
        fb = fb[fb > trel - T / 2]
        tr, err = m.time_errors(rf, fb)
        if err.size < CYCLES:
            raise m.MeasureError(f"only {err.size} reference cycles measured; need {CYCLES}")
        settle = m.settle_cycles(err, TOL)
        end_est, end_rms = m.tail_end(err * 1e12, TAIL * FREF, TAIL_FROM)
        t_end = t[-1]
        t_p0 = t_end - 20 * T
        power = m.average_power(t, d["i(vsup)"], self.vdd, t_p0, t_end)
        res = {
            "settle_cycles": settle,
            "power_mw": power * 1e3,
            "err_first_ps": err[0] * 1e12,
            "err_final_ps": float(np.mean(err[-10:])) * 1e12,
            "err_spread_ps": float(np.ptp(err[-10:])) * 1e12,
            "err_end_est_ps": end_est,
            "err_end_fit_rms_ps": end_rms,
            "cycles_run": err.size,
            "preset_code": code,
            "vpre_v": vpre,
            "f_preset_ghz": f_pre / 1e9,
            "f_code_mid_ghz": seen[code] / 1e9,
            "loop_wall_s": wall,
            "bench_wall_s": time.time() - t_all,
            "sim_runs": self.runs,
        }
        if plot:
            lock_plot(plot, d, tr, err, res, self.ctx.corner)
        return res


def lock_plot(path, d, tr, err, res, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    a1.plot(d["time"] * 1e9, d["v(xpll.vctrl)"] * 1e3, lw=0.8)
    a1.set_ylabel("vctrl (mV)")
    a1.set_title(f"Closed loop on transistors, corner {corner} (schematic, tb_loop)", fontsize=9)
    a2.plot(tr * 1e9, err * 1e12, ".-", ms=3, lw=0.8)
    a2.axhspan(-20, 20, color="0.9")
    a2.set_ylabel("t(fb) - t(ref) (ps)")
    a2.set_xlabel("time (ns)")
    a2.text(0.98, 0.9, f"settles in {res['settle_cycles']} cycles", ha="right", va="top",
            transform=a2.transAxes, fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--local", metavar="CORNER", help="design run outside signoff: tt, slow or fast")
    ap.add_argument("--plot", metavar="PNG", help="write the lock transient")
    a = ap.parse_args()
    try:
        ctx = Context.local(a.local) if a.local else Context.from_env()
        res = Loop(ctx, signoff=not a.local).run(plot=a.plot)
    except (SpiceError, m.MeasureError) as e:
        print(f"loop: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
