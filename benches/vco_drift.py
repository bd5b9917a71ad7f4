#!/usr/bin/env python3
"""Held-code drift of the oscillator

    benches/vco_drift.py                      # under signoff: this corner's process and R/C
    benches/vco_drift.py --local [--process ss]
"""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

from coquel import measure as M  # noqa: E402
from coquel import vco_measure as VM  # noqa: E402
from coquel.fit.oscillator import tuning  # noqa: E402  (the tank-only tuning runs)
from coquel.spice import Context, SpiceError  # noqa: E402

PROCESSES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
ENDS = [(-40, 1.14), (-40, 1.26), (125, 1.14), (125, 1.26)]
TARGETS = np.arange(7.68e9, 8.0e9 + 1, 5e6)
COUNT = 1 / 256                      # one tap count, as a share of the frequency
# band ratios f_mid(b) / f_mid(7) of the typical design, for choosing which bands to run
STEP_GUESS = 0.0108
RATIO = (1 + STEP_GUESS) ** (7 - np.arange(16))


BASE = None          # under signoff: the corner's context, moved to each end by Context.at


def context(proc, temp, vdd):
    tag = f"{proc}_{'m' if temp < 0 else ''}{abs(temp)}C_{vdd:.2f}V"
    if BASE is not None:
        return BASE.at(temp, vdd, os.path.join(BASE.workdir, tag))
    rc = PROCESSES[proc]
    return Context.local("tt", workdir=os.path.join(ROOT, "build", "vco_drift", tag),
                         process=proc, vdd=vdd, temp=temp, res=rc, cap=rc)


def curves_at(proc, temp, vdd, bands):
    """Tuning curves of some bands at one end, from one tank-only run of each."""
    ctx = context(proc, temp, vdd)
    found, _ = tuning(ctx, codes=list(bands))
    return {(proc, temp, vdd, b["code"]): VM.TuningCurve(b["v"], b["f_hz"]) for b in found}


