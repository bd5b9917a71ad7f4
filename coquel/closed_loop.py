"""Closed loop on transistors"""
import os
import re
import time

import numpy as np

from coquel import measure as m
from coquel.event_loop import phase_step
from coquel.fit.netlist import TAP_DIV
from coquel.fit.oscillator import tuning
from coquel.loop_model import band_search
from coquel.spice import CELLS, SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "tb_loop.sp")
FREF = 245e6           # nominal reference; the run's own follows the settled oscillator
FREF_RANGE = (240e6, 250e6)
N = 32
LATE = 100e-12         # the divider's edge this much after the reference's at release
TOL = 20e-12           # lock: |time error| within 20 ps
HELD = 20              # cycles the error must then stay within TOL
CYCLES = 36            # reference cycles of closed loop
T_SETTLE = 60e-9       # free run before release: swing, tail bias, varactor wells and vctrl settle
TANK_CYCLES = 64       # oscillator cycles that give the settled period
EDGE_HALF = 15e-12     # the reference source's 30 ps edge reaches half swing this late
STEP = 2.5e-12         # 1/50 of the fastest VCO period (8.0 GHz)
POWER_CYCLES = 20
END_MARGIN = 0.25e-9   # the run goes on this far past the last judged window
SAVED = ["time", "v(refs)", "v(xpll.refb)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.tankp)",
         "v(xpll.tankn)", "i(vsup)", "v(pfd_rstb)"]


def bits(code):
    return {f"b{k}v": (code >> k) & 1 for k in range(4)}


# ---- preset: the band search's code and the control voltage for 32 fref ----

def preset(ctx, fref=FREF, log=print):
    """The code the band search keeps at mid-rail, the control voltage that makes 32 fref
    in it, and the tuning curves run on the way ({code: band})."""
    vdd, vmid = ctx.vdd, ctx.vdd / 2
    curves = {}

    def count(code):
        if code not in curves:
            bands, _ = tuning(ctx, codes=[code])
            curves[code] = bands[0]
            log(f"# preset: band {code} at mid-rail {np.interp(vmid, bands[0]['v'], bands[0]['f_hz']) / 1e9:.5f} GHz")
        f_mid = float(np.interp(vmid, curves[code]["v"], curves[code]["f_hz"]))
        return f_mid / TAP_DIV * 256 * 4 / fref

    code = band_search(count)
    count(code)
    band = curves[code]
    v = np.asarray(band["v"])
    f = np.asarray(band["f_hz"])
    inside = (v >= 0.3) & (v <= vdd - 0.3)
    target = N * fref
    if not f[inside].min() <= target <= f[inside].max():
        raise m.MeasureError(f"band {code} does not make {target / 1e9:.4f} GHz inside the control window")
    return code, float(np.interp(target, f, v)), curves


# ---- the transistor deck ----

def release_control(vdd, late, period_guess, cycles):
    """Control block: free run, then match the reference to the oscillator and release.

    The run stops at T_SETTLE with the pfd in reset, reads the oscillator's settled period,
    the divider's last edge and the reference buffer's delay, gives the reference source
    32 oscillator periods
    and a phase that puts a buffered reference edge `late` before a coming fb edge,
    releases the pfd half a nanosecond before that edge, and resumes until half a period
    after the last of `cycles` reference edges. The reference's period and phase change
    while the pfd is in reset.
    """
    half = vdd / 2
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when time = {T_SETTLE:.6e}
run

* read the oscillator's settled period and the divider's last edge
let vtank = v(xpll.tankp) - v(xpll.tankn)
meas tran tk_last when vtank=0 rise=last
let tk_to = tk_last - {(TANK_CYCLES - 0.5) / N * period_guess:.6e}
meas tran tk_first when vtank=0 rise=last to=$&tk_to
let t_fb = {N} * (tk_last - tk_first) / {TANK_CYCLES}
meas tran fb_last when v(xpll.fb)={half:.4f} rise=last
let k_next = floor(({T_SETTLE:.6e} + 1e-9 - fb_last) / t_fb) + 1
let t_ref = fb_last + k_next * t_fb - {late:.6e}

