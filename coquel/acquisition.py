"""Acquisition on transistors"""
import math
import os
import time

import numpy as np

from coquel import closed_loop as cl
from coquel import measure as m
from coquel.event_loop import pull_in, relock_times
from coquel.spice import SpiceError

FREF_AT = {"slow": 250e6, "fast": 240e6}   # the ends where the band's leftover pull is largest
FREF_RANGE = (240e6, 250e6)
AFTER_RELEASE = 1.5e-6      # a lock must start within this time of the pfd's release
RELEASE_DELAY = 0.5e-9      # hold and pfd_rstb follow a reference edge, as the logic's outputs do
WINDOW = 0.3                # vctrl window: WINDOW to vdd - WINDOW
TIMEOUT = 8 * 3600
SAVED = ["time", "v(xpll.refb)", "v(xpll.fb)", "v(xpll.vctrl)", "v(pfd_rstb)", "v(hold)"]


# ---- the deck ----

def release_time(fref, t_settle=cl.T_SETTLE):
    """hold and pfd_rstb change this long after the first reference edge past the free run."""
    k = math.ceil(t_settle * fref - 1e-9)
    return k / fref + RELEASE_DELAY


def run_end(t_release, fref, max_time=None):
    """The transient's end: 1.5 us after the release and the cycles that show a lock
    started then holding, or max_time if that comes first (design runs)."""
    end = t_release + AFTER_RELEASE + (cl.HELD + 1) / fref + cl.END_MARGIN
    return end if max_time is None else min(end, max_time)


def control_text():
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
                      f"wrdata acquire.txt {' '.join(SAVED[1:])}", ".endc"]) + "\n"


def deck_text(ctx, code, fref, t_release, tstop):
    """tb_loop.sp from the handover: the band's code, vctrl from vmid with hold high, a
    fixed reference, then hold and pfd_rstb released together at t_release."""
    params = dict(cl.bits(code), vpre=f"{ctx.vdd / 2:.6f}", fref=f"{fref:.6e}", tdref="0",
                  trel=f"{t_release:.6e}")
    replace = {
        "vhold": "vhold hold_s 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)",
        ".save": ".save " + " ".join(SAVED[1:]),
    }
    net = cl.netlist_text(ctx, params, tstop, replace=replace)
    return f"{net}\n{control_text()}.end\n"


# ---- the readout ----

def nearest_errors(ref_edges, fb_edges, period):
    """t(fb) - t(ref) of each fb edge against its nearest reference edge, and that edge's
    index. Errors wrap at half a period, as the loop slips while it pulls in."""
    r = np.asarray(ref_edges, dtype=float)
    f = np.asarray(fb_edges, dtype=float)
    if r.ndim != 1 or f.ndim != 1 or r.size < 2 or f.size < 1:
        raise m.MeasureError(f"too few edges: {r.size} reference, {f.size} feedback")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(f))):
        raise m.MeasureError("NaN in the edge times")
    if np.any(np.diff(r) <= 0) or np.any(np.diff(f) <= 0):
        raise m.MeasureError("edge times are not increasing")
    if f[0] < r[0] - period / 2 or f[-1] > r[-1] + period / 2:
        raise m.MeasureError("a feedback edge lies outside the reference edges")
    index = np.argmin(np.abs(f[:, None] - r[None, :]), axis=1)
    return f - r[index], index


def first_lock(errors, tol=cl.TOL, held=cl.HELD):
    """1-based cycle that starts the first run of `held` cycles within tol, or None.

    Each prefix of the run is judged as the loop bench judges its own run: settled from
    measure.settle_cycles, and held for `held` cycles to the prefix's end."""
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)):
        raise m.MeasureError("the time errors must be a 1-D array without NaN")
    for n in range(max(held, 2), e.size + 1):
        settle = m.settle_cycles(e[:n], tol)
        if settle <= n - held + 1:
            return settle
    return None


def first_zero_crossing(errors, period):
    """0-based index of the first cycle past the error's first change of sign, or None.

    A jump of half a period or more is a wrap of the error, not a crossing."""
    e = np.asarray(errors, dtype=float)
    for i in range(1, e.size):
        if (e[i - 1] * e[i] < 0 or e[i] == 0) and abs(e[i] - e[i - 1]) < period / 2:
            return i
    return None


