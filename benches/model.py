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


def main():
    ap = argparse.ArgumentParser(description="Fit the model's parameters at one corner (doc/model_fit.md).")
    ap.add_argument("--local", metavar="CORNER", help="design run from circuits/ at a corner of scripts/tb.py")
    ap.add_argument("--parts", help="comma-separated parts of a design run (default all: " + ",".join(fit.PARTS) + ")")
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
    params, fig, walls, failures, _ = fit.fit_corner(ctx, parts, log=log)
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
