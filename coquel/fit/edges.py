"""Divider and reference buffer edge noise"""
import os
import re

import numpy as np

from coquel import measure as M
from coquel.fit.netlist import F_REF, N_DIV, OP_OPTIONS, instance, subckt
from coquel.fit.noise import OFFSETS, device_noise, read_raw, source_group
from coquel.fit.oscillator import held_oscillator, oscillator
from coquel.measure import MeasureError
from coquel.spice import SpiceError


# ---- the divider chain and ref_buf's edges -----------------------------------------------

CHAIN_RELEASE = 1.2e-9
CHAIN_STOP = 8.5e-9             # two fb rising edges after the release
CHAIN = (("xd1", "div2_cml", ("tankp", "tankn"), ("d1p", "d1n")),
         ("xd2", "div2_cml", ("d1p", "d1n"), ("d2p", "d2n")),
         ("xc2c", "cml2cmos", ("d2p", "d2n"), ("c4",)),
         ("xdiv8", "div8_tspc", ("c4",), ("fb",)))


def slew_at(t, v, at):
    """Slope (V/s) of v at the time `at`: the cubic through the two samples on each side."""
    i = np.searchsorted(t, at)
    if i < 2 or i > t.size - 2:
        raise MeasureError("a crossing at the end of the data")
    c = np.polyfit(t[i - 2:i + 2] - at, v[i - 2:i + 2], 3)
    if not np.isfinite(c[2]) or c[2] == 0:
        raise MeasureError("no slope at the crossing")
    return abs(float(c[2]))


def settled_swing(t, v, t0):
    """Peak to peak of v after t0 without its overshoot: the 2nd and 98th percentiles."""
    sel = np.asarray(v)[np.asarray(t) >= t0]
    if sel.size < 10:
        raise MeasureError("too few samples for a swing")
    return float(np.percentile(sel, 98) - np.percentile(sel, 2))


