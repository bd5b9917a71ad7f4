#!/usr/bin/env python3
"""Local loops of the pump and the bias block

    benches/loops.py                  # under signoff: SIGNOFF_HEADER / _NETLIST / _DIR
    benches/loops.py --local slow     # design run from circuits/ at a named corner
"""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from coquel import loop_gain as L  # noqa: E402
from coquel import measure as M  # noqa: E402
from coquel.fit.netlist import instance, subckt  # noqa: E402
from coquel.spice import Context, SpiceError  # noqa: E402

CELLS = ["bias", "ota", "cp", "lpf", "vco_core", "div2_cml", "cml2cmos", "out_buf"]
WINDOW_EDGE = 0.3
F_START, F_STOP, PER_DECADE = 10.0, 10e9, 20
BIAS_USERS = (("ib_vco", "vco_core"), ("ib_div1", "div2_cml"), ("ib_div2", "div2_cml"), ("ib_c2c", "cml2cmos"),
              ("ib_buf", "out_buf"))


# Each loop is opened by Middlebrook's double injection at its ota's input pin: a series
# voltage source, then a shunt current source at the same node, one .ac run each. The
# loading on both sides of the break stays in place, so no L/C break is needed.
def broken(net, cell, amplifier="ota", pin="inp"):
    """(subcircuit text, return net) of a copy of cell named CELL_break, whose one
    amplifier instance has the net on its pin moved to a new last port, loop_forward.
    The net it leaves is the return side; it becomes a port as well if it is not one."""
    ports, body = subckt(net, cell)
    amplifier_ports, _ = subckt(net, amplifier)
    found = [k for k, line in enumerate(body) if line.split() and line.split()[-1].lower() == amplifier]
    if len(found) != 1:
        raise SpiceError(f"{cell} holds {len(found)} {amplifier} instances, not one")
    tokens = body[found[0]].split()
    nets = tokens[1:-1]
    if len(nets) != len(amplifier_ports) or pin not in amplifier_ports:
        raise SpiceError(f"{cell}'s {amplifier} instance does not match the {amplifier}'s ports")
    position = amplifier_ports.index(pin)
    return_net = nets[position]
    if "loop_forward" in ports or any("loop_forward" in line.split() for line in body):
        raise SpiceError(f"{cell} already has a net loop_forward")
    nets[position] = "loop_forward"
    lines = list(body)
    lines[found[0]] = " ".join([tokens[0]] + nets + [tokens[-1]])
    extra = ["loop_forward"] + ([] if return_net in ports else [return_net])
    text = f".subckt {cell}_break {' '.join(ports + extra)}\n" + "\n".join(lines) + f"\n.ends {cell}_break\n"
    return text, return_net


def input_diode(net, cell, port, node, name):
    """The diode-connected MOS on a cell's port, copied to a top-level node."""
    ports, body = subckt(net, cell)
    found = []
    for line in body:
        tokens = line.split()
        if (line[:1].lower() == "x" and len(tokens) > 5 and "vss" in ports
                and tokens[1] == tokens[2] == port and tokens[3] == tokens[4] == "vss"):
            found.append(tokens)
    if len(found) != 1:
        raise SpiceError(f"{cell} has {len(found)} diode-connected devices on {port}, not one")
    return " ".join([name, node, node, "0", "0"] + found[0][5:])


def point_label(v):
    return f"v{v:.2f}".replace(".", "p")


def break_sources(name, forward, ret):
    return f"v{name} {forward} {ret} dc 0 ac 0\ni{name} 0 {forward} dc 0 ac 0"


def injection_runs(name, forward, ret, tag):
    """Two .ac runs at one break: the series voltage, then the shunt current."""
    sweep = f"ac dec {PER_DECADE} {F_START:g} {F_STOP:g}"
    write = f"wrdata {{}}_{tag}.txt forward_real forward_imag return_real return_imag"
    return [
        f"alter @v{name}[acmag] = 1",
        f"alter @i{name}[acmag] = 0",
        sweep,
        f"let forward_real = real(v({forward}))",
        f"let forward_imag = imag(v({forward}))",
        f"let return_real = real(v({ret}))",
        f"let return_imag = imag(v({ret}))",
        write.format("voltage"),
        "destroy all",
        f"alter @v{name}[acmag] = 0",
        f"alter @i{name}[acmag] = 1",
        sweep,
        f"let forward_real = real(1 - i(v{name}))",
        f"let forward_imag = imag(1 - i(v{name}))",
        f"let return_real = real(i(v{name}))",
        f"let return_imag = imag(i(v{name}))",
        write.format("current"),
        "destroy all",
        f"alter @i{name}[acmag] = 0",
    ]


def control_points(vdd):
    return (WINDOW_EDGE, vdd / 2, vdd - WINDOW_EDGE)


