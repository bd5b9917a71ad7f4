#!/usr/bin/env python3
"""Reference spur bench

    benches/spur.py                  # under signoff: SIGNOFF_HEADER / _NETLIST / _DIR
    benches/spur.py --local slow     # design run from circuits/ at a named corner
"""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from coquel import measure as M  # noqa: E402
from coquel import spur as S  # noqa: E402
from coquel.fit import loop  # noqa: E402
from coquel.fit.netlist import bits, control_seen, instance, probe_nodes, varactor_probes  # noqa: E402
from coquel.fit.oscillator import expected_shift, kvco, oscillator, per_cycle, smooth_curve  # noqa: E402
from coquel.fit.pump import PFD_STEP, edge_pairs, pfd_lock, pump_in_lock  # noqa: E402
from coquel.loop_model import WINDOW_CYCLES, search_outcomes  # noqa: E402
from coquel.spice import Context, SpiceError  # noqa: E402

CELLS = ["bias", "ota", "vco_core", "vco_bank", "coil", "div2_cml", "out_buf", "ref_buf", "pfd", "cp", "lpf", "vwin"]
N_DIV = 32
TARGETS = (7.68e9, 8.0e9)

# the oscillator's short staircase about mid-rail
STAIR_SETTLE = 1.3e-9
STAIR_LEGS = (0.5e-9, 0.5e-9, 0.8e-9)
STAIR_HALF = 0.33
STAIR_FROM = 1.0e-9
KVCO_TREND_TOL = 0.03

# the zero-charge phase
PHASE_RUNS = 6
PHASE_RERUN = 10e-12
PFD_CYCLES = (8, 6, 4)          # pfd_lock's two parts and the cycles read: within 0.1 ps of (10, 8, 4)

# the ripple run
SETTLE_TAUS = 4                 # the .ic start is the lock point: only the ripple's shape on C2 settles
READ_CYCLES = 4
RIPPLE_MOVE_MAX = 0.10
TMAX = 5e-12


def log(msg):
    print(msg, file=sys.stderr, flush=True)


# ---- oscillator gain near mid-rail ----------------------------------------------------------