def solve_v(curve, f_t, vlo, vhi):
    """Control voltage in [vlo, vhi] at which the curve makes f_t (bisection on the first
    bracketing interval of a fine scan); None when f_t is outside the curve's span there."""
    xs = np.linspace(vlo, vhi, 121)
    d = np.array([curve.freq(x) for x in xs]) - f_t
    if np.any(d == 0):
        return float(xs[np.nonzero(d == 0)[0][0]])
    k = np.nonzero(np.sign(d[:-1]) != np.sign(d[1:]))[0]
    if k.size == 0:
        return None
    a, b = xs[k[0]], xs[k[0] + 1]
    for _ in range(40):
        m = (a + b) / 2
        if np.sign(curve.freq(m) - f_t) == np.sign(curve.freq(a) - f_t):
            a = m
        else:
            b = m
    return (a + b) / 2


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--local", action="store_true", help="design run from circuits/ (default: under signoff)")
    ap.add_argument("--process", choices=sorted(PROCESSES), action="append",
                    help="with --local; default all three")
    a = ap.parse_args()
    global BASE
    workers = 2
    if a.local:
        procs = a.process or ["tt", "ss", "ff"]
        out_dir = os.path.join(ROOT, "build", "vco_drift")
    else:
        if a.process:
            sys.exit("vco_drift.py: --process is for design runs (--local) only")
        try:
            BASE = Context.from_env()
        except SpiceError as e:
            print(f"vco_drift: FAILED: {e}", file=sys.stderr)
            sys.exit(1)
        proc = os.environ.get("SIGNOFF_PROCESS", "")
        if proc not in PROCESSES:
            print(f"vco_drift: FAILED: SIGNOFF_PROCESS is {proc!r}, not one of {sorted(PROCESSES)}", file=sys.stderr)
            sys.exit(1)
        procs, workers, out_dir = [proc], 1, BASE.workdir
    t0 = time.time()
    failures = []
    rows = []
    os.makedirs(out_dir, exist_ok=True)
    summary = {}
    for proc in procs:
        curves = {}
        # first pass: band 7 at each end
        with ThreadPoolExecutor(workers) as ex:
            for found in ex.map(lambda end: curves_at(proc, end[0], end[1], [7]), ENDS):
                curves.update(found)
        need = set()
        for t, v in ENDS:
            f7 = curves[(proc, t, v, 7)].freq(v / 2)
            fm = f7 * RATIO
            for b in range(16):
                if 7.68e9 * (1 - 1.6 * STEP_GUESS) <= fm[b] <= 8.0e9 * (1 + 1.6 * STEP_GUESS):
                    need.add(b)
        # neighbours give each kept band its step at mid-rail
        run = sorted({n for b in need for n in (b - 1, b, b + 1) if 0 <= n <= 15})
        jobs = [(t, v, [b for b in run if (proc, t, v, b) not in curves]) for t, v in ENDS]
        try:
            with ThreadPoolExecutor(workers) as ex:
                for found in ex.map(lambda job: curves_at(proc, *job), jobs):
                    curves.update(found)
        except (SpiceError, M.MeasureError) as e:
            failures.append(f"{proc}: {e}")
            continue
        worst_v, worst_s, worst_where, worst_v_where = np.inf, np.inf, None, None
        pull_max, drift_max = 0.0, 0.0
        for b in sorted(need):
            for t, v in ENDS:
                c = curves[(proc, t, v, b)]
                fmid = [curves[(proc, t, v, n)].freq(v / 2) for n in run]
                steps = VM.band_steps(fmid)
                step = steps[run.index(b)]
                for t2, v2 in ENDS:
                    if (t2, v2) == (t, v):
                        continue
                    drift = abs(curves[(proc, t2, v2, b)].freq(v2 / 2) - c.freq(v / 2)) / step
                    drift_max = max(drift_max, drift)
        for tA, vA in ENDS:
            fA = {b: curves[(proc, tA, vA, b)].freq(vA / 2) for b in run}
            for f_t in TARGETS:
                dist = {b: abs(fA[b] / f_t - 1) / COUNT for b in run}
                best = min(dist.values())
                kept = [b for b in run if dist[b] <= best + 1.0]
                if not kept:
                    failures.append(f"{proc}: no band near {f_t / 1e9:.3f} GHz at {tA} C {vA} V")
                    continue
                for tB, vB in ENDS:
                    if (tB, vB) == (tA, vA):
                        continue
                    fmidB = [curves[(proc, tB, vB, n)].freq(vB / 2) for n in run]
                    stepsB = VM.band_steps(fmidB)
                    for b in kept:
                        c = curves[(proc, tB, vB, b)]
                        step = stepsB[run.index(b)]
                        lo, hi = 0.3, vB - 0.3
                        f_lo, f_hi, f_mid = c.freq(lo), c.freq(hi), c.freq(vB / 2)
                        m_steps = min(f_hi - f_t, f_t - f_lo) / step
                        pull = abs(f_t - f_mid) / step
                        pull_max = max(pull_max, pull)
                        vsol = solve_v(c, f_t, lo, hi)
                        m_v = min(vsol - lo, hi - vsol) if vsol is not None else -np.inf
                        rows.append((proc, tA, vA, tB, vB, f_t, b, vsol if vsol is not None else float("nan"), m_v, m_steps, pull))
                        if m_steps < worst_s:
                            worst_s, worst_where = m_steps, (tA, vA, tB, vB, f_t, b)
                        if m_v < worst_v:
                            worst_v, worst_v_where = m_v, (tA, vA, tB, vB, f_t, b)
        summary[proc] = (worst_s, worst_v, worst_where, worst_v_where, pull_max, drift_max, sorted(need))
    with open(os.path.join(out_dir, "drift.csv"), "w") as f:
        f.write("process,temp_a,vdd_a,temp_b,vdd_b,target_hz,band,v_at_b,margin_v,margin_steps,pull_steps\n")
        for r in rows:
            f.write(",".join(f"{x:.6g}" if isinstance(x, float) else str(x) for x in r) + "\n")
    for proc, (ws, wv, where, where_v, pull, drift, need) in summary.items():
        sfx = f"_{proc}" if a.local else ""
        if not np.isfinite(ws):
            failures.append(f"{proc}: no margin was found")
            continue
        print(f"margin_min_steps{sfx} = {ws:.4g}")
        if np.isfinite(wv):
            print(f"margin_min_v{sfx} = {wv:.4g}")
        else:   # some target lies outside the window: margin_min_steps is negative too
            print(f"# {proc}: some target is outside the control window at the other end")
        print(f"pull_max_steps{sfx} = {pull:.4g}")
        print(f"mid_rail_max_steps{sfx} = {drift:.4g}")
        print(f"covered{sfx} = {int(ws >= 0)}")
        for what, w in (("in steps", where), ("in volts", where_v)):
            tA, vA, tB, vB, f_t, b = w
            print(f"# {proc}: bands {need}; worst {what}: band {b}, target {f_t / 1e9:.3f} GHz, "
                  f"chosen at {tA} C {vA} V, run at {tB} C {vB} V")
    print(f"bench_wall_s = {time.time() - t0:.1f}")
    if failures:
        for f in failures:
            print(f"# FAILED {f}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
