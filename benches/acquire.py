#!/usr/bin/env python3
"""Acquisition on transistors

    benches/acquire.py --local slow                   # 250 MHz, until lock or 1.5 us after the release
    benches/acquire.py --local tt --fref 245e6
    benches/acquire.py --local fast --max-time 200e-9 # design run, cut short
"""
import argparse
import math
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coquel import acquisition as acq  # noqa: E402
from coquel import closed_loop  # noqa: E402
from coquel import measure  # noqa: E402
from coquel.event_loop import ModelError  # noqa: E402
from coquel.params import ParamError, load  # noqa: E402
from coquel.spice import Context, SpiceError  # noqa: E402


def us(x):
    return "inf" if x is None or math.isinf(x) else f"{x * 1e6:.4f}"


def report(res, model, same, code, v_lock, fref, tstop, max_time, corner, vdd):
    print(f"corner = {corner}")
    print(f"band = {code}")
    print(f"fref_mhz = {fref / 1e6:.3f}")
    print(f"lock_voltage_v = {v_lock:.4f}")
    print(f"free_run_offset_ppm = {res['free_run_ppm']:.1f}")
    print(f"first_error_ps = {res['first_error_s'] * 1e12:.2f}")
    if res["locked"]:
        print("locked = yes")
        print(f"lock_us = {us(res['lock_s'])}")
        print(f"lock_cycle = {res['lock_cycle']}")
        if res["after_lock_max_s"] is not None:
            print(f"after_lock_max_ps = {res['after_lock_max_s'] * 1e12:.2f}")
    else:
        span = f"{(tstop - res['release_s']) * 1e6:.3f} us run (cut by --max-time)" if max_time \
            else f"{acq.AFTER_RELEASE * 1e6:.1f} us"
        print("locked = no")
        if res["lock_s"] is not None:
            print(f"# a lock started only {us(res['lock_s'])} us after the release, past {span}")
        print(f"# no lock within {span}: last error {res['last_error_s'] * 1e12:+.2f} ps, "
              f"vctrl {res['last_vctrl_v']:.4f} V")
        print(f"last_error_ps = {res['last_error_s'] * 1e12:.2f}")
        print(f"last_vctrl_v = {res['last_vctrl_v']:.4f}")
    if res["overshoot_s"] is None:
        print("# the error did not change sign")
        print("overshoot_ps = none")
    else:
        print(f"overshoot_ps = {res['overshoot_s'] * 1e12:.2f}")
        print(f"zero_crossing_cycle = {res['zero_cycle']}")
    print(f"vctrl_cycle_min_v = {res['vctrl_mean_min_v']:.4f}")
    print(f"vctrl_cycle_max_v = {res['vctrl_mean_max_v']:.4f}")
    print(f"vctrl_min_v = {res['vctrl_min_v']:.4f}")
    print(f"vctrl_max_v = {res['vctrl_max_v']:.4f}")
    print(f"vctrl_inside_window = {'yes' if res['inside_window'] else 'no'}")
    print(f"model_relock_us = {us(model['wake_s'])}")
    print(f"model_release_us = {us(model['release_s'])}")
    print(f"model_relock_from_release_us = {us(model['from_release_s'])}")
    print(f"model_lock_from_release_us = {us(model['lock_from_release_s'])}")
    print(f"model_first_error_ps = {model['errors_s'][0] * 1e12:.2f}")
    print(f"model_same_start_lock_us = {us(same['lock_s'])}")
    print("# lock_us runs from the pfd's release (hold falls with it) to the first fb edge of the first "
          f"{closed_loop.HELD} cycles within {closed_loop.TOL * 1e12:.0f} ps.")
    print("# model_relock_us is relock_us's figure: from wake, so it holds the oscillator's start and the "
          "handover timer, and its error must then hold for 1 us.")
    print("# model_relock_from_release_us is that figure from the model's own pfd release, and "
          "model_lock_from_release_us the same run judged as lock_us is; it starts from its own phase "
          "(model_first_error_ps).")
    print("# model_same_start_lock_us is the model started from this run's first error and free-run "
          "offset, judged as lock_us is.")
    print("# vctrl_cycle_* are means over each reference period after the release (the window's test); "
          f"vctrl_min_v and vctrl_max_v include the pump's pulses; the window is {acq.WINDOW} V to "
          f"{vdd - acq.WINDOW:.2f} V.")


def main():
    ap = argparse.ArgumentParser(description="The transistor loop from the pfd's release, beside the model.")
    ap.add_argument("--local", metavar="CORNER", required=True, help="corner of scripts/tb.py")
    ap.add_argument("--fref", type=float, help="reference (Hz); default 250 MHz at slow, 240 MHz at fast")
    ap.add_argument("--params", help="the model bench's parameters at this corner "
                                     "(default build/model/CORNER/params.json)")
    ap.add_argument("--max-time", type=float, help="design runs only: end the transient here (s)")
    ap.add_argument("--plot", metavar="PNG", help="default build/acquire/acquire_CORNER.png")
    a = ap.parse_args()
    t0 = time.time()
    log = lambda msg: print(msg, file=sys.stderr, flush=True)

    # check the reference and load the model's parameters before any run
    fref = a.fref if a.fref is not None else acq.FREF_AT.get(a.local)
    if fref is None:
        sys.exit(f"acquire: corner {a.local} has no fixed reference; give --fref")
    if not acq.FREF_RANGE[0] <= fref <= acq.FREF_RANGE[1]:
        sys.exit(f"acquire: a {fref / 1e6:.3f} MHz reference is outside 240-250 MHz")
    path = a.params or os.path.join(ROOT, "build", "model", a.local, "params.json")
    try:
        params = load(path)
    except ParamError as e:
        sys.exit(f"acquire: {e}; the model bench writes it (benches/model.py --local {a.local})")
    if params.corner != a.local:
        sys.exit(f"acquire: {path} was fitted at {params.corner}, not {a.local}")
    out = os.path.join(ROOT, "build", "acquire")
    os.makedirs(out, exist_ok=True)
    plot_path = a.plot or os.path.join(out, f"acquire_{a.local}.png")

    try:
        ctx = Context.local(a.local, workdir=os.path.join(out, a.local))
        if a.max_time is not None:
            log(f"# design run: the transient ends at {a.max_time * 1e9:.0f} ns")

        # find the band that the search keeps for this reference, and relock the model there
        code, v_lock, _ = closed_loop.preset(ctx, fref=fref, log=log)
        log(f"# acquire: band {code}, {v_lock:.4f} V makes 32 x {fref / 1e6:.3f} MHz on its tuning curve")
        model = acq.model_relock(params, code, fref)
        log(f"# model: relock {us(model['wake_s'])} us from wake, {us(model['from_release_s'])} us from its release")

        # run the transistor loop from the handover, then the model from the same start
        data, res, tstop, wall = acq.run(ctx, code, fref, a.max_time, log=log)
        same = acq.model_same_start(params, code, res)
    except (SpiceError, measure.MeasureError, ModelError, ParamError, OSError) as e:
        sys.exit(f"acquire: {e}")

    report(res, model, same, code, v_lock, fref, tstop, a.max_time, ctx.corner, ctx.vdd)
    acq.plot(plot_path, data, res, same, ctx.corner, code, ctx.vdd)
    print(f"run_end_us = {res['run_s'] * 1e6:.4f}")
    print(f"loop_wall_s = {wall:.0f}")
    print(f"bench_wall_s = {time.time() - t0:.0f}")
    log(f"# wrote {plot_path}")


if __name__ == "__main__":
    main()