def divider_chain(ctx, code, vctrl, f_expect):
    """The oscillator with the whole divider chain, the /8 released once the tank runs:
    the division ratio and each stage's output edge (slew, swing, and the levels of its
    inputs and outputs at its rising crossing) for the chain's noise."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    nodes = ["v(tankp)", "v(tankn)", "v(d1p)", "v(d1n)", "v(d2p)", "v(d2n)", "v(c4)", "v(fb)"]
    tstep = 1 / (25 * f_expect)
    body = f"""
{held_oscillator(net, vdd, code, vctrl, f"ven ens 0 {vdd}")}
vrst rsts 0 PWL(0 0 {CHAIN_RELEASE:.4g} 0 {CHAIN_RELEASE + 50e-12:.4g} {vdd})
rrst rsts div_rstb 1k
{oscillator(net, chain=True, bias_en="en_bias")}
ikick 0 tankp PULSE(0 10m 20p 10p 10p 80p 1)
.ic v(xd1.mp)={vdd} v(xd1.mn)={vdd - 0.4:.4g} v(xd2.mp)={vdd} v(xd2.mn)={vdd - 0.4:.4g}
.options method=trap {OP_OPTIONS}
.save {" ".join(nodes)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tstep:.4g} {CHAIN_STOP:.4g} 0 {tstep:.4g}
wrdata chain.txt {" ".join(nodes)}
.endc
"""
    d = ctx.run("fit_chain", ctx.deck(f"divider chain, code {code}, corner {ctx.corner}", body), outputs=("chain.txt",))
    data = M.read_wrdata(os.path.join(d, "chain.txt"), names=nodes)
    res = chain_readout(data, vdd)
    res["wall"] = ctx.last_wall
    return res


def chain_readout(data, vdd):
    t = data["time"]
    vd = data["v(tankp)"] - data["v(tankn)"]
    fb = M.crossings(t, data["v(fb)"], vdd / 2, "rising")
    fb = fb[fb > CHAIN_RELEASE]
    if fb.size < 2:
        raise MeasureError(f"{fb.size} fb rising edges after the release: the divider chain does not run")
    x = M.crossings(t, vd, 0.0, "rising")
    ratio = np.diff(np.interp(fb, x, np.arange(x.size, dtype=float)))
    if np.any(np.abs(ratio - N_DIV) > 0.5):
        raise MeasureError(f"fb periods of {np.round(ratio, 2).tolist()} tank cycles, not {N_DIV}")
    stages = {}
    tail = fb[-1] - 3e-9
    for name, cell, ins, outs in CHAIN:
        if len(outs) == 2:
            v = data[f"v({outs[0]})"] - data[f"v({outs[1]})"]
            level = 0.0
        else:
            v = data[f"v({outs[0]})"]
            level = vdd / 2
        xs = M.crossings(t, v, level, "rising")
        xs = xs[(xs > tail) & (xs <= fb[-1] + 1e-12)]
        if xs.size == 0:
            raise MeasureError(f"{name}: no rising output edge in the 3 ns before the last fb edge")
        at = xs[-1]
        stages[name] = {"cell": cell, "slew": slew_at(t, v, at), "swing": settled_swing(t, v, tail),
                        "inputs": {n: float(np.interp(at, t, data[f"v({n})"])) for n in ins},
                        "outputs": {n: float(np.interp(at, t, data[f"v({n})"])) for n in outs}}
    return {"ratio": float(np.mean(ratio)), "stages": stages, "f_fb": float(1 / (fb[-1] - fb[-2]))}


def refbuf_edge(ctx, fref=F_REF):
    """ref_buf's first output edge from a 50 Ohm source with 30 ps edges, loaded by the
    pfd's ref input, the logic clock's divider and the wire, at 1 ps steps: a stage dict
    for its noise."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    per = 1 / fref
    body = f"""
vsup vdd 0 {vdd}
vr sr 0 PULSE(0 {vdd} 0.5n 30p 30p {per / 2 - 30e-12:.6g} {per:.6g})
rr sr rin 50
{instance(net, "ref_buf", "xbr", dict(vdd="vdd", vss="0", **{"in": "rin"}, out="ref"))}
{chr(10).join(edge_load(net, "xbr", ""))}
.options method=trap {OP_OPTIONS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 1.2n 0 1p
wrdata refbuf.txt v(rin) v(o0)
.endc
"""
    body = body.replace(" o0 ", " ref ").replace("(o0)", "(ref)")
    d = ctx.run("fit_refbuf", ctx.deck(f"ref_buf edge, corner {ctx.corner}", body), outputs=("refbuf.txt",))
    data = M.read_wrdata(os.path.join(d, "refbuf.txt"), names=["v(rin)", "v(ref)"])
    t, v = data["time"], data["v(ref)"]
    x = M.crossings(t, v, vdd / 2, "rising")
    if x.size != 1:
        raise MeasureError(f"{x.size} rising edges of ref_buf's output; need 1")
    return {"cell": "ref_buf", "slew": slew_at(t, v, x[0]), "swing": settled_swing(t, v, 0.0),
            "inputs": {"in": float(np.interp(x[0], t, data["v(rin)"]))}, "outputs": {"out": vdd / 2}}


# ---- edge noise --------------------------------------------------------------------------

EDGE_PORTS = {"div2_cml": (("inp", "inn"), ("outp", "outn")), "cml2cmos": (("inp", "inn"), ("out",)),
              "div8_tspc": (("clk",), ("out",)), "ref_buf": (("in",), ("out",))}
EDGE_AC = 10e9          # where the output node's capacitance is read
EDGE_WHITE = 1e9        # where the white density is read


def output_devices(netlist, cell, outputs):
    """Names of the devices of a cell with a channel or resistor end on an output net."""
    _, body = subckt(netlist, cell)
    names = []
    for line in body:
        tok = line.split()
        if not tok or tok[0][0] not in "xXrR":
            continue
        if tok[0][0] in "rR":
            ends = tok[1:3]
        elif len(tok) > 5 and tok[5].lower().startswith("sg13_"):
            ends = [tok[1], tok[3]]
        elif len(tok) > 4 and tok[4].lower() == "rppd":
            ends = tok[1:3]
        else:
            continue
        if any(e in outputs for e in ends):
            names.append(tok[0].lower())
    if not names:
        raise SpiceError(f"{cell}: no device drives {', '.join(outputs)}")
    return names