def staircase_curves(ctx, net, codes):
    """Tuning curves of some bands over mid-rail +- STAIR_HALF: the control starts at the
    top, waits for the swing, then steps down in three equal steps. {code: band}."""
    vdd, vmid = ctx.vdd, ctx.vdd / 2
    probes = varactor_probes(net)
    with open(ctx.header) as f:
        f_max = 1.12 * 8.7e9 * expected_shift(f.read())
    tstep = 1 / (50 * f_max)
    level = vmid + STAIR_HALF
    steps, t = [f"0 {level:.4g}"], STAIR_SETTLE
    for leg in STAIR_LEGS:
        new = level - 2 * STAIR_HALF / len(STAIR_LEGS)
        steps.append(f"{t:.4g} {level:.4g} {t + 30e-12:.4g} {new:.4g}")
        t, level = t + leg, new
    tstop = t
    nodes = ["v(tankp)", "v(tankn)"] + probe_nodes(probes)
    runs = []
    for code in codes:
        runs += [f"alter vb{k} dc = {b * vdd}" for k, b in enumerate(bits(code))]
        runs += [f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}", f"wrdata stair{code}.txt {' '.join(nodes)}",
                 "destroy all", "reset"]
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
.options method=trap
.save {" ".join(nodes)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
"""
    name = "spur_vco_" + "_".join(map(str, codes))
    d = ctx.run(name, ctx.deck(f"oscillator near mid-rail, bands {codes}, corner {ctx.corner}", body),
                outputs=tuple(f"stair{c}.txt" for c in codes))
    out = {}
    for code in codes:
        data = M.read_wrdata(os.path.join(d, f"stair{code}.txt"), names=nodes)
        t = data["time"]
        us, fs = per_cycle(t, data["v(tankp)"] - data["v(tankn)"], control_seen(data, probes), STAIR_FROM, t[-1])
        v, f, _ = smooth_curve(us, fs)
        if np.any(np.diff(f) <= 0):
            raise M.MeasureError(f"band {code}: the frequency does not rise with the control near mid-rail")
        if not v[0] < vmid < v[-1]:
            raise M.MeasureError(f"band {code}: the staircase read {v[0]:.3f}..{v[-1]:.3f} V, not across mid-rail")
        out[code] = {"code": code, "v": v.tolist(), "f_hz": f.tolist()}
    return out, ctx.last_wall


class Bands:
    """Tuning curves run when first asked for, one ngspice run a band."""

    def __init__(self, ctx, net):
        self.ctx, self.net, self.curves, self.wall = ctx, net, {}, 0.0

    def __getitem__(self, code):
        if code not in self.curves:
            got, wall = staircase_curves(self.ctx, self.net, [code])
            self.curves.update(got)
            self.wall += wall
            log(f"# spur: band {code} at mid-rail {self.f_mid(code) / 1e9:.4f} GHz")
        return self.curves[code]

    def f_mid(self, code):
        b = self[code]
        return float(np.interp(self.ctx.vdd / 2, b["v"], b["f_hz"]))


class Counts:
    """The band search's window count of each code for one target."""

    def __init__(self, bands, target):
        self.bands, self.target = bands, target

    def __getitem__(self, code):
        return WINDOW_CYCLES * self.bands.f_mid(code) / self.target


def worst_gain(ctx, net):
    """The largest Kvco over the bands that the search can keep for targets up to 8.0
    GHz, at the control voltages where they lock. Returns (point, bands)."""
    bands = Bands(ctx, net)
    lo, hi = TARGETS
    top = search_outcomes(Counts(bands, hi))
    candidates = sorted(top | {c + 1 for c in top if c < 15})
    for c in candidates:
        bands[c]
    f_mid = {c: bands.f_mid(c) for c in bands.curves}
    points = []
    for c in candidates:
        span = S.choice_span(f_mid, c, lo, hi, hi / WINDOW_CYCLES)
        if span is None:
            continue
        b = bands[c]
        v_lo, v_hi = 0.3, ctx.vdd - 0.3
        f_lo = max(span[0], float(np.interp(v_lo, b["v"], b["f_hz"])))
        f_hi = min(span[1], float(np.interp(v_hi, b["v"], b["f_hz"])))
        if (f_lo < b["f_hz"][0] and b["v"][0] > v_lo) or (f_hi > b["f_hz"][-1] and b["v"][-1] < v_hi):
            raise M.MeasureError(f"band {c}: the staircase ({b['v'][0]:.3f}..{b['v'][-1]:.3f} V) does not reach "
                                 f"every target it can be chosen for ({span[0] / 1e9:.4f}..{span[1] / 1e9:.4f} GHz)")
        if f_lo > f_hi:
            continue
        for target in np.linspace(f_lo, f_hi, 17):
            v = float(np.interp(target, b["f_hz"], b["v"]))
            points.append({"band": c, "target": float(target), "v": v, "kvco": kvco(b, v)})
    worst = S.worst_kvco(points)

    # bands the search did not need must not be steeper than those it chose from
    vmid = ctx.vdd / 2
    peaks = {c: max(kvco(bands[c], v) for v in np.linspace(vmid - 0.15, vmid + 0.15, 7)) for c in bands.curves}
    codes = sorted(peaks)
    for a, b in zip(codes, codes[1:]):
        if peaks[b] > peaks[a] * (1 + KVCO_TREND_TOL):
            raise M.MeasureError(f"Kvco rises from band {a} ({peaks[a] / 1e6:.0f} MHz/V) to band {b} "
                                 f"({peaks[b] / 1e6:.0f} MHz/V): the bands below 8.0 GHz would all need a run")
    log("# spur: Kvco near mid-rail " + ", ".join(f"band {c} {peaks[c] / 1e6:.0f}" for c in codes) + " MHz/V")
    return worst, bands


# ---- the pfd, pump and filter in lock ------------------------------------------------------------

def ripple_deck(net, vdd, code, vlock, fref, fb_delay, t0, tstop):
    per = 1 / fref
    pw = per / 2 - 30e-12
    fb_source = f"""vf sf 0 PULSE(0 {vdd} {t0 + fb_delay:.6g} 30p 30p {pw:.6g} {per:.6g})
rf sf fin 50"""
    return pump_in_lock(net, vdd, code, per, t0, fb_source) + f""".ic v(vc)={vlock:.6f} v(xlpf.z)={vlock:.6f} v(gc)={vlock:.6f}
.options method=trap gminsteps=0 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {tstop:.6g} 0 {TMAX:.3g}
wrdata ripple.txt v(vc) v(ref) v(fb) v(qi)
.endc
"""


def filter_values(ctx, net):
    """R, C1 and C2 of the loop filter at this corner from its impedance (.ac of the lpf
    cell alone). Returns ({r_ohm, c1_f, c2_f}, wall)."""
    body = f"""
iz 0 z dc 0 ac 1
{instance(net, "lpf", "xlpf", dict(vctrl="z", vss="0"))}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1e4 1e10
wrdata zf.txt real(v(z)) imag(v(z))
.endc
"""
    d = ctx.run("spur_filter", ctx.deck(f"loop filter, corner {ctx.corner}", body), outputs=("zf.txt",))
    zf = M.read_wrdata(os.path.join(d, "zf.txt"), names=["real(v(z))", "imag(v(z))"])
    r, c1, c2 = loop.filter_values(zf["frequency"], zf["real(v(z))"] + 1j * zf["imag(v(z))"])
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2}, ctx.last_wall


