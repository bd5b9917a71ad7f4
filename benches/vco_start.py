#!/usr/bin/env python3
"""Oscillator start-up on the kit's RF MOS model

    benches/vco_start.py                  # under signoff: SIGNOFF_HEADER / _NETLIST / _DIR
    benches/vco_start.py --local slow     # design run from circuits/ at a named corner

The oscillator on its loads (bias block, first div2_cml, out_buf into 200 fF a side) at
every band (0-15) with the control at mid-rail. The pair and the varactors run on the
RF model (vco_core's rfmode=1). An AC current across the tank gives its differential
admittance with the tail on and with vco_core's en low; the loop gain is the pair's
negative conductance over the tank's own at the resonance with the tail on.
"""
import argparse
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from coquel import measure as M  # noqa: E402
from coquel import vco_measure as VM  # noqa: E402
from coquel.fit.netlist import instance  # noqa: E402
from coquel.spice import Context, SpiceError  # noqa: E402

CELLS = ["bias", "ota", "vco_core", "vco_bank", "coil", "div2_cml", "out_buf"]
BANDS = tuple(range(16))
F_START, F_STOP, POINTS = 5.5e9, 10.5e9, 201


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def deck_body(net, vdd):
    vco = instance(net, "vco_core", "xvco", dict(vdd="vddv", vss="0", outp="tankp", outn="tankn", vctrl="vctrl",
                                                  ibias="ib_vco", en="en_vco", b0="b0", b1="b1", b2="b2", b3="b3",
                                                  **{"?": ("b0", "b1", "b2", "b3")}))
    runs = []
    for band in BANDS:
        runs += [f"alter vb{k} dc = {b * vdd}" for k, b in enumerate(bits(band))]
        runs += [f"alter venv dc = {vdd}", "op", "let idd = -i(vvco)", f"print idd > idd_b{band}.txt", "destroy all"]
        for state, level in (("on", vdd), ("off", 0)):
            runs += [
                f"alter venv dc = {level}",
                f"ac lin {POINTS} {F_START:.4g} {F_STOP:.4g}",
                "let yd = 0.5/(v(tankp) - v(tankn))",
                "let yr = real(yd)",
                "let yi = imag(yd)",
                f"wrdata y_b{band}_{state}.txt yr yi",
                "destroy all",
            ]
    return f"""
vsup vdd 0 {vdd}
vvco vddv 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
venv envs 0 {vdd}
renv envs en_vco 1k
vcs vcs 0 {vdd / 2:.4f}
rcs vcs vctrl 10k
{chr(10).join(f"vb{k} b{k}s 0 0{chr(10)}rb{k} b{k}s b{k} 1k" for k in range(4))}

* bias block; the pump's leg sinks into a diode like its own
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="en", iref="iref", ib_vco="ib_vco", ib_div1="ib_div1",
                                      ib_div2="ib_div2", ib_c2c="ib_c2c", ib_buf="ib_buf", vmid="vmid"))}
XLCP iref iref 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* oscillator with the pair and varactors on the RF model
{vco} rfmode=1
{instance(net, "vco_bank", "xbank", dict(p="tankp", n="tankn", vdd="vddv", vss="0", b0="b0", b1="b1", b2="b2", b3="b3"))}
{instance(net, "coil", "xcoil", dict(p="tankp", n="tankn", ct="vddv"))}
Cw_tkp tankp 0 4f
Cw_tkn tankn 0 4f
Cw_vctrl vctrl 0 20f

* loads on the tank
{instance(net, "div2_cml", "xd1", dict(vdd="vdd", vss="0", inp="tankp", inn="tankn", outp="d1p", outn="d1n",
                                        ibias="ib_div1", en="en"))}
Cw_d1p d1p 0 3f
Cw_d1n d1n 0 3f
{instance(net, "out_buf", "xbuf", dict(vdd="vdd", vss="0", inp="tankp", inn="tankn", outp="bop", outn="bon",
                                        ibias="ib_buf", en="en"))}
XCBP bop 0 cap_cmim w=11.49u l=11.49u
XCBN bon 0 cap_cmim w=11.49u l=11.49u

* differential test current, 1 A across the tank
iinp 0 tankp dc 0 ac 0.5
iinn tankn 0 dc 0 ac 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
"""


def read_admittance(path):
    d = M.read_wrdata(path, names=["yr", "yi"])
    f = d.get("frequency")
    if f is None:
        raise M.MeasureError(f"{path}: no frequency column")
    return f, d["yr"] + 1j * d["yi"]


def read_current(path):
    try:
        with open(path) as f:
            m = re.search(r"^idd\s*=\s*([-+0-9.eE]+)\s*$", f.read(), re.M)
    except OSError as e:
        raise M.MeasureError(f"cannot read {path}: {e}")
    if not m:
        raise M.MeasureError(f"{path}: no oscillator supply current")
    return float(m.group(1))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--local", metavar="CORNER", help="design run from circuits/ at a named corner or crossing")
    a = ap.parse_args()
    t_start = time.time()
    try:
        if a.local:
            ctx = Context.local(a.local, workdir=os.path.join(ROOT, "build", "vco_start", a.local))
        else:
            ctx = Context.from_env()
        with open(ctx.netlist) as f:
            net = f.read()
        print(f"# vco_start: corner {ctx.corner}, bands {', '.join(map(str, BANDS))}", file=sys.stderr)
        text = ctx.deck(f"vco start-up, corner {ctx.corner}", deck_body(net, ctx.vdd))
        outs = tuple(f"y_b{b}_{s}.txt" for b in BANDS for s in ("on", "off")) + tuple(f"idd_b{b}.txt" for b in BANDS)
        d = ctx.run("vco_start", text, outputs=outs)
        gains = []
        for band in BANDS:
            f_on, y_on = read_admittance(os.path.join(d, f"y_b{band}_on.txt"))
            f_off, y_off = read_admittance(os.path.join(d, f"y_b{band}_off.txt"))
            if f_on.shape != f_off.shape or not np.allclose(f_on, f_off):
                raise M.MeasureError(f"band {band}: the two sweeps differ")
            g, f0, g_off, g_on = VM.loop_gain(f_on, y_on, y_off)
            gains.append(g)
            idd = read_current(os.path.join(d, f"idd_b{band}.txt"))
            print(f"loop_gain_b{band} = {g:.6g}")
            print(f"f_res_ghz_b{band} = {f0 / 1e9:.6g}")
            print(f"g_tank_ms_b{band} = {g_off * 1e3:.6g}")
            print(f"g_pair_ms_b{band} = {(g_on - g_off) * 1e3:.6g}")
            print(f"idd_ma_b{band} = {idd * 1e3:.6g}")
        worst, k = VM.worst(gains)
        print(f"# smallest loop gain in band {BANDS[k]}", file=sys.stderr)
        print(f"loop_gain_min = {worst:.6g}")
    except (SpiceError, M.MeasureError, OSError) as e:
        print(f"# FAILED vco_start: {e}", file=sys.stderr)
        print(f"bench_wall_s = {time.time() - t_start:.6g}")
        sys.exit(1)
    print(f"bench_wall_s = {time.time() - t_start:.6g}")


if __name__ == "__main__":
    main()