def edge_load(net, name, tag):
    """Deck lines for what each edge's output drives (the next stage's input and the
    wire, as in the chain and pfd decks), on the nets TAG.o0 (and TAG.o1)."""
    o0, o1 = f"{tag}o0", f"{tag}o1"
    ref = lambda cell, inst, nets: instance(net, cell, f"x{tag}{inst}", nets)
    loads = {
        "xd1": [ref("div2_cml", "xl", dict(vdd="vdd", vss="0", inp=o0, inn=o1, outp=f"{tag}l0", outn=f"{tag}l1",
                                          ibias=f"{tag}ibl", en="vdd")),
                f"C{tag}w0 {o0} 0 3f", f"C{tag}w1 {o1} 0 3f"],
        "xd2": [ref("cml2cmos", "xl", dict(vdd="vdd", vss="0", inp=o0, inn=o1, out=f"{tag}l0", ibias=f"{tag}ibl",
                                          en="vdd"))],
        "xc2c": [ref("div8_tspc", "xl", dict(vdd="vdd", vss="0", clk=o0, out=f"{tag}l0", rstb="vdd")),
                 f"C{tag}w0 {o0} 0 4f"],
        "xdiv8": [f"C{tag}w0 {o0} 0 8f",
                  f"X{tag}LP1 {tag}l1 {o0} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
                  f"X{tag}LN1 {tag}l1 {o0} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
                  ref("div4_tspc", "xl", dict(vdd="vdd", vss="0", clk=o0, out=f"{tag}l0", rstb="vdd"))],
        "xbr": [f"C{tag}w0 {o0} 0 8f",
                ref("pfd", "xl", dict(vdd="vdd", vss="0", ref=o0, fb="0", rstb="vdd", up=f"{tag}l1", upb=f"{tag}l2",
                                      dn=f"{tag}l3", dnb=f"{tag}l4")),
                ref("div4_tspc", "xm", dict(vdd="vdd", vss="0", clk=o0, out=f"{tag}l0", rstb="vdd"))],
    }
    return loads[name]