def source_delay(lock, center):
    """fb's source delay after ref's that puts the buffered edges at the pump's zero net
    charge. Both edges pass through like buffers, so the source's delay maps one to one
    onto the buffered phase, less the skew that pfd_lock read about its centre."""
    p0, p1 = lock["phases"]
    if not p1 > p0:
        raise M.MeasureError("the buffered fb edge did not move with its source")
    return lock["offset_s"] - skew(lock, center)


def skew(lock, center):
    """The buffered fb edge's phase less its source's delay, about pfd_lock's centre."""
    p0, p1 = lock["phases"]
    return (p0 + p1) / 2 - center


def bracket(points):
    """The zero of net charge against fb's source delay between the nearest pair of
    points (delay, charge) that bracket it, charge rising with the delay; None when no
    pair does. Returns (delay, width of the bracket)."""
    below = [p for p in points if p[1] < 0]
    above = [p for p in points if p[1] >= 0]
    if not below or not above:
        return None
    a = max(below, key=lambda p: p[0])
    b = min(above, key=lambda p: p[0])
    if not b[0] > a[0]:
        raise M.MeasureError(f"the net charge falls as fb comes later, between {a[0] * 1e12:.1f} and "
                             f"{b[0] * 1e12:.1f} ps")
    return a[0] + (b[0] - a[0]) * (0 - a[1]) / (b[1] - a[1]), b[0] - a[0]