def cycle_means(t, v, edges):
    """Mean of v over each interval between consecutive edges."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or np.any(np.diff(t) < 0) or not np.all(np.isfinite(v)):
        raise m.MeasureError("time and vctrl must be 1-D, of one length, in time order")
    if edges.size < 2 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise m.MeasureError("the cycles lie outside the data")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    at = np.interp(edges, t, area)
    return np.diff(at) / np.diff(edges)


def judge(data, t_release, fref, vdd, limit=AFTER_RELEASE):
    """The acquisition after the release, judged as if the run had stopped once the lock
    had held (or at its end), and the largest error over the rest of the run."""
    for name in SAVED:
        if name not in data:
            raise m.MeasureError(f"no column {name!r} in the run's data")
    t = data["time"]
    period = 1 / fref
    half = vdd / 2

    # check the handover that the deck was given
    rise = m.crossings(t, data["v(pfd_rstb)"], half, "rising")
    fall = m.crossings(t, data["v(hold)"], half, "falling")
    if rise.size != 1 or abs(rise[0] - t_release) > 0.2e-9:
        raise m.MeasureError(f"the pfd's release is not where the deck put it ({t_release:.4g} s)")
    if fall.size != 1 or abs(fall[0] - t_release) > 0.2e-9:
        raise m.MeasureError(f"hold does not fall with the pfd's release ({t_release:.4g} s)")
    release = float(rise[0])

    # read the fixed reference's edges through the buffer
    refs = m.crossings(t, data["v(xpll.refb)"], half, "rising")
    refs = refs[refs > release - 4 * period]
    if refs.size < 4 or not np.allclose(np.diff(refs), period, rtol=0.01, atol=0):
        raise m.MeasureError(f"the buffered reference is not a steady {fref / 1e6:.3f} MHz after the release")

    # measure the free run's frequency against 32 fref on fb
    fbs = m.crossings(t, data["v(xpll.fb)"], half, "rising")
    free = fbs[(fbs < release) & (fbs > release - 20 * period)]
    if free.size < 10:
        raise m.MeasureError(f"{free.size} fb edges in the free run's last 20 reference periods; need 10")
    f_free = (free.size - 1) / (free[-1] - free[0])

    # pair each fb edge after the release with its nearest reference edge
    after = fbs[(fbs > release) & (fbs <= refs[-1] + period / 2)]
    if after.size < 2:
        raise m.MeasureError(f"{after.size} fb edges after the release")
    gaps = np.diff(after)
    if gaps.size and not np.all(np.abs(gaps / period - 1) < 0.1):
        worst = gaps[np.argmax(np.abs(gaps / period - 1))]
        raise m.MeasureError(f"fb edges {worst * 1e9:.3f} ns apart after the release: an extra edge or a missed one")
    errors, index = nearest_errors(refs, after, period)
    lock = first_lock(errors)
    locked = lock is not None and after[lock - 1] - release <= limit
    judged = lock - 1 + cl.HELD if lock is not None else errors.size

    # check that the held run has one fb edge to each reference edge
    if lock is not None:
        held = slice(lock - 1, judged)
        inside = refs[(refs >= after[held][0] - period / 2) & (refs < after[held][-1] + period / 2)]
        _, check = m.time_errors(inside, fbs)
        if check.size != cl.HELD or not np.allclose(check, errors[held], atol=1e-15):
            raise m.MeasureError("the held cycles do not pair one fb edge to each reference edge")

    # judge the overshoot and vctrl up to the end of the held run
    zero = first_zero_crossing(errors[:judged], period)
    t_end = min(after[judged - 1] + period / 2, t[-1])
    span = refs[(refs >= release) & (refs <= t_end)]
    means = cycle_means(t, data["v(xpll.vctrl)"], span)
    during = (t >= release) & (t <= t_end)
    vctrl = data["v(xpll.vctrl)"][during]
    return {
        "release_s": release, "fref_hz": fref, "period_s": period,
        "free_run_ppm": (f_free / fref - 1) * 1e6,
        "fb_s": after - release, "errors_s": errors, "ref_index": index,
        "lock_cycle": lock, "locked": bool(locked),
        "lock_s": after[lock - 1] - release if lock is not None else None,
        "judged": judged, "run_s": t[-1] - release,
        "first_error_s": float(errors[0]), "last_error_s": float(errors[judged - 1]),
        "last_vctrl_v": float(means[-1]),
        "after_lock_max_s": float(np.max(np.abs(errors[judged:]))) if lock is not None and judged < errors.size
        else None,
        "zero_cycle": None if zero is None else zero + 1,
        "overshoot_s": None if zero is None else float(np.max(np.abs(errors[zero:judged]))),
        "vctrl_mean_min_v": float(means.min()), "vctrl_mean_max_v": float(means.max()),
        "vctrl_min_v": float(vctrl.min()), "vctrl_max_v": float(vctrl.max()),
        "inside_window": bool(means.min() >= WINDOW and means.max() <= vdd - WINDOW),
    }


def run(ctx, code, fref, max_time=None, log=None):
    """The transistor loop from the handover, one transient to its end, judged afterwards.
    Returns (data, result, the run's end, wall)."""
    t_release = release_time(fref)
    tstop = run_end(t_release, fref, max_time)
    if tstop <= t_release + (cl.HELD + 1) / fref:
        raise SpiceError(f"a run to {tstop:.4g} s cannot show a lock after the release at {t_release:.4g} s")
    t0 = time.time()

    def progress(t_sim):
        if log and t_sim is not None:
            log(f"# acquire: {t_sim * 1e9:.1f} of {tstop * 1e9:.0f} ns simulated, {time.time() - t0:.0f} s")

    folder = ctx.run("acquire", deck_text(ctx, code, fref, t_release, tstop), timeout=TIMEOUT,
                     outputs=("acquire.txt",), progress=progress)
    wall = time.time() - t0
    data = m.read_wrdata(os.path.join(folder, "acquire.txt"), SAVED)
    if abs(data["time"][-1] - tstop) > cl.STEP:
        raise m.MeasureError(f"the run's data end at {data['time'][-1]:.6g} s, not at {tstop:.6g} s")
    return data, judge(data, t_release, fref, ctx.vdd), tstop, wall


# ---- the model at the same band and reference ----

def model_relock(params, code, fref):
    """The model's relock at this band and reference, timed from wake and from its own
    pfd release, with the lock of the transistor run's criterion on its trajectory."""
    r = relock_times(params, code, fref_hz=fref)
    lock = first_lock(r["errors_s"]) if r["errors_s"].size else None
    r["lock_from_release_s"] = float(r["fb_s"][lock - 1]) if lock is not None else math.inf
    return r


def model_same_start(params, code, res):
    """The model from the transistor run's own first error and free-run offset, judged as
    the transistor run is; its times from the transistor run's release, the two aligned at
    their first fb edge."""
    period = res["period_s"]
    fb, errors = pull_in(params, code, res["first_error_s"], res["fref_hz"], res["free_run_ppm"] * 1e-6,
                         AFTER_RELEASE + (cl.HELD + 2) * period)
    fb = fb - fb[0] + res["fb_s"][0]
    lock = first_lock(errors)
    return {"fb_s": fb, "errors_s": errors, "lock_cycle": lock,
            "lock_s": float(fb[lock - 1]) if lock is not None else math.inf}


# ---- the picture ----

def plot(path, data, res, model, corner, code, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    after = data["time"] >= res["release_s"]
    a1.plot((data["time"][after] - res["release_s"]) * 1e9, data["v(xpll.vctrl)"][after], lw=0.5)
    for level in (WINDOW, vdd - WINDOW):
        a1.axhline(level, color="0.5", lw=0.6, ls="--")
    a1.set_ylabel("vctrl (V)")
    a1.set_title(f"Acquisition from the handover, corner {corner}, band {code}, "
                 f"{res['fref_hz'] / 1e6:.1f} MHz (schematic, extracted bank)", fontsize=8)
    a2.plot(res["fb_s"] * 1e9, res["errors_s"] * 1e12, ".-", ms=2, lw=0.6, label="transistors")
    if model is not None:
        keep = model["fb_s"] <= res["fb_s"][-1]
        a2.plot(model["fb_s"][keep] * 1e9, model["errors_s"][keep] * 1e12, lw=0.8,
                label="model from the same first error and offset")
    if res["lock_s"] is not None:
        a2.axvline(res["lock_s"] * 1e9, color="0.3", lw=0.6, ls=":")
    a2.axhspan(-cl.TOL * 1e12, cl.TOL * 1e12, color="0.9")
    a2.set_ylabel("t(fb) - t(ref) (ps)")
    a2.set_xlabel("time from the pfd's release (ns)")
    a2.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
