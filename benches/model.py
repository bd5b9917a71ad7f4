#!/usr/bin/env python3
"""The model bench: its parameters from block simulations at one corner"""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coquel import fit  # noqa: E402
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


def main():
    ap = argparse.ArgumentParser(description="Fit the model's parameters at one corner (doc/model_fit.md).")
    ap.add_argument("--local", metavar="CORNER", help="design run from circuits/ at a corner of scripts/tb.py")
    ap.add_argument("--parts", help="comma-separated parts of a design run (default all: " + ",".join(fit.PARTS) + ")")
    ap.add_argument("--plot", metavar="PNG", help="write the oscillator's ISF and phase noise by source")
    a = ap.parse_args()
    t0 = time.time()

    # the corner's header and cells
    try:
        if a.local:
            ctx = Context.local(a.local, workdir=os.path.join(ROOT, "build", "model", a.local))
        else:
            ctx = Context.from_env()
    except SpiceError as e:
        sys.exit(f"model: {e}")
    parts = a.parts.split(",") if a.parts else fit.PARTS
    unknown = [x for x in parts if x not in fit.PARTS]
    if unknown or (a.parts and not a.local):
        sys.exit(f"model: --parts is for design runs with parts of {', '.join(fit.PARTS)}")

    # the fit
    log = lambda msg: print(msg, file=sys.stderr, flush=True)
    try:
        params, fig, walls, failures, state = fit.fit_corner(ctx, parts, log=log)
    except SpiceError as e:
        sys.exit(f"model: {e}")
    if a.plot and "vco_noise" in state:
        plot(a.plot, state, ctx.corner)
    if params is not None:
        fit.write_params(params, os.path.join(ctx.workdir, "params.json"))
        log(f"# wrote {os.path.join(ctx.workdir, 'params.json')}")

    # figures
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for k, v in walls.items():
        print(f"wall_{k}_s = {v:.4g}")
    print(f"model_wall_s = {time.time() - t0:.4g}")
    if failures:
        for f in failures:
            print(f"# FAILED {f}", file=sys.stderr)
        sys.exit(1)
    if params is None:
        sys.exit("model: a part of the parameters is missing")


if __name__ == "__main__":
    main()
