#!/usr/bin/env python3
"""Band bank alone: differential capacitance of the 16 codes at 7.84 GHz

    benches/bank.py                  # under signoff: the extracted bank from SIGNOFF_NETLIST
    benches/bank.py --local slow     # design run on the schematic at a named corner

The tank nodes p and n sit at vdd (the coil's centre tap) and take a differential AC
drive of 1 V; the bits are set by DC. Each code's capacitance is Im(Y)/w of the
differential admittance.
"""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coquel import bank as B  # noqa: E402
from coquel import measure as M  # noqa: E402
from coquel.fit.netlist import instance  # noqa: E402
from coquel.spice import Context, SpiceError  # noqa: E402

CELLS = ["vco_bank"]


def deck_body(net, vdd, f_test=B.F_TEST):
    runs = []
    for code in range(B.CODES):
        runs += [f"alter vb{k} dc = {((code >> k) & 1) * vdd:g}" for k in range(4)]
        runs += [
            f"ac lin 3 {f_test - 10e6:.6g} {f_test + 10e6:.6g}",
            "let yd = 0.5*(i(vn) - i(vp))/(v(p) - v(n))",
            "let yr = real(yd)",
            "let yi = imag(yd)",
            f"wrdata y_c{code}.txt yr yi",
            "destroy all",
        ]
    bank = instance(net, "vco_bank", "xbank", dict(p="p", n="n", vdd="vdd", vss="0", b0="b0", b1="b1", b2="b2",
                                                   b3="b3"))
    return f"""
vsup vdd 0 {vdd}
vp p 0 dc {vdd} ac 0.5
vn n 0 dc {vdd} ac 0.5 180
{chr(10).join(f"vb{k} b{k} 0 0" for k in range(4))}
{bank}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
"""


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--local", metavar="CORNER", help="design run on the schematic at a named corner")
    a = ap.parse_args()
    t_start = time.time()
    try:
        if a.local:
            ctx = Context.local(a.local, workdir=os.path.join(ROOT, "build", "bank", a.local), cells=CELLS,
                                schematic=True)
        else:
            ctx = Context.from_env()
        with open(ctx.netlist) as f:
            net = f.read()
        print(f"# bank: corner {ctx.corner}, 16 codes at {B.F_TEST / 1e9:g} GHz", file=sys.stderr)
        text = ctx.deck(f"band bank capacitance, corner {ctx.corner}", deck_body(net, ctx.vdd))
        d = ctx.run("bank", text, outputs=tuple(f"y_c{c}.txt" for c in range(B.CODES)))

        # read every code, then judge the steps
        caps = {}
        for code in range(B.CODES):
            caps[code] = B.capacitance(os.path.join(d, f"y_c{code}.txt"))
            print(f"cdiff_ff_c{code} = {caps[code] * 1e15:.6g}")
        s = B.steps(caps)
        ratio, k = B.step_ratio_max(caps)
        print(f"# largest step from code {k} to {k + 1}: {s[k] * 1e15:.4g} fF", file=sys.stderr)
        print(f"step_mean_ff = {s.mean() * 1e15:.6g}")
        print(f"step_ratio_max = {ratio:.6g}")
    except (SpiceError, M.MeasureError, OSError) as e:
        print(f"# FAILED bank: {e}", file=sys.stderr)
        print(f"bench_wall_s = {time.time() - t_start:.6g}")
        sys.exit(1)
    print(f"bench_wall_s = {time.time() - t_start:.6g}")


if __name__ == "__main__":
    main()