def deck_body(net, vdd):
    bias_text, bias_return = broken(net, "bias")
    pump_text, pump_return = broken(net, "cp")
    cells = net + "\n" + bias_text + pump_text
    diodes = [input_diode(net, cell, "ibias", node, f"XLD_{node}") for node, cell in BIAS_USERS]
    runs = []
    for k, v in enumerate(control_points(vdd)):
        runs += [f"alter vctl dc = {v:.6f}"] + injection_runs("rep", "rep_f", "rep_r", f"replica{k}")
    runs += [f"alter vctl dc = {vdd / 2:.6f}"] + injection_runs("vti", "vti_f", "vti_r", "bias")
    return f"""
{bias_text}
{pump_text}
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

* bias block, broken at its ota, each leg into its user's diode
{instance(cells, "bias_break", "xbias", dict(vdd="vdd", vss="0", en="en", iref="iref", ib_vco="ib_vco",
                                             ib_div1="ib_div1", ib_div2="ib_div2", ib_c2c="ib_c2c", ib_buf="ib_buf",
                                             vmid="vmid", loop_forward="vti_f", **{bias_return: "vti_r"}))}
{break_sources("vti", "vti_f", "vti_r")}
{chr(10).join(diodes)}

* pump between pulses: up and dn low, code 0, hold low
rup up 0 150
rupb upb vdd 150
rdn dn 0 150
rdnb dnb vdd 150
rh hold 0 1k
{chr(10).join(f"rb{k} b{k} 0 1k" for k in (1, 2, 3))}
{instance(cells, "cp_break", "xcp", dict(vdd="vdd", vss="0", up="up", upb="upb", dn="dn", dnb="dnb", out="vc",
                                         iref="iref", b1="b1", b2="b2", b3="b3", hold="hold", vmid="vmid",
                                         loop_forward="rep_f", **{pump_return: "rep_r"}))}
{break_sources("rep", "rep_f", "rep_r")}
Cw_up up 0 5f                 $ wire estimate: pfd to pump, ~40 um
Cw_upb upb 0 5f               $ wire estimate
Cw_dn dn 0 5f                 $ wire estimate
Cw_dnb dnb 0 5f               $ wire estimate

* control node held through 50 Ohm over the filter and the oscillator's control input
vctl vs 0 {vdd / 2:.6f}
rctl vs vc 50
{instance(cells, "lpf", "xlpf", dict(vctrl="vc", vss="0"))}
XRG vc gc 0 rppd w=0.5u l=3.8u           $ the oscillator's control input: ~2 kOhm to the varactors' gates
XCG gc 0 cap_cmim w=18.3u l=18.3u        $ ~0.5 pF: the varactors' gates
Cw_vc vc 0 20f                $ wire estimate: top-level vctrl route
.options gminsteps=0 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
"""


def margins(directory, tag):
    """(phase margin, crossover, low-frequency gain in dB) of one break's two runs."""
    frequency, gain = L.read_injection(os.path.join(directory, f"voltage_{tag}.txt"),
                                       os.path.join(directory, f"current_{tag}.txt"))
    margin, crossover = L.phase_margin(frequency, gain)
    return margin, crossover, 20 * np.log10(abs(gain[0]))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--local", metavar="CORNER", help="design run from circuits/ at a named corner or crossing")
    a = ap.parse_args()
    t_start = time.time()
    try:
        if a.local:
            ctx = Context.local(a.local, workdir=os.path.join(ROOT, "build", "loops", a.local), cells=CELLS)
        else:
            ctx = Context.from_env()
        with open(ctx.netlist) as f:
            net = f.read()
        points = control_points(ctx.vdd)
        print(f"# loops: corner {ctx.corner}, replica loop at vctrl "
              f"{', '.join(f'{v:.3g}' for v in points)} V, bias loop", file=sys.stderr)

        # simulate both loops in one deck
        tags = [f"replica{k}" for k in range(len(points))] + ["bias"]
        outs = tuple(f"{kind}_{tag}.txt" for tag in tags for kind in ("voltage", "current"))
        d = ctx.run("loops", ctx.deck(f"local loops, corner {ctx.corner}", deck_body(net, ctx.vdd)), outputs=outs)

        # replica loop over the control window
        pm, fc = {}, {}
        for k, v in enumerate(points):
            label = point_label(v)
            pm[label], fc[label], gain_db = margins(d, f"replica{k}")
            print(f"# replica loop at {v:.3f} V read", file=sys.stderr)
            print(f"replica_pm_deg_{label} = {pm[label]:.6g}")
            print(f"replica_fc_mhz_{label} = {fc[label] / 1e6:.6g}")
            print(f"replica_gain_db_{label} = {gain_db:.6g}")
        label, worst = L.worst(pm)
        print(f"# smallest replica margin at {label}", file=sys.stderr)
        print(f"replica_pm_min_deg = {worst:.6g}")
        print(f"replica_fc_mhz_min = {min(fc.values()) / 1e6:.6g}")
        print(f"replica_fc_mhz_max = {max(fc.values()) / 1e6:.6g}")

        # bias block's V-to-I loop
        bias_pm, bias_fc, bias_gain = margins(d, "bias")
        print(f"bias_pm_deg = {bias_pm:.6g}")
        print(f"bias_fc_mhz = {bias_fc / 1e6:.6g}")
        print(f"bias_gain_db = {bias_gain:.6g}")
    except (SpiceError, M.MeasureError, OSError) as e:
        print(f"# FAILED loops: {e}", file=sys.stderr)
        print(f"bench_wall_s = {time.time() - t_start:.6g}")
        sys.exit(1)
    print(f"bench_wall_s = {time.time() - t_start:.6g}")


if __name__ == "__main__":
    main()