def zero_charge_delay(ctx, code, vlock, fref):
    """fb's source delay for zero net charge: pfd_lock about zero, then about each new
    estimate while the last lies more than PHASE_RERUN from its centre. The charge is
    linear in the phase only near a run's centre, so once the points taken bracket the
    zero, the next centre comes from the nearest bracket. Returns (delay, the static
    offset t(fb) - t(ref) at the pfd that the delay gives, wall)."""
    center, wall, points = 0.0, 0.0, []
    for _ in range(PHASE_RUNS):
        lock = pfd_lock(ctx, code, vlock, fref, center=center, cycles=PFD_CYCLES, rising=False)
        wall += lock["wall"]
        points += [(center - PFD_STEP, lock["charges"][0]), (center + PFD_STEP, lock["charges"][1])]
        if not lock["gain_a"] > 0:
            # the charge dips between this run's two points (seen under mismatch within
            # ~10 ps of zero): step two PFD_STEPs towards the side that the charge's sign
            # asks for, unless the points taken already bracket the zero
            log(f"# spur: about {center * 1e12:+.1f} ps the net charge falls as fb comes later "
                f"({lock['charges'][0] * 1e15:+.2f}, {lock['charges'][1] * 1e15:+.2f} fC)")
            found = bracket(points)
            if found is not None and found[1] <= 2 * PHASE_RERUN:
                log(f"# spur: zero net charge bracketed within {found[1] * 1e12:.1f} ps at {found[0] * 1e12:+.2f} ps")
                return found[0], found[0] + skew(lock, center), wall
            center += (2 * PFD_STEP) * (1 if sum(lock["charges"]) < 0 else -1)
            continue
        delay = source_delay(lock, center)
        log(f"# spur: about {center * 1e12:+.1f} ps, zero net charge with fb {lock['offset_s'] * 1e12:+.2f} ps "
            f"after ref (source {delay * 1e12:+.2f} ps)")
        if abs(delay - center) <= PHASE_RERUN:
            return delay, lock["offset_s"], wall
        found = bracket(points)
        if found is not None and found[1] <= 2 * PHASE_RERUN:
            log(f"# spur: zero net charge bracketed within {found[1] * 1e12:.1f} ps at {found[0] * 1e12:+.2f} ps")
            return found[0], found[0] + skew(lock, center), wall
        center = found[0] if found is not None else delay
    raise M.MeasureError(f"no zero-charge phase after {PHASE_RUNS} runs of the pfd and pump")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--local", metavar="CORNER", help="design run from circuits/ at a named corner or crossing")
    ap.add_argument("--cycles", type=int, help="design runs only: reference cycles of settling in place of the filter's own")
    a = ap.parse_args()
    t_start = time.time()
    try:
        if a.local:
            ctx = Context.local(a.local, workdir=os.path.join(ROOT, "build", "spur", a.local), cells=CELLS)
        elif a.cycles:
            raise SpiceError("--cycles is for design runs (--local)")
        else:
            ctx = Context.from_env()
        with open(ctx.netlist) as f:
            net = f.read()
        vdd = ctx.vdd
        log(f"# spur: corner {ctx.corner}")

        # find the steepest band and its lock point
        worst, bands = worst_gain(ctx, net)
        code, vlock, target = worst["band"], worst["v"], worst["target"]
        fref = target / N_DIV
        log(f"# spur: band {code} locks {target / 1e9:.4f} GHz at {vlock:.4f} V, Kvco {worst['kvco'] / 1e6:.1f} MHz/V")

        # read the filter at this corner
        rc, wall_rc = filter_values(ctx, net)
        tau = rc["r_ohm"] * rc["c1_f"] * rc["c2_f"] / (rc["c1_f"] + rc["c2_f"])
        log(f"# spur: R {rc['r_ohm'] / 1e3:.3f} kOhm, C1 {rc['c1_f'] * 1e12:.2f} pF, C2 {rc['c2_f'] * 1e12:.3f} pF, "
            f"tau {tau * 1e9:.2f} ns")

        # find fb's phase for zero net charge
        delay, offset, wall_lock = zero_charge_delay(ctx, code, vlock, fref)

        # run the loop's lock point with the filter free
        per = 1 / fref
        t0 = 1e-9
        settle = a.cycles if a.cycles else int(np.ceil(SETTLE_TAUS * tau / per))
        t_read = t0 + settle * per - 0.5e-9
        tstop = t_read + READ_CYCLES * per + 0.2e-9
        log(f"# spur: {settle} cycles to settle ({SETTLE_TAUS} tau), {READ_CYCLES} read, {tstop * 1e9:.1f} ns")
        text = ctx.deck(f"pfd, pump and filter in lock, band {code}, corner {ctx.corner}",
                        ripple_deck(net, vdd, code, vlock, fref, delay, t0, tstop))
        d = ctx.run("spur_ripple", text, outputs=("ripple.txt",))
        wall_ripple = ctx.last_wall
        data = M.read_wrdata(os.path.join(d, "ripple.txt"), names=["v(vc)", "v(ref)", "v(fb)", "v(qi)"])
        t, vc = data["time"], data["v(vc)"]

        # read the ripple, then each half of the window alone
        a1, slope, mean = S.fref_ripple(t, vc, fref, t_read, READ_CYCLES)
        half = READ_CYCLES // 2
        a_first, _, _ = S.fref_ripple(t, vc, fref, t_read, half)
        a_last, _, _ = S.fref_ripple(t, vc, fref, t_read + half * per, half)
        move = abs(a_last - a_first) / a1
        ref_edges = M.crossings(t, data["v(ref)"], vdd / 2, "rising")
        fb_edges = M.crossings(t, data["v(fb)"], vdd / 2, "rising")
        r = ref_edges[(ref_edges > t_read) & (ref_edges < t_read + READ_CYCLES * per)]
        phase = float(np.mean(edge_pairs(r, fb_edges, per)))
        spur = S.ref_spur_dbc(worst["kvco"], a1, fref)

        print(f"kvco_mhz_per_v = {worst['kvco'] / 1e6:.6g}")
        print(f"spur_band = {code}")
        print(f"lock_target_ghz = {target / 1e9:.6g}")
        print(f"lock_vctrl_v = {vlock:.6g}")
        print(f"static_offset_ps = {offset * 1e12:.6g}")
        print(f"fb_source_delay_ps = {delay * 1e12:.6g}")
        print(f"fb_phase_ps = {phase * 1e12:.6g}")
        print(f"filter_tau_ns = {tau * 1e9:.6g}")
        print(f"settle_cycles = {settle}")
        print(f"vctrl_mean_v = {mean:.6g}")
        print(f"vctrl_drift_mv_per_us = {slope * 1e-3:.6g}")
        print(f"ripple_first_half_uv = {a_first * 1e6:.6g}")
        print(f"ripple_last_half_uv = {a_last * 1e6:.6g}")
        print(f"ripple_move_pct = {100 * move:.6g}")
        print(f"drift_ripple_bound_uv = {abs(slope) * per / np.pi * 1e6:.6g}")
        print(f"ripple_fref_uv = {a1 * 1e6:.6g}")
        print(f"ref_spur_dbc = {spur:.6g}")
        print(f"wall_vco_s = {bands.wall:.4g}")
        print(f"wall_lock_s = {wall_lock + wall_rc:.4g}")
        print(f"wall_ripple_s = {wall_ripple:.4g}")
        if move > RIPPLE_MOVE_MAX:
            raise M.MeasureError(f"the ripple still moves by {100 * move:.1f} % between the two halves of the window")
    except (SpiceError, M.MeasureError, OSError) as e:
        print(f"# FAILED spur: {e}", file=sys.stderr)
        print(f"bench_wall_s = {time.time() - t_start:.6g}")
        sys.exit(1)
    print(f"bench_wall_s = {time.time() - t_start:.6g}")


if __name__ == "__main__":
    main()
