#!/usr/bin/env python3
"""Model and loop benches

    benches/model.py [--local CORNER]            # the model bench: fit, model, logic on the model
    benches/model.py --loop [--local CORNER]     # the loop bench: the transistor loop and the model
"""
import argparse
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

import logic_runner  # noqa: E402
from coquel import closed_loop  # noqa: E402
from coquel import measure  # noqa: E402
from coquel import phase_noise  # noqa: E402
from coquel.event_loop import ModelError, model_figures  # noqa: E402
from coquel.fit.loop import PARTS, fit_corner, own_params, write_params  # noqa: E402
from coquel.loop_model import format_table  # noqa: E402
from coquel.params import ParamError  # noqa: E402
from coquel.spice import Context, SpiceError  # noqa: E402


def plot(path, state, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from coquel import isf as I

    run, noise = state["isf"], state["vco_noise"]
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    theta = np.linspace(0, 1, 201)
    a1.plot(run["phase"], run["s"] * 1e-15, "o", ms=3)
    a1.plot(theta, run["isf"](theta) * 1e-15, lw=0.8)
    a1.set_xlabel("phase after the rising zero crossing (cycles)")
    a1.set_ylabel("phase shift per charge (rad/fC)")
    a1.set_title(f"ISF, kicks into tankp, {corner}", fontsize=9)
    f = noise["offsets"]
    a2.semilogx(f, I.dbc(noise["l"]), "k", lw=1.2, label="total")
    top = sorted(noise["groups"].items(), key=lambda kv: -np.max(kv[1] / noise["l"]))[:7]
    for name, part in top:
        a2.semilogx(f, I.dbc(part), lw=0.8, label=name)
    a2.set_xlabel("offset (Hz)")
    a2.set_ylabel("L (dBc/Hz)")
    a2.set_title(f"oscillator phase noise by source, {corner} (estimate)", fontsize=9)
    a2.legend(fontsize=6)
    a2.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def loop_bench(ctx, late, plot_path, log, cycles=closed_loop.CYCLES):
    """The closed loop on transistors from the band search's preset, and the model on the
    loop's own fit after the same step."""
    t_all = time.time()
    code, vpre, curves = closed_loop.preset(ctx, log=log)
    log(f"# loop: preset band {code} at {vpre:.4f} V; transistor deck")
    data, release, period, wall = closed_loop.run(ctx, code, vpre, late, cycles, log=log)
    res = closed_loop.judge(data, release, period, ctx.vdd, vpre, cycles)
    f_settled = closed_loop.N / period * (1 + res["freq_err_ppm"] * 1e-6)
    params, walls = own_params(ctx, code, curves[code], vpre, f_settled, log=log)
    write_params(params.raw, os.path.join(ctx.workdir, "params.json"))
    log(f"# loop: wrote the model's own fit to {os.path.join(ctx.workdir, 'params.json')}")
    res["model_err"] = closed_loop.model_step(params, code, period, res["err"][0], res["freq_err_ppm"] * 1e-6, cycles)
    res["model_error_pct"] = closed_loop.agreement_pct(res["err"], res["model_err"], res["err"][0])
    res["model_settle_cycles"] = measure.settle_cycles(res["model_err"], closed_loop.TOL)
    step = res["err"][0]
    for name, err in (("transistor", res["err"]), ("model", res["model_err"])):
        over = closed_loop.overshoot(err, step)
        res[f"overshoot_{name}_ps"] = over * 1e12
        res[f"overshoot_{name}_pct"] = 100 * over / abs(step)
    if plot_path:
        closed_loop.lock_plot(plot_path, data, res, ctx.corner)
    res.update(preset_code=code, vpre_v=vpre, loop_wall_s=wall, bench_wall_s=time.time() - t_all)
    for k, v in res.items():
        if not isinstance(v, np.ndarray):
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    for k, e_t, e_m in zip(range(res["err"].size), res["err"], res["model_err"]):
        log(f"# cycle {k + 1}: transistors {e_t * 1e12:+.2f} ps, model {e_m * 1e12:+.2f} ps")


def main():
    ap = argparse.ArgumentParser(description="Fit the model's parameters at one corner (doc/model_fit.md).")
    ap.add_argument("--local", metavar="CORNER", help="design run from circuits/ at a corner of scripts/tb.py")
    ap.add_argument("--parts", help="comma-separated parts of a design run (default all: " + ",".join(PARTS) + ")")
    ap.add_argument("--plot", metavar="PNG", help="write the oscillator's ISF and phase noise by source")
    ap.add_argument("--noise-plot", metavar="PNG", help="write the loop's output phase noise by source")
    ap.add_argument("--table", metavar="MD", help="write the per-band loop table (Markdown)")
    ap.add_argument("--loop", action="store_true", help="the loop bench in place of the model bench")
    ap.add_argument("--late", type=float, default=closed_loop.LATE, help="loop: fb after ref at release (s)")
    ap.add_argument("--lock-plot", metavar="PNG", help="loop: write the lock transient with the model")
    ap.add_argument("--cycles", type=int, default=closed_loop.CYCLES,
                    help=f"loop, design runs only: reference cycles of closed loop (default {closed_loop.CYCLES})")
    a = ap.parse_args()
    t0 = time.time()

    # the corner's header and cells
    try:
        if a.local:
            ctx = Context.local(a.local, workdir=os.path.join(ROOT, "build", "loop" if a.loop else "model", a.local))
        else:
            ctx = Context.from_env()
    except SpiceError as e:
        sys.exit(f"model: {e}")
    log = lambda msg: print(msg, file=sys.stderr, flush=True)
    if a.cycles != closed_loop.CYCLES and not (a.loop and a.local):
        sys.exit("model: --cycles is for design runs of the loop (--loop --local)")
    if a.loop:
        try:
            loop_bench(ctx, a.late, a.lock_plot, log, a.cycles)
        except (SpiceError, measure.MeasureError, ModelError, ParamError, OSError) as e:
            sys.exit(f"loop: {e}")
        return

    parts = a.parts.split(",") if a.parts else PARTS
    unknown = [x for x in parts if x not in PARTS]
    if unknown or (a.parts and not a.local):
        sys.exit(f"model: --parts is for design runs with parts of {', '.join(PARTS)}")

    # the fit
    try:
        params, fig, walls, failures, state = fit_corner(ctx, parts, log=log)
    except SpiceError as e:
        sys.exit(f"model: {e}")
    if a.plot and "vco_noise" in state:
        plot(a.plot, state, ctx.corner)
    if params is not None:
        write_params(params, os.path.join(ctx.workdir, "params.json"))
        log(f"# wrote {os.path.join(ctx.workdir, 'params.json')}")

    # the fit's own figures
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for k, v in walls.items():
        print(f"wall_{k}_s = {v:.4g}")
    if failures:
        for f in failures:
            print(f"# FAILED {f}", file=sys.stderr)
        sys.exit(1)
    if params is None:
        sys.exit("model: a part of the parameters is missing")

    # the model's figures at this corner
    try:
        log("# model: loop, noise and relock")
        result = model_figures(params)
        log("# model: the logic on the model")
        logic = logic_runner.model_figures(params, os.path.join(ctx.workdir, "logic"))
    except (ModelError, ParamError, logic_runner.LogicError, OSError) as e:
        sys.exit(f"model: {e}")
    for k, v in result["figures"].items():
        print(f"{k} = {v:.6g}")
    for k in ("lock_us", "monitor_detect_us", "monitor_false_flags", "logic_failures"):
        print(f"{k} = {logic[k]:.6g}")
    for k, at in result["worst"].items():
        log(f"# worst {k}: band {at[0]}, {at[1]}")
    if a.table:
        with open(a.table, "w") as f:
            f.write("\n".join(format_table(result["table"])) + "\n")
    if a.noise_plot:
        band, _, v = result["worst"]["jitter"]
        phase_noise.plot(params, a.noise_plot, band, v)
    print(f"bench_wall_s = {time.time() - t0:.4g}")


if __name__ == "__main__":
    main()