def edge_noises(ctx, stages):
    """Timing noise of each stage's output edge (stages: name -> stage dict with cell,
    slew, swing, inputs and outputs at the output's rising crossing), all in one deck.

    Each cell's output is held at its crossing level with its inputs at the levels they
    have at that instant and its load on it. .noise gives the held current's noise from
    the cell's own devices on the output net, .ac the node's whole capacitance; per edge,
    charge noise on the node over the rise to the crossing moves the crossing by
    dq / (C slew). The bias block feeds every cell and load from its matched legs.
    Returns ({name: (white variance per edge in s^2, flicker density of the edge time at
    OFFSETS in s^2/Hz, capacitance)}, wall)."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    legs = ["iref", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf"]
    lines = [f"vsup vdd 0 {vdd}",
             instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="vdd", vmid="vmid",
                                                 **{leg: leg for leg in legs}))]
    cmds = ["set filetype=ascii", f"ac lin 1 {EDGE_AC:g} {EDGE_AC:g}"]
    order = list(stages)
    for k, name in enumerate(order):
        st = stages[name]
        tag = f"e{k}"
        ins, outs = EDGE_PORTS[st["cell"]]
        ports, _ = subckt(net, st["cell"])
        nets = {"vdd": "vdd", "vss": "0", "ibias": f"{tag}ib", "en": "vdd", "rstb": "vdd"}
        nets.update({p: f"{tag}i{j}" for j, p in enumerate(ins)})
        nets.update({p: f"{tag}o{j}" for j, p in enumerate(outs)})
        nets = {p: n for p, n in nets.items() if p in ports}
        lines += [f"v{tag}i{j} {tag}i{j} 0 {v:.6f}" for j, v in enumerate(st["inputs"].values())]
        lo = list(st["outputs"].values())
        if len(outs) == 2:
            lines += [f"v{tag}h0 {tag}o0 0 dc {lo[0]:.6f} ac 0.5", f"v{tag}h1 {tag}o1 0 dc {lo[1]:.6f} ac 0.5 180",
                      f"h{tag} {tag}s 0 poly(2) v{tag}h0 v{tag}h1 0 0.5 -0.5"]
        else:
            lines += [f"v{tag}h0 {tag}o0 0 dc {lo[0]:.6f} ac 1", f"h{tag} {tag}s 0 v{tag}h0 1"]
        lines.append(instance(net, st["cell"], f"x{tag}", nets))
        lines += edge_load(net, name, tag)
        cmds += [f"let c{tag} = abs(imag(v({tag}s)))/(2*pi*{EDGE_AC:g})", f'echo "cnode {name} = $&c{tag}"']
    # every bias input of a cell or load takes a leg of its own
    users = sorted({n for line in lines for n in line.split() if re.fullmatch(r"e\d+ibl?", n)})
    if len(users) > len(legs):
        raise SpiceError(f"{len(users)} bias users in the edge deck for {len(legs)} bias legs")
    lines += [f"v{u} {leg} {u} 0" for u, leg in zip(users, legs)]
    for k, name in enumerate(order):
        tag = f"e{k}"
        cmds += [f"noise v({tag}s) v{tag}h0 dec 2 1e3 {1.01 * EDGE_WHITE:g} 1", f"setplot noise{2 * k + 1}",
                 f"write {name}.raw", "setplot ac1"]
    body = ("\n".join(lines) + "\n.options gminsteps=0 noopiter\n.control\nset num_threads=1\n" + "\n".join(cmds)
            + "\n.endc\n")
    d = ctx.run("fit_edges", ctx.deck(f"edge noise of the dividers and the reference buffer, corner {ctx.corner}",
                                      body), outputs=tuple(f"{n}.raw" for n in order))
    with open(os.path.join(d, "ngspice.log")) as f:
        log = f.read()
    out = {}
    for k, name in enumerate(order):
        st = stages[name]
        m = re.search(rf"^cnode {name} = ([-+0-9.eE]+)\s*$", log, re.M)
        if not m:
            raise MeasureError(f"{name}: the output capacitance was not printed")
        cap = float(m.group(1))
        _, vec = read_raw(os.path.join(d, f"{name}.raw"))
        keep = {f"xe{k}.{n}" for n in output_devices(net, st["cell"], EDGE_PORTS[st["cell"]][1])}
        dev = {key: s for key, s in device_noise(vec).items() if source_group(key) in keep}
        if not dev:
            raise MeasureError(f"{name}: no noise from the devices on its output")
        s2, fl = edge_jitter(vec["frequency"], np.sum(list(dev.values()), axis=0), cap, st["slew"], st["swing"])
        out[name] = (s2, fl, cap)
    return out, ctx.last_wall


def edge_jitter(freq, density, cap, slew, swing):
    """(white variance per edge, flicker density of the edge time at OFFSETS) from the
    held current's noise density (A^2/Hz, one-sided) at freq, the node's capacitance, and
    the edge's slew (V/s) and swing (V). The edge rises for swing / 2 / slew before its
    crossing; white current noise over that time puts (S / 2) t of charge variance on
    the node, a slow current i moves the crossing by i t / (C slew)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2 or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density missing, negative or not finite")
    if not (cap > 0 and slew > 0 and swing > 0):
        raise MeasureError("capacitance, slew and swing must be positive")
    if freq[-1] < EDGE_WHITE * 0.999 or freq[0] > OFFSETS[0] * 1.001:
        raise MeasureError("the noise sweep does not span the offsets and the white point")
    white = float(np.interp(np.log10(EDGE_WHITE), np.log10(freq), density))
    rise = swing / 2 / slew
    sigma2 = white * rise / 2 / (cap * slew) ** 2
    excess = np.clip(np.interp(np.log10(OFFSETS), np.log10(freq), density) - white, 0, None)
    flicker = excess * rise ** 2 / (cap * slew) ** 2
    return sigma2, flicker


def edge_phase_noise(rate, sigma2, flicker):
    """One-sided phase noise density (rad^2/Hz) at OFFSETS of an edge train at `rate` whose
    edges carry white variance sigma2 (s^2) and a slow part of density flicker (s^2/Hz)."""
    if not rate > 0 or sigma2 < 0:
        raise MeasureError("rate must be positive and variance not negative")
    return (2 * np.pi * rate) ** 2 * (2 * sigma2 / rate + np.asarray(flicker, dtype=float))