* read the reference buffer's delay
meas tran rs_last when v(refs)={half:.4f} rise=last
let rb_from = rs_last - {period_guess / 2:.6e}
meas tran rb_last when v(xpll.refb)={half:.4f} rise=last from=$&rb_from
let d_buf = rb_last - rs_last
if d_buf < 0
  let d_buf = d_buf + {period_guess:.6e}
end

* give the reference the oscillator's period and the phase, then release the pfd
let td = t_ref - d_buf - {EDGE_HALF:.3e}
let m_back = floor((td - {T_SETTLE:.6e}) / t_fb) + 1
let td = td - m_back * t_fb
let width = t_fb / 2 - 30e-12
let trel = t_ref - 0.5e-9
let trel2 = trel + 50e-12
alter @vrefs[pulse] = [ 0 {vdd:.4f} $&td 30p 30p $&width $&t_fb ]
alter @vpfdr[pwl] = [ 0 0 $&trel 0 $&trel2 {vdd:.4f} ]
echo "release_t = $&trel"
echo "ref_period = $&t_fb"

* stop once the last judged window has passed
let t_end = t_ref + {cycles - 0.5} * t_fb + {END_MARGIN:.3e}
stop when time > $&t_end
resume
wrdata loop.txt {" ".join(SAVED[1:])}
.endc
"""


def netlist_text(ctx, params, tstop, replace=None):
    """tb_loop.sp at the context's corner, up to its control block: the header and cells,
    params on the deck's own .param lines, the run to tstop. replace swaps each whole line
    that starts with a given word (an element's name or a card) for another."""
    with open(DECK) as f:
        text = f.read()
    replace = {k.lower(): v for k, v in (replace or {}).items()}
    out = [f"* Coquel closed loop, corner {ctx.corner}"]
    cell_lines = {f".include ../circuits/{c}.sp" for c in CELLS}
    netlist_done = False
    params_set, replaced = set(), set()
    lines = text.splitlines()[1:]
    for line in lines[:lines.index(".control")]:
        s = line.strip()
        word = s.split()[0].lower() if s else ""
        if word in replace:
            if word in replaced:
                raise SpiceError(f"tb_loop.sp has more than one line starting with {word}")
            out.append(replace[word])
            replaced.add(word)
            continue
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
            params_set.add(mp.group(1))
            continue
        if s.startswith(".tran "):
            out.append(f".tran {STEP:g} {tstop:.6e} 0 {STEP:g}")
            continue
        out.append(line)
    if not netlist_done:
        raise SpiceError("tb_loop.sp includes no cells")
    missing = sorted(set(params) - params_set) + sorted(set(replace) - replaced)
    if missing:
        raise SpiceError("tb_loop.sp has no line for " + ", ".join(missing))
    return "\n".join(out)


def deck_text(ctx, params, late, tstop, cycles=CYCLES):
    return netlist_text(ctx, params, tstop) + release_control(ctx.vdd, late, 1 / FREF, cycles) + ".end\n"


def logged(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise m.MeasureError(f"the loop deck printed {len(found)} {name} lines; need one")
    return float(found[0])


def run(ctx, code, vpre, late=LATE, cycles=CYCLES, log=None):
    """The transistor loop from a preset; (data, release time, reference period, wall)."""
    period = 1 / FREF
    tstop = T_SETTLE + 1e-9 + 1.02 * period * (cycles + 1.6)
    params = dict(bits(code), vpre=f"{vpre:.6f}", fref=f"{FREF:.6e}")
    t0 = time.time()

    def progress(t_sim):
        if log and t_sim is not None:
            log(f"# loop: {t_sim * 1e9:.1f} of about {tstop * 1e9:.0f} ns simulated, {time.time() - t0:.0f} s")

    d = ctx.run("closed", deck_text(ctx, params, late, tstop, cycles), timeout=3600, outputs=("loop.txt",),
                progress=progress)
    wall = time.time() - t0
    with open(os.path.join(d, "ngspice.log")) as f:
        text = f.read()
    data = m.read_wrdata(os.path.join(d, "loop.txt"), SAVED)
    ref_period = logged(text, "ref_period")
    fref = 1 / ref_period
    if not FREF_RANGE[0] <= fref <= FREF_RANGE[1]:
        raise m.MeasureError(f"the settled oscillator asks for a {fref / 1e6:.3f} MHz reference, "
                             "outside 240-250 MHz: the preset is off")
    return data, logged(text, "release_t"), ref_period, wall


def judge(data, release, period, vdd, vpre, cycles=CYCLES):
    """Time errors after release and the figures of the run."""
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
    if err.size < cycles:
        raise m.MeasureError(f"only {err.size} reference cycles measured; need {cycles}")
    err = err[:cycles]
    t_ref = t_ref[:cycles]
    settle = m.settle_cycles(err, TOL)
    if settle > err.size - HELD + 1:
        settle = err.size + 1              # not seen to hold for HELD cycles
    f_free = m.differential_frequency(t, data["v(xpll.tankp)"], data["v(xpll.tankn)"], release - 3e-9, release)
    t_end = t_ref[-1] + period / 2
    last = (t > t_end - 10 * period) & (t <= t_end)
    return {
        "t_ref": t_ref, "err": err,
        "settle_cycles": settle,
        "power_mw": 1e3 * m.average_power(t, data["i(vsup)"], vdd, t_end - POWER_CYCLES * period, t_end),
        "err_first_ps": err[0] * 1e12,
        "err_final_ps": float(np.mean(err[-10:])) * 1e12,
        "err_spread_ps": float(np.ptp(err[-10:])) * 1e12,
        "freq_err_ppm": (f_free * period / N - 1) * 1e6,
        "vctrl_shift_mv": (float(np.mean(data["v(xpll.vctrl)"][last])) - vpre) * 1e3,
        "fref_mhz": 1e-6 / period,
        "cycles_run": err.size,
    }


# ---- the model against the transistors ----

def model_step(params, code, period, err0, freq_err, cycles=CYCLES):
    """The model's time errors after the transistor run's own first error and frequency error."""
    _, err = phase_step(params, code, err0, fref_hz=1 / period, freq_error=freq_err, cycles=cycles)
    return err


def agreement_pct(err_transistor, err_model, step):
    """Largest difference of the two error trajectories over the cycles run, as a share
    of the step."""
    a, b = np.asarray(err_transistor, dtype=float), np.asarray(err_model, dtype=float)
    if a.ndim != 1 or a.shape != b.shape or a.size < 2:
        raise m.MeasureError("the two trajectories must be 1-D and of one length")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise m.MeasureError("NaN in a trajectory")
    if not abs(step) > 0:
        raise m.MeasureError("the step must not be zero")
    return float(100 * np.max(np.abs(a - b)) / abs(step))


def overshoot(err, step):
    """The largest excursion of a trajectory past zero against the step's sign (s), or 0
    if it never crosses."""
    a = np.asarray(err, dtype=float)
    if a.ndim != 1 or a.size < 2 or not np.all(np.isfinite(a)):
        raise m.MeasureError("a trajectory must be 1-D, finite and at least two cycles long")
    if not abs(step) > 0:
        raise m.MeasureError("the step must not be zero")
    return float(max(0.0, np.max(-np.sign(step) * a)))


def lock_plot(path, data, res, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    a1.plot(data["time"] * 1e9, data["v(xpll.vctrl)"] * 1e3, lw=0.8)
    a1.set_ylabel("vctrl (mV)")
    a1.set_title(f"Closed loop on transistors and the model, corner {corner} (schematic, loop bench)", fontsize=9)
    a2.plot(res["t_ref"] * 1e9, res["err"] * 1e12, ".-", ms=3, lw=0.8, label="transistors")
    if "model_err" in res:
        a2.plot(res["t_ref"] * 1e9, res["model_err"] * 1e12, "-", lw=0.8, label="model")
        a2.legend(fontsize=7)
    a2.axhspan(-20, 20, color="0.9")
    a2.set_ylabel("t(fb) - t(ref) (ps)")
    a2.set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
