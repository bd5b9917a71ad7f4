"""Model parameters from block simulations at one corner"""
import json
import os
import re
import resource
import time

import numpy as np

from coquel import isf as I
from coquel import measure as M
from coquel.measure import MeasureError
from coquel.spice import SpiceError

F_REF = 245e6
N_DIV = 32
TAP_DIV = 128
CELLS = ["bias", "ota", "vco_core", "vco_bank", "coil", "div2_cml", "cml2cmos", "div8_tspc", "div4_tspc",
         "ref_buf", "pfd", "cp", "lpf", "vwin", "out_buf"]


# Go straight to source stepping for the operating point: the default direct and
# gmin-stepped search takes ~600 Newton iterations on the oscillator's decks, this ~75,
# and both land on the same point.
OP_OPTIONS = "gminsteps=0 noopiter"


# ---- netlist ---------------------------------------------------------------------------

def subckt(netlist, name):
    """(ports, body lines) of one subcircuit; continuation lines are joined."""
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            ports = [t for t in tok[2:] if "=" not in t]
            body = []
            for rest in lines[i + 1:]:
                if rest.split()[:1] and rest.split()[0].lower() == ".ends":
                    return ports, body
                body.append(rest.split("$")[0].strip())
            raise SpiceError(f"subcircuit {name} has no .ends")
    raise SpiceError(f"the netlist has no subcircuit {name}")


def instance(netlist, cell, name, nets):
    """An instance line with its nets in the subcircuit's own port order.

    nets maps port names to nets; a port the subcircuit has but nets does not name fails,
    and so does a net named for a port the subcircuit lacks, unless it is optional (a
    name in nets['?'], for ports that a cell may gain)."""
    ports, _ = subckt(netlist, cell)
    optional = set(nets.get("?", ()))
    missing = [p for p in ports if p not in nets]
    if missing:
        raise SpiceError(f"{cell} has ports {', '.join(missing)} that the deck does not connect")
    extra = [p for p in nets if p != "?" and p not in ports and p not in optional]
    if extra:
        raise SpiceError(f"{cell} has no port {', '.join(extra)}")
    return f"{name} " + " ".join(nets[p] for p in ports) + f" {cell}"


def varactor_probes(netlist, cell="vco_core"):
    """(gate, well, bias) of every varactor in the oscillator: a pMOS with drain, source
    and bulk on one node (its well), and the rppd that biases that well."""
    _, body = subckt(netlist, cell)
    devices = [line.split() for line in body if line[:1].lower() == "x"]
    rppd = [t for t in devices if len(t) >= 5 and t[4].lower() == "rppd"]
    probes = []
    for t in devices:
        if len(t) >= 6 and t[5].lower() == "sg13_lv_pmos" and t[1] == t[3] == t[4]:
            well, gate = t[1], t[2]
            bias = [r[2] if r[1] == well else r[1] for r in rppd if well in (r[1], r[2])]
            if len(bias) != 1:
                raise SpiceError(f"varactor {t[0]}: its well {well} has {len(bias)} bias resistors, not one")
            probes.append((gate, well, bias[0]))
    if not probes:
        raise SpiceError(f"no varactor (pMOS with drain, source and bulk tied) in {cell}")
    return probes


def control_seen(data, probes, prefix="xvco"):
    """Control voltage the varactors see, sample by sample: each device's gate less its
    well's offset from its bias, averaged over the devices."""
    u = [data[f"v({prefix}.{g})"] - (data[f"v({prefix}.{w})"] - data[f"v({prefix}.{b})"]) for g, w, b in probes]
    return np.mean(u, axis=0)


def probe_nodes(probes, prefix="xvco"):
    return sorted({f"v({prefix}.{n})" for p in probes for n in p})


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


# ---- the oscillator on its loads ----------------------------------------------------------

def oscillator(netlist, chain=False, bias_en="en", bias=True):
    """The oscillator with the bias block, the first /2 and out_buf into 200 fF a side;
    chain adds the rest of the divider to fb. The deck's own lines define en (the
    oscillator's, the dividers' and the buffer's), bias_en, b0-b3 and vctrl; div_rstb too
    when chain is set, and the bias block's outputs when bias is not."""
    vco = instance(netlist, "vco_core", "xvco", dict(vdd="vdd", vss="0", outp="tankp", outn="tankn", vctrl="vctrl",
                                                      ibias="ib_vco", en="en", b0="b0", b1="b1", b2="b2", b3="b3",
                                                      **{"?": ("b0", "b1", "b2", "b3")}))
    lines = [
        "* bias block; the pump's leg sinks into a diode like its own",
        instance(netlist, "bias", "xbias", dict(vdd="vdd", vss="0", en=bias_en, iref="iref", ib_vco="ib_vco",
                                                ib_div1="ib_div1", ib_div2="ib_div2", ib_c2c="ib_c2c",
                                                ib_buf="ib_buf", vmid="vmid")),
        "XLCP iref iref 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
    ] if bias else []
    lines += [
        "",
        "* oscillator",
        vco,
        instance(netlist, "vco_bank", "xbank", dict(p="tankp", n="tankn", vdd="vdd", vss="0",
                                                    b0="b0", b1="b1", b2="b2", b3="b3")),
        instance(netlist, "coil", "xcoil", dict(p="tankp", n="tankn", ct="vdd")),
        "Cw_tkp tankp 0 4f         $ wire estimate: tank to the divider and buffer inputs, ~30 um",
        "Cw_tkn tankn 0 4f         $ wire estimate: tank to the divider and buffer inputs, ~30 um",
        "Cw_vctrl vctrl 0 20f      $ wire estimate: pump/filter to the varactors, ~150 um",
        "",
        "* loads on the tank",
        instance(netlist, "div2_cml", "xd1", dict(vdd="vdd", vss="0", inp="tankp", inn="tankn", outp="d1p",
                                                  outn="d1n", ibias="ib_div1", en="en")),
        "Cw_d1p d1p 0 3f           $ wire estimate: first /2 to the second, ~25 um",
        "Cw_d1n d1n 0 3f           $ wire estimate: first /2 to the second, ~25 um",
        instance(netlist, "out_buf", "xbuf", dict(vdd="vdd", vss="0", inp="tankp", inn="tankn", outp="bop",
                                                  outn="bon", ibias="ib_buf", en="en")),
        "XCBP bop 0 cap_cmim w=11.49u l=11.49u",
        "XCBN bon 0 cap_cmim w=11.49u l=11.49u",
    ]
    if chain:
        lines += [
            "",
            "* the rest of the divider chain, fb into the pfd's and the tap divider's inputs",
            instance(netlist, "div2_cml", "xd2", dict(vdd="vdd", vss="0", inp="d1p", inn="d1n", outp="d2p",
                                                      outn="d2n", ibias="ib_div2", en="en")),
            instance(netlist, "cml2cmos", "xc2c", dict(vdd="vdd", vss="0", inp="d2p", inn="d2n", out="c4",
                                                       ibias="ib_c2c", en="en")),
            instance(netlist, "div8_tspc", "xdiv8", dict(vdd="vdd", vss="0", clk="c4", out="fb", rstb="div_rstb")),
            "Cw_c4 c4 0 4f             $ wire estimate: cml2cmos to the /8, ~30 um",
            "Cw_fb fb 0 8f             $ wire estimate: /8 output to the pfd and tap divider, ~60 um",
            "XLP1 fbl fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            "XLN1 fbl fb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
            instance(netlist, "div4_tspc", "xtap", dict(vdd="vdd", vss="0", clk="fb", out="tap", rstb="div_rstb")),
            "Ctap tap 0 5f",
        ]
    return "\n".join(lines) + "\n"


def expected_shift(header):
    """Frequency factor of the corner's MIM: every band moves ~-+3.5 % with it."""
    m = re.search(r"cornerCAP\.lib['\"]?\s+cap_([a-z]+)", header)
    return {"wcs": 0.965, "bcs": 1.04}.get(m.group(1) if m else "typ", 1.0)


def per_cycle(t, vd, u, t0, t1):
    """(control, frequency) of every whole cycle of vd within [t0, t1]: the frequency from
    the cycle's two rising zero crossings, the control its mean over the cycle."""
    x = M.crossings(t, vd, 0.0, "rising")
    x = x[(x >= t0) & (x <= t1)]
    if x.size < 3:
        raise MeasureError(f"{x.size} rising crossings in {t0:.4g}..{t1:.4g} s")
    grid = np.concatenate([x, t[(t > x[0]) & (t < x[-1])]])
    grid.sort()
    ug = np.interp(grid, t, u)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (ug[1:] + ug[:-1]) / 2)])
    at = np.interp(x, grid, area)
    return np.diff(at) / np.diff(x), 1.0 / np.diff(x)


# ---- tuning curves ------------------------------------------------------------------------

TUNE_START = 1.3e-9     # the start kick has died out and the tank has its swing
TUNE_LEGS = (0.7e-9, 0.7e-9, 1.6e-9)    # the control's source steps vdd to 2/3, 1/3 and 0 of vdd
TUNE_FROM = 1.0e-9      # the first cycle that is read


def smooth_curve(u, f, points=13, near=6, edge=0.005):
    """A band's tuning curve on an even grid over the span of its samples: at each grid
    point the quadratic through the `near` nearest samples. Fails when the samples
    scatter about the curve by more than 0.02 % of f."""
    u = np.asarray(u, dtype=float)
    f = np.asarray(f, dtype=float)
    if u.shape != f.shape or u.ndim != 1 or u.size < 2 * near:
        raise MeasureError(f"a tuning curve needs at least {2 * near} (control, frequency) samples")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(f))):
        raise MeasureError("NaN in the tuning samples")
    if np.any(f <= 0):
        raise MeasureError("a frequency is not positive")
    lo, hi = u.min() + edge, u.max() - edge
    if not hi - lo > 0.1:
        raise MeasureError(f"the samples span only {u.min():.3f}..{u.max():.3f} V")
    grid = np.linspace(lo, hi, points)
    out = []
    for g in grid:
        i = np.argsort(np.abs(u - g), kind="stable")[:near]
        if np.ptp(u[i]) < 1e-3:
            raise MeasureError(f"the samples near {g:.3f} V are all at one control voltage")
        out.append(np.polyfit(u[i] - g, f[i], 2)[2])
    out = np.array(out)
    rel = float(np.sqrt(np.mean(((f - np.interp(u, grid, out)) / f) ** 2)))
    if rel > 2e-4:
        raise MeasureError(f"the tuning samples scatter by {100 * rel:.3f} % about their curve")
    return grid, out, rel


def rising_part(v, f, v_top):
    """The curve up to its highest frequency. Above the control window the frequency may
    fall again (the varactor is spent and the swing grows); that part is dropped. A curve
    that peaks inside the window does not tune and is an error."""
    v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
    peak = int(np.argmax(f))
    if v[peak] < v_top:
        raise MeasureError(f"the frequency peaks at {v[peak]:.3f} V, inside the control window")
    v, f = v[:peak + 1], f[:peak + 1]
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the frequency does not rise with the control below its peak")
    return v, f


def tuning(ctx, codes=range(16), f_max=None, op_options=""):
    """Tuning curves f(code, control): one transient a band in one ngspice session.

    Each run starts from the operating point with the control at vdd and the tank kicked;
    once the swing has settled, the control's source steps down to 0 V in three equal
    steps and the varactors' control follows its gate node's own RC (a single step moves
    it by ~0.15 V in the first cycle, too fast for the swing to follow). Every cycle gives
    a (control, frequency) sample. op_options go on the deck's .options line (the model
    bench passes OP_OPTIONS; the default keeps the deck that other benches have run).
    Returns (bands, wall)."""
    codes = list(codes)
    with open(ctx.netlist) as f:
        net = f.read()
    with open(ctx.header) as f:
        hdr = f.read()
    probes = varactor_probes(net)
    vdd = ctx.vdd
    f_max = f_max or 1.12 * 8.7e9 * expected_shift(hdr)
    tstep = 1 / (50 * f_max)
    steps, t, level = [f"0 {vdd}"], TUNE_START, vdd
    for k, leg in enumerate(TUNE_LEGS):
        new = vdd * (len(TUNE_LEGS) - 1 - k) / len(TUNE_LEGS)
        steps.append(f"{t:.4g} {level:.4g} {t + 30e-12:.4g} {new:.4g}")
        t, level = t + leg, new
    tstop = t
    nodes = ["v(tankp)", "v(tankn)"] + probe_nodes(probes)
    runs = []
    for code in codes:
        runs += [f"alter vb{k} dc = {b * vdd}" for k, b in enumerate(bits(code))]
        runs += [f"tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}", f"wrdata tune{code}.txt {' '.join(nodes)}", "destroy all", "reset"]
    body = f"""
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vcs vcs 0 PWL({" ".join(steps)})
rcs vcs vctrl 100
{chr(10).join(f"vb{k} b{k}s 0 0{chr(10)}rb{k} b{k}s b{k} 1k" for k in range(4))}
{oscillator(net)}
ikick 0 tankp PULSE(0 10m 20p 10p 10p 80p 1)
.ic v(xd1.mp)={vdd} v(xd1.mn)={vdd - 0.4:.4g}
.options {f"method=trap {op_options}".rstrip()}
.save {" ".join(nodes)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
"""
    d = ctx.run("fit_tuning", ctx.deck(f"tuning curves, corner {ctx.corner}", body),
                outputs=tuple(f"tune{c}.txt" for c in codes))
    wall = ctx.last_wall
    bands = []
    for code in codes:
        data = M.read_wrdata(os.path.join(d, f"tune{code}.txt"), names=nodes)
        t = data["time"]
        us, fs = per_cycle(t, data["v(tankp)"] - data["v(tankn)"], control_seen(data, probes), TUNE_FROM, t[-1])
        v, fv, rel = smooth_curve(us, fs)
        v, fv = rising_part(v, fv, vdd - 0.3)
        bands.append({"code": code, "v": v.tolist(), "f_hz": fv.tolist(), "scatter": rel})
    top = max(max(b["f_hz"]) for b in bands)
    if tstep * top * 50 > 1 + 1e-9:
        if top > f_max:
            bands, more = tuning(ctx, codes, f_max=1.02 * top, op_options=op_options)
            return bands, wall + more
        raise MeasureError(f"time step {tstep:.3g} s is over 1/50 of the {top / 1e9:.3f} GHz period")
    return bands, wall


# ---- the oscillator's impulse sensitivity ---------------------------------------------------

ISF_KICKS = 20
ISF_EVERY = 4           # cycles from one kick to the next
ISF_FIRST = 2.0e-9      # the first kick, once the start kick's disturbance has settled
ISF_CHARGE = 10e-15     # ~6 mV on a tank side of ~1.6 pF: small beside a ~0.5 V swing
ISF_WIDTH = 4e-12
ISF_HARMONICS = 5
ISF_SKIP = 2            # cycles left out after each kick while its amplitude settles
ISF_DEGREE = 8          # the run's own drift: the gate node still settles from the start
FROZEN = 10             # phases at which the tank is frozen for .noise


def kick_source(times, charge, width, node="tankp"):
    """A current source that puts `charge` into node at each time: triangles of `width`."""
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - width / 2:.7e} 0", f"{t:.7e} {2 * charge / width:.6e}", f"{t + width / 2:.7e} 0"]
    return f"ikq 0 {node} PWL({' '.join(pts)})"


def oscillator_at(net, vdd, code, vctrl):
    """Bench lines for the oscillator held at a code and control voltage: the control
    through the loop filter from a source through 10 kOhm."""
    return "\n".join([
        f"vsup vdd 0 {vdd}",
        f"ven ens 0 {vdd}",
        "ren ens en 1k",
        f"vcs vcs 0 {vctrl:.6f}",
        "rcs vcs vctrl 10k",
        instance(net, "lpf", "xlpf", dict(vctrl="vctrl", vss="0")),
    ] + [f"vb{k} b{k}s 0 {b * vdd}\nrb{k} b{k}s b{k} 1k" for k, b in enumerate(bits(code))]) + "\n"


def vco_isf(ctx, code, vctrl, f_expect):
    """ISF of the oscillator at one code and control voltage from charge kicks into tankp
    in one transient, 200 steps a cycle. Returns a dict: the Isf (rad/C), the kicks'
    phases and sensitivities, the fit's residue, the period, the tank voltages at FROZEN
    phases of a cycle before the first kick, and the wall time."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    period = 1 / f_expect
    phases = I.kick_phases(ISF_KICKS)
    times = ISF_FIRST + period * (np.arange(ISF_KICKS) * ISF_EVERY + phases)
    tstop = times[-1] + (ISF_EVERY + 1) * period
    tstep = period / 200
    body = f"""
{oscillator_at(net, vdd, code, vctrl)}
{oscillator(net)}
ikick 0 tankp PULSE(0 10m 20p 10p 10p 80p 1)
{kick_source(times, ISF_CHARGE, ISF_WIDTH)}
.ic v(xd1.mp)={vdd} v(xd1.mn)={vdd - 0.4:.4g}
.options method=trap {OP_OPTIONS}
.save v(tankp) v(tankn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}
wrdata isf.txt v(tankp) v(tankn)
.endc
"""
    d = ctx.run("fit_isf", ctx.deck(f"oscillator ISF, code {code}, corner {ctx.corner}", body), outputs=("isf.txt",))
    data = M.read_wrdata(os.path.join(d, "isf.txt"), names=["v(tankp)", "v(tankn)"])
    return isf_readout(data["time"], data["v(tankp)"], data["v(tankn)"], times, ISF_CHARGE, ctx.last_wall)


def isf_readout(t, vp, vn, times, charge, wall=0.0):
    """The ISF from a kicked run's tank voltages (see vco_isf)."""
    vd = vp - vn
    rise = M.crossings(t, vd, 0.0, "rising")
    fall = M.crossings(t, vd, 0.0, "falling")
    if rise.size < 4:
        raise MeasureError(f"{rise.size} rising crossings: the oscillator does not run")
    first = times[0] - 2 * (rise[-1] - rise[0]) / (rise.size - 1)
    rise, fall = rise[rise > first], fall[fall > first]
    steps, residue = I.kick_steps(rise, fall, times, skip=ISF_SKIP, degree=ISF_DEGREE, guard=ISF_WIDTH)
    phase = I.kick_phase(rise, times)
    i = np.searchsorted(rise, times) - 1
    periods = rise[i + 1] - rise[i]
    s = I.sensitivity(steps, periods, charge)
    isf = I.Isf.fit(phase, s, ISF_HARMONICS)

    # frozen tank: the last whole cycle before the first kick, at FROZEN even phases
    k = np.searchsorted(rise, times[0]) - 1
    if k < 1:
        raise MeasureError("no whole cycle before the first kick")
    a, b = rise[k - 1], rise[k]
    at = a + (b - a) * np.arange(FROZEN) / FROZEN
    frozen = np.column_stack([np.arange(FROZEN) / FROZEN, np.interp(at, t, vp), np.interp(at, t, vn)])
    return {"isf": isf, "phase": phase, "s": s, "residue": residue, "period": b - a, "frozen": frozen,
            "swing": float(np.max(vd[(t >= a) & (t <= b)]) - np.min(vd[(t >= a) & (t <= b)])) / 2, "wall": wall}


# ---- noise from .noise runs -----------------------------------------------------------------

def read_raw(path):
    """An ngspice ASCII raw file: (plot name, {vector: float array})."""
    if not os.path.exists(path):
        raise MeasureError(f"no raw file {path}")
    with open(path) as f:
        text = f.read()
    head, sep, values = text.partition("\nValues:\n")
    if not sep:
        raise MeasureError(f"{path}: no Values section")
    plot = re.search(r"^Plotname:\s*(.*)$", head, re.M)
    nvar = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    npts = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not (plot and nvar and npts) or "\nVariables:\n" not in head:
        raise MeasureError(f"{path}: not an ngspice raw file")
    if not re.search(r"^Flags:\s*real", head, re.M):
        raise MeasureError(f"{path}: complex data")
    nvar, npts = int(nvar.group(1)), int(npts.group(1))
    names = []
    for line in head.split("\nVariables:\n", 1)[1].splitlines():
        parts = line.split("\t")
        if len(parts) < 4 or not parts[1].strip().isdigit():
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append(parts[2])
    if len(names) != nvar:
        raise MeasureError(f"{path}: {len(names)} variables listed, {nvar} declared")
    try:
        nums = np.array(values.split(), dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: unparsed value in the data")
    if nums.size != npts * (nvar + 1):
        raise MeasureError(f"{path}: {nums.size} numbers for {npts} points of {nvar} variables")
    table = nums.reshape(npts, nvar + 1)
    if not np.array_equal(table[:, 0], np.arange(npts)):
        raise MeasureError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")
    return plot.group(1).strip(), {n: table[:, i + 1] for i, n in enumerate(names)}


def device_noise(vectors):
    """Each device's output noise density, squared (the file holds V/sqrt(Hz)): the
    'onoise_' vectors that are not one generator of another device ('onoise_DEV_GEN')."""
    names = {n[7:] for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"}
    if not names:
        raise MeasureError("no per-device noise in the run (summary points missing)")
    devices = [n for n in names if not any(n[:i] in names for i, c in enumerate(n) if c == "_")]
    return {d: vectors["onoise_" + d] ** 2 for d in devices}


def source_group(device):
    """A device's instance path without the kit's own element: 'n.xvco.xm1.nsg13_lv_nmos'
    is 'xvco.xm1', 'r.xcoil.r1' is 'xcoil.r1'."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 2 and parts[-2].startswith("x"):
        parts = parts[:-1]
    return ".".join(parts)


OSC_GROUPS = ("xvco", "xbank", "xcoil", "xbias", "xd1", "xbuf")


def vco_noise(ctx, code, vctrl, isf_run):
    """The oscillator's phase noise: .noise of the currents into the two tank sides with the
    tank frozen at each of the ISF run's FROZEN phases, combined with its ISF. Returns a
    dict: offsets, L (linear), parts by source group, wall."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    f0 = 1 / isf_run["period"]
    frozen = isf_run["frozen"]
    f_lo = f0 * 10 ** -7
    cmds = ["set filetype=ascii"]
    plot = 0
    for k, (ph, vp, vn) in enumerate(frozen):
        cmds += [f"alter vhp dc = {vp:.6f}", f"alter vhn dc = {vn:.6f}"]
        for out in ("sp", "sn", "ss"):
            plot += 2
            cmds += [f"noise v({out}) vhp dec 2 {f_lo:.6g} {1.01 * f0:.6g} 1",
                     f"setplot noise{plot - 1}", f"write n{k}_{out}.raw", "setplot const"]
    body = f"""
{oscillator_at(net, vdd, code, vctrl)}
{oscillator(net)}
* the tank frozen at one phase of the cycle; the sense outputs carry its side currents
vhp tankp 0 dc {frozen[0][1]:.6f} ac 1
vhn tankn 0 dc {frozen[0][2]:.6f}
hsp sp 0 vhp 1
hsn sn 0 vhn 1
hss ss 0 poly(2) vhp vhn 0 1 1
.options {OP_OPTIONS}
.control
set num_threads=1
{chr(10).join(cmds)}
.endc
"""
    outs = tuple(f"n{k}_{o}.raw" for k in range(len(frozen)) for o in ("sp", "sn", "ss"))
    d = ctx.run("fit_vco_noise", ctx.deck(f"oscillator noise, tank frozen, code {code}, corner {ctx.corner}", body),
                outputs=outs)
    wall = ctx.last_wall
    dens = {}
    freq = None
    for k in range(len(frozen)):
        for o in ("sp", "sn", "ss"):
            name, vec = read_raw(os.path.join(d, f"n{k}_{o}.raw"))
            if "Noise Spectral Density" not in name:
                raise MeasureError(f"n{k}_{o}.raw holds {name!r}, not noise densities")
            fr = vec["frequency"]
            if freq is None:
                freq = fr
            elif not np.allclose(fr, freq):
                raise MeasureError("the noise runs' frequencies differ")
            for dev, s in device_noise(vec).items():
                dens.setdefault(dev, {}).setdefault(o, [None] * len(frozen))[k] = s
    if abs(freq[-1] / f0 - 1) > 1e-3:
        raise MeasureError(f"the noise sweep ends at {freq[-1]:.6g} Hz, not at the carrier {f0:.6g} Hz")
    low_idx = np.nonzero(freq < f0 / 20)[0]
    offsets = freq[low_idx]
    white, low = {}, {}
    for dev, by in dens.items():
        if source_group(dev).split(".")[0] not in OSC_GROUPS:
            continue
        arr = {o: np.array(by[o]) for o in ("sp", "sn", "ss")}
        white[dev] = tuple(arr[o][:, -1] for o in ("sp", "sn", "ss"))
        low[dev] = tuple(arr[o][:, low_idx] for o in ("sp", "sn", "ss"))
    if not white:
        raise MeasureError("no oscillator device in the noise runs")
    total, parts = I.phase_noise(isf_run["isf"], frozen[:, 0], offsets, white, low)
    groups = {}
    for dev, part in parts.items():
        g = source_group(dev)
        g = g if g.startswith("xvco.") else g.split(".")[0]
        groups[g] = groups.get(g, 0) + part
    return {"offsets": offsets, "l": total, "groups": groups, "wall": wall}


# ---- the pump ---------------------------------------------------------------------------------

PUMP_POINTS = 13
LEAK = 1e-6              # a current this far below zero at a rail is leakage
PUMP_W1, PUMP_W2 = 0.3e-9, 1.0e-9
PUMP_T1, PUMP_T2 = 0.3e-9, 1.3e-9     # both-on windows after the operating point
PUMP_STOP = 3.0e-9


def pump_diff_voltages(v):
    """Where up less dn is measured, from the pump's grid: both rails, the next point in
    from each, where the replica loop runs out of range, and mid-rail."""
    return np.asarray(v)[[0, 1, len(v) // 2, -2, -1]]


def pump_bench(net, vdd):
    """The pump with its bias from the bias block, its output held through 50 Ohm at the
    control voltage (vs) over the loop filter and the oscillator's control input, with a 0 V ammeter (vmeas) and a charge meter (qi, 1 V
    for 1 pC) on its output. up/upb and dn/dnb come through 150 Ohm (the pfd's output
    stage) with 40 ps edges: statically up on and dn off in .dc, both-on windows in
    transients."""
    def pair(name, dc_on, windows):
        hi, lo = (vdd, 0.0) if dc_on else (0.0, vdd)
        pts = [(0.0, 0.0)]
        for t0, w in windows:
            pts += [(t0, 0.0), (t0 + 40e-12, vdd), (t0 + w, vdd), (t0 + w + 40e-12, 0.0)]
        wave = " ".join(f"{a:.5g} {b:.5g}" for a, b in pts)
        inv = " ".join(f"{a:.5g} {vdd - b:.5g}" for a, b in pts)
        return (f"v{name} s{name} 0 DC {hi} PWL({wave})\nr{name} s{name} {name} 150\n"
                f"v{name}b s{name}b 0 DC {lo} PWL({inv})\nr{name}b s{name}b {name}b 150")
    windows = [(PUMP_T1, PUMP_W1), (PUMP_T2, PUMP_W2)]
    return f"""
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="en", iref="iref", ib_vco="ib_vco", ib_div1="ib_div1",
                                      ib_div2="ib_div2", ib_c2c="ib_c2c", ib_buf="ib_buf", vmid="vmid"))}
{pair("up", True, windows)}
{pair("dn", False, windows)}
vh hs 0 0
rh hs hold 1k
{chr(10).join(f"vb{k} b{k}s 0 0{chr(10)}rb{k} b{k}s b{k} 1k" for k in (1, 2, 3))}
{instance(net, "cp", "xcp", dict(vdd="vdd", vss="0", up="up", upb="upb", dn="dn", dnb="dnb", out="out", iref="iref",
                                  b1="b1", b2="b2", b3="b3", hold="hold", vmid="vmid"))}
Cw_up up 0 5f                 $ wire estimate: pfd to pump, ~40 um
Cw_upb upb 0 5f               $ wire estimate
Cw_dn dn 0 5f                 $ wire estimate
Cw_dnb dnb 0 5f               $ wire estimate
vmeas out vc 0
Fq 0 qi vmeas 1
Cq qi 0 1p
Rq qi 0 1T
vctl vs 0 {vdd / 2}
rctl vs vc 50
{instance(net, "lpf", "xlpf", dict(vctrl="vc", vss="0"))}
XRG vc gc 0 rppd w=0.5u l=3.8u           $ the oscillator's control input: ~2 kOhm to the varactors' gates
XCG gc 0 cap_cmim w=18.3u l=18.3u        $ ~0.5 pF: the varactors' gates
Cw_vc vc 0 20f                $ wire estimate: top-level vctrl route
.options method=trap gminsteps=0 noopiter
"""


def pump(ctx, codes=range(0, 16, 2)):
    """Up and dn current against the control voltage for each distinct code (the legs follow
    bits 1-3). up: a .dc sweep with up on and dn off, the current into out. dn: near
    the rails and at mid-rail, from the operating point with both switches
    off (the replica loop settled), two both-on windows of different widths; their
    charge difference over the width difference is up less dn, which is interpolated
    between those voltages. Returns ({v, codes}, wall)."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    codes = list(codes)
    v = np.linspace(0.0, vdd, PUMP_POINTS)
    vd = pump_diff_voltages(v)
    cmds = ["set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        cmds += [f"alter vb{k} dc = {b * vdd}" for k, b in enumerate(bits(code)) if k]
        cmds += [f"dc vctl 0 {vdd} {vdd / (PUMP_POINTS - 1):.6g}", f"wrdata up{code}.txt i(vmeas)"]
        for j, vj in enumerate(vd):
            cmds += [f"alter vctl dc = {vj:.6f}", f"tran 5p {PUMP_STOP:.4g} 0 50p", f"wrdata on{code}_{j}.txt v(qi)",
                     "destroy all"]
    body = pump_bench(net, vdd) + ".control\nset num_threads=1\n" + "\n".join(cmds) + "\n.endc\n"
    outs = tuple(f"up{c}.txt" for c in codes) + tuple(f"on{c}_{j}.txt" for c in codes for j in range(vd.size))
    d = ctx.run("fit_pump", ctx.deck(f"pump currents, corner {ctx.corner}", body), outputs=outs)
    out = {"v": v.tolist(), "codes": {}}
    for code in codes:
        up = M.read_wrdata(os.path.join(d, f"up{code}.txt"), names=["v-sweep", "i(vmeas)"])
        i_up = pump_up_current(up["v-sweep"], up["i(vmeas)"], v)
        diff = []
        for j in range(vd.size):
            on = M.read_wrdata(os.path.join(d, f"on{code}_{j}.txt"), names=["v(qi)"])
            diff.append(both_on_difference(on["time"], on["v(qi)"]))
        i_dn = i_up - np.interp(v, vd, diff)

        # read leakage at a rail as no current: a source cannot push past its rail
        i_up, i_dn = (np.where((x < 0) & (x > -LEAK), 0.0, x) for x in (i_up, i_dn))
        for c in (code, code + 1):
            out["codes"][str(c)] = {"i_up": i_up.tolist(), "i_dn": i_dn.tolist()}
    return out, ctx.last_wall


def pump_up_current(sweep, i_meas, v):
    """The up current at the voltages v from a .dc sweep of the holding source: the
    ammeter's current (out to the filter node) is what up sources into out."""
    sweep = np.asarray(sweep, dtype=float)
    i_meas = np.asarray(i_meas, dtype=float)
    if sweep.size != np.asarray(v).size or not np.allclose(sweep, v, atol=1e-6):
        raise MeasureError("the .dc sweep's voltages are not the pump's grid")
    if not np.all(np.isfinite(i_meas)):
        raise MeasureError("NaN in the pump current")
    if np.max(i_meas) <= 0:
        raise MeasureError("the up switch sources no current into out: sign or connection wrong")
    return i_meas


def both_on_difference(t, q, w1=PUMP_W1, w2=PUMP_W2, t1=PUMP_T1, t2=PUMP_T2):
    """up less dn current (A) from the charge meter (V = pC) over two both-on windows."""
    def charge(a, b):
        if not (t[0] <= a < b <= t[-1] * (1 + 1e-12)):
            raise MeasureError(f"window {a:g}..{b:g} s is outside the data")
        return 1e-12 * (np.interp(b, t, q) - np.interp(a, t, q))
    q1 = charge(t1 - 0.2e-9, t1 + w1 + 0.5e-9)
    q2 = charge(t2 - 0.2e-9, t2 + w2 + 0.5e-9)
    return (q2 - q1) / (w2 - w1)


# ---- the pfd and pump in lock -------------------------------------------------------------------

PFD_STEP = 5e-12        # fb's source this much before, then after, ref's
PFD_FIRST, PFD_SECOND = 10, 8
PFD_READ = 4            # cycles read at the end of each part


def edge_pairs(ref, fb, period):
    """t(fb) - t(ref) for each ref edge with an fb edge within half a period."""
    out = []
    for r in ref:
        j = np.argmin(np.abs(fb - r)) if fb.size else None
        if j is None or abs(fb[j] - r) > period / 2:
            raise MeasureError(f"no fb edge within half a period of the ref edge at {r:.4g} s")
        out.append(fb[j] - r)
    return np.array(out)


def overlap(t, up, dn, level, t0, t1):
    """Mean time per cycle that both up and dn are above level, over the pulses of up
    that start in [t0, t1]."""
    ur, uf = M.crossings(t, up, level, "rising"), M.crossings(t, up, level, "falling")
    dr, df = M.crossings(t, dn, level, "rising"), M.crossings(t, dn, level, "falling")
    both = []
    for a in ur[(ur >= t0) & (ur <= t1)]:
        b = uf[uf > a]
        c = dr[np.abs(dr - a) < 1e-9]
        if b.size == 0 or c.size == 0:
            raise MeasureError(f"up pulse at {a:.4g} s has no end or no dn pulse beside it")
        d = df[df > c[0]]
        if d.size == 0:
            raise MeasureError(f"dn pulse at {c[0]:.4g} s has no end")
        both.append(max(0.0, min(b[0], d[0]) - max(a, c[0])))
    if not both:
        raise MeasureError(f"no up pulse in {t0:.4g}..{t1:.4g} s")
    return float(np.mean(both))


def zero_crossing(x, y):
    """x where the line through (x0, y0) and (x1, y1) crosses zero."""
    (x0, x1), (y0, y1) = x, y
    if x1 == x0 or y1 == y0:
        raise MeasureError("the two points do not define a line")
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def pump_in_lock(net, vdd, code, per, t0, fb_source):
    """The bias, ref_buf, pfd, cp, lpf and vwin cells at one code, with the oscillator's
    control input as its load: ref from a 50 Ohm source with 30 ps edges from t0 through a
    ref_buf, fb from the lines fb_source (which must drive node fin) through another. The
    pump's output reaches the control node vc through vmeas, whose current Fq integrates
    on qi (1 V per pC). Returns the deck's lines."""
    pw = per / 2 - 30e-12
    return f"""
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="en", iref="iref", ib_vco="ib_vco", ib_div1="ib_div1",
                                      ib_div2="ib_div2", ib_c2c="ib_c2c", ib_buf="ib_buf", vmid="vmid"))}
vr sr 0 PULSE(0 {vdd} {t0:.6g} 30p 30p {pw:.6g} {per:.6g})
rr sr rin 50
{fb_source}
{instance(net, "ref_buf", "xbr", dict(vdd="vdd", vss="0", **{"in": "rin"}, out="ref"))}
{instance(net, "ref_buf", "xbf", dict(vdd="vdd", vss="0", **{"in": "fin"}, out="fb"))}
Cw_ref ref 0 8f               $ wire estimate: ref_buf to the pfd, ~60 um
Cw_fb fb 0 8f                 $ wire estimate: divider to the pfd, ~60 um
rrs vdd rstb 1k
{instance(net, "pfd", "xpfd", dict(vdd="vdd", vss="0", ref="ref", fb="fb", rstb="rstb", up="up", upb="upb", dn="dn",
                                    dnb="dnb"))}
Cw_up up 0 5f                 $ wire estimate: pfd to pump, ~40 um
Cw_upb upb 0 5f               $ wire estimate
Cw_dn dn 0 5f                 $ wire estimate
Cw_dnb dnb 0 5f               $ wire estimate
rh 0 hold 1k
{chr(10).join(f"vb{k} b{k}s 0 {b * vdd}{chr(10)}rb{k} b{k}s b{k} 1k" for k, b in enumerate(bits(code)) if k)}
{instance(net, "cp", "xcp", dict(vdd="vdd", vss="0", up="up", upb="upb", dn="dn", dnb="dnb", out="out", iref="iref",
                                  b1="b1", b2="b2", b3="b3", hold="hold", vmid="vmid"))}
vmeas out vc 0
Fq 0 qi vmeas 1
Cq qi 0 1p
Rq qi 0 1T
{instance(net, "lpf", "xlpf", dict(vctrl="vc", vss="0"))}
{instance(net, "vwin", "xwin", dict(vdd="vdd", vss="0", vctrl="vc", vlo="vlo", vhi="vhi"))}
XRG vc gc 0 rppd w=0.5u l=3.8u           $ the oscillator's control input: ~2 kOhm to the varactors' gates
XCG gc 0 cap_cmim w=18.3u l=18.3u        $ ~0.5 pF: the varactors' gates
Cw_vc vc 0 20f                $ wire estimate: top-level vctrl route
"""


def pfd_lock(ctx, code, vctrl, fref=F_REF, center=0.0, cycles=(PFD_FIRST, PFD_SECOND, PFD_READ)):
    """The pfd and pump at one code and control voltage with fb a few ps either side of
    ref (or of `center` after it): the static offset (t(fb) - t(ref) where the pump's net
    charge a cycle is zero) and the time both outputs are on at zero phase error. ref
    and fb each come from a 50 Ohm source with 30 ps edges through a ref_buf. cycles are
    the reference cycles of each part and those read at its end. Returns a dict."""
    first, second, read = cycles
    if not (isinstance(read, int) and read >= 2 and first >= read + 1 and second >= read + 1):
        raise MeasureError(f"pfd_lock needs parts longer than the {read!r} cycles read, not {cycles!r}")
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    per = 1 / fref
    t0 = 1e-9
    pw = per / 2 - 30e-12
    tb = t0 + first * per
    tstop = tb + second * per + 0.5e-9
    fb_source = f"""vf sf 0 PULSE(0 {vdd} {t0 + center - PFD_STEP:.6g} 30p 30p {pw:.6g} {per:.6g} {first})
vf2 sf2 sf PULSE(0 {vdd} {tb + center + PFD_STEP:.6g} 30p 30p {pw:.6g} {per:.6g})
rf sf2 fin 50"""
    body = pump_in_lock(net, vdd, code, per, t0, fb_source) + f"""vctl vs 0 {vctrl:.6f}
rhold vs vc 10k
.options method=trap gminsteps=0 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {tstop:.6g} 0 40p
wrdata pfd.txt v(ref) v(fb) v(up) v(dn) v(qi)
.endc
"""
    d = ctx.run("fit_pfd", ctx.deck(f"pfd and pump in lock, code {code}, corner {ctx.corner}", body), outputs=("pfd.txt",))
    data = M.read_wrdata(os.path.join(d, "pfd.txt"), names=["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(qi)"])
    res = pfd_readout(data, vdd, t0, per, tb, second, read)
    res["wall"] = ctx.last_wall
    return res


def pfd_readout(data, vdd, t0, per, tb, second=PFD_SECOND, read=PFD_READ):
    t = data["time"]
    half = vdd / 2
    ref = M.crossings(t, data["v(ref)"], half, "rising")
    fb = M.crossings(t, data["v(fb)"], half, "rising")
    phase, charge, both = [], [], []
    for end in (tb, tb + second * per):
        start = end - (read + 0.5) * per
        r = ref[(ref > start) & (ref < end - 0.5 * per)]
        if r.size != read:
            raise MeasureError(f"{r.size} ref edges in {start:.4g}..{end:.4g} s")
        phase.append(float(np.mean(edge_pairs(r, fb, per))))
        a, b = r[0] - 1e-9, r[0] - 1e-9 + (r.size) * per
        if b > t[-1]:
            raise MeasureError("the charge window runs past the data")
        charge.append(1e-12 * (np.interp(b, t, data["v(qi)"]) - np.interp(a, t, data["v(qi)"])) / r.size)
        both.append(overlap(t, data["v(up)"], data["v(dn)"], half, r[0] - 0.2e-9, r[-1] + 0.2e-9))
    offset = zero_crossing(phase, charge)
    slope = (charge[1] - charge[0]) / (phase[1] - phase[0])
    if not slope > 0:
        raise MeasureError(f"the pump's charge falls as fb comes later ({slope:.3g} C/s): a later fb must give more up")
    reset = both[0] + (both[1] - both[0]) * (0 - phase[0]) / (phase[1] - phase[0])
    return {"offset_s": float(offset), "reset_delay_s": float(reset), "phases": phase, "charges": charge,
            "gain_a": float(slope)}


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


# ---- the oscillator's start and the divider chain -----------------------------------------------

START_EN = 1.0e-9
START_STOP = 50e-9
START_STEPS = 12                # a cycle: enough for the envelope's growth, not for its frequency
NOISE_KICK = 0.1e-15            # ~sqrt(kT C) for ~2 pF a side: the tank's thermal charge
NOISE_EVERY = 0.5e-9
CHAIN_RELEASE = 1.2e-9
CHAIN_STOP = 8.5e-9             # two fb rising edges after the release
CHAIN = (("xd1", "div2_cml", ("tankp", "tankn"), ("d1p", "d1n")),
         ("xd2", "div2_cml", ("d1p", "d1n"), ("d2p", "d2n")),
         ("xc2c", "cml2cmos", ("d2p", "d2n"), ("c4",)),
         ("xdiv8", "div8_tspc", ("c4",), ("fb",)))


def noise_kicks(tstop, seed=1):
    """A stand-in for the tank's thermal noise in a noiseless transient: NOISE_KICK of
    charge every NOISE_EVERY with seeded random signs, 20 ps triangles into tankp."""
    rng = np.random.default_rng(seed)
    pts = ["0 0"]
    for t in np.arange(0.2e-9, tstop, NOISE_EVERY):
        a = rng.choice((-1.0, 1.0)) * 2 * NOISE_KICK / 20e-12
        pts += [f"{t:.6e} 0", f"{t + 10e-12:.6e} {a:.4e}", f"{t + 20e-12:.6e} 0"]
    return f"inoise 0 tankp PWL({' '.join(pts)})"


def envelope(t, vd):
    """(time, amplitude) per cycle: half the peak to peak of vd between rising crossings."""
    x = M.crossings(t, vd, 0.0, "rising")
    out_t, out_a = [], []
    for a, b in zip(x[:-1], x[1:]):
        sel = (t >= a) & (t <= b)
        if np.count_nonzero(sel) >= 3:
            out_t.append((a + b) / 2)
            out_a.append(np.ptp(vd[sel]) / 2)
    return np.array(out_t), np.array(out_a)


def start_time(t, vd, t_en, settle=3e-9, tol=0.01):
    """en to the oscillator at 90 % of its settled swing: (time, swing). The swing is the
    envelope's mean over the last `settle`, which must differ from the mean over the
    `settle` before by less than `tol`."""
    te, amp = envelope(t, vd)
    if te.size < 10:
        raise MeasureError("the oscillator did not start")
    end = te[-1]
    last = amp[te > end - settle]
    before = amp[(te > end - 2 * settle) & (te <= end - settle)]
    if last.size < 3 or before.size < 3:
        raise MeasureError("too few cycles to judge the swing")
    final = float(np.mean(last))
    if abs(np.mean(before) / final - 1) > tol:
        raise MeasureError(f"the swing has not settled {t[-1] * 1e9:.0f} ns into the run "
                           f"({np.mean(before):.3f} then {final:.3f} V)")
    above = np.nonzero(amp >= 0.9 * final)[0]
    return float(te[above[0]] - t_en), final


def held_oscillator(net, vdd, code, vctrl, en_line):
    """Bench lines: supply, bias enable, the oscillator's enable (en_line), the code, and
    the control through the loop filter from a source through 10 kOhm."""
    return "\n".join([
        f"vsup vdd 0 {vdd}",
        f"vbe bes 0 {vdd}",
        "rbe bes en_bias 1k",
        en_line,
        "ren ens en 1k",
        f"vcs vcs 0 {vctrl:.6f}",
        "rcs vcs vctrl 10k",
        instance(net, "lpf", "xlpf", dict(vctrl="vctrl", vss="0")),
    ] + [f"vb{k} b{k}s 0 {b * vdd}\nrb{k} b{k}s b{k} 1k" for k, b in enumerate(bits(code))]) + "\n"


def vco_start(ctx, code, vctrl, f_expect):
    """en_vco high (the bias settled) to the oscillator at 90 % of its swing, its loads
    enabled by the same edge and seeded noise kicks standing in for the tank's thermal
    noise (no initial condition). Returns a dict: start time, swing, wall."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    en = f"ven ens 0 PWL(0 0 {START_EN:.4g} 0 {START_EN + 50e-12:.4g} {vdd})"
    tstep = 1 / (START_STEPS * f_expect)
    body = f"""
{held_oscillator(net, vdd, code, vctrl, en)}
{oscillator(net, bias_en="en_bias")}
{noise_kicks(START_STOP)}
.options method=trap {OP_OPTIONS}
.save v(tankp) v(tankn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tstep:.4g} {START_STOP:.4g} 0 {tstep:.4g}
wrdata start.txt v(tankp) v(tankn)
.endc
"""
    d = ctx.run("fit_start", ctx.deck(f"oscillator start, code {code}, corner {ctx.corner}", body),
                outputs=("start.txt",))
    data = M.read_wrdata(os.path.join(d, "start.txt"), names=["v(tankp)", "v(tankn)"])
    start, swing = start_time(data["time"], data["v(tankp)"] - data["v(tankn)"], START_EN)
    return {"start_s": start, "swing": swing, "wall": ctx.last_wall}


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


# ---- edge noise of the dividers and the reference buffer -------------------------------------------

EDGE_PORTS = {"div2_cml": (("inp", "inn"), ("outp", "outn")), "cml2cmos": (("inp", "inn"), ("out",)),
              "div8_tspc": (("clk",), ("out",)), "ref_buf": (("in",), ("out",))}
EDGE_AC = 10e9          # where the output node's capacitance is read
EDGE_WHITE = 1e9        # where the white density is read
OFFSETS = 10 ** np.arange(3.0, 8.01, 0.5)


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


# ---- timing: bias settling and the hold ------------------------------------------------------------

BIAS_EN = 20e-9
BIAS_STOP = 0.5e-6
BIAS_OUTPUTS = ("iref", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf")
HOLD_STOP = 5e-6
HOLD_STEP = 0.25        # the control starts this far above mid-rail


def settle_time(t, y, t0, tol=0.01, tail=0.1):
    """Time from t0 after which y stays within tol of its final value (the mean over the
    last `tail` of the run), which must itself have settled: the last `tail` and the one
    before it differ by less than tol / 5."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    M._check(t, y)
    span = t[-1] - t0
    last = y[t >= t[-1] - tail * span]
    before = y[(t >= t[-1] - 2 * tail * span) & (t < t[-1] - tail * span)]
    if last.size < 2 or before.size < 2:
        raise MeasureError("too few samples to judge the final value")
    final = float(np.mean(last))
    if final == 0 or abs(np.mean(before) / final - 1) > tol / 5:
        raise MeasureError(f"not settled by the end of the run ({np.mean(before):.4g} then {final:.4g})")
    out = np.nonzero((np.abs(y / final - 1) > tol) & (t >= t0))[0]
    if out.size == 0:
        return 0.0, final
    if out[-1] + 1 >= t.size:
        raise MeasureError("outside the band at the end of the run")
    return float(t[out[-1] + 1] - t0), final


def bias_settle(ctx):
    """en_bias high to every bias current within 1 % of its final value, each output
    into its own user (pump, oscillator, dividers, buffer) with en_vco low and hold high
    as in the bias wait. Returns (time, vmid, wall)."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    meters = "\n".join(f"va_{o} {o}_s {o} 0" for o in BIAS_OUTPUTS)
    body = f"""
vsup vdd 0 {vdd}
vbe bes 0 PWL(0 0 {BIAS_EN:.4g} 0 {BIAS_EN + 50e-12:.4g} {vdd})
rbe bes en_bias 1k
ven en 0 0
vrst rstb 0 0
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="en_bias", **{o: f"{o}_s" for o in BIAS_OUTPUTS}, vmid="vmid"))}
{meters}
{chr(10).join(f"vb{k} b{k} 0 0" for k in range(4))}
{oscillator(net, chain=True, bias=False).replace(" div_rstb ", " rstb ")}
vhold hold 0 {vdd}
{instance(net, "cp", "xcp", dict(vdd="vdd", vss="0", up="0", upb="vdd", dn="0", dnb="vdd", out="vctrl", iref="iref",
                                  b1="b1", b2="b2", b3="b3", hold="hold", vmid="vmid"))}
{instance(net, "lpf", "xlpf", dict(vctrl="vctrl", vss="0"))}
{instance(net, "vwin", "xwin", dict(vdd="vdd", vss="0", vctrl="vctrl", vlo="vlo", vhi="vhi"))}
.options method=trap gminsteps=0 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {BIAS_STOP:.4g} 0 5n
wrdata bias.txt {" ".join(f"i(va_{o})" for o in BIAS_OUTPUTS)} v(vmid)
.endc
"""
    d = ctx.run("fit_bias", ctx.deck(f"bias settling, corner {ctx.corner}", body), outputs=("bias.txt",))
    data = M.read_wrdata(os.path.join(d, "bias.txt"), names=[f"i(va_{o})" for o in BIAS_OUTPUTS] + ["v(vmid)"])
    worst = slowest_settle(data["time"], {o: data[f"i(va_{o})"] for o in BIAS_OUTPUTS}, BIAS_EN)
    _, vmid = settle_time(data["time"], data["v(vmid)"], 0.0)
    return worst, vmid, ctx.last_wall


def slowest_settle(t, currents, t0, least=1e-6):
    """The latest settling time (1 %) over several bias currents, each of which must end
    sourcing at least `least` into its user."""
    if not currents:
        raise MeasureError("no bias currents")
    worst = 0.0
    for name, i in currents.items():
        ts, final = settle_time(t, i, t0)
        if not final > least:
            raise MeasureError(f"bias output {name} carries {final:.3g} A: not sourcing into its user")
        worst = max(worst, ts)
    return worst


def exp_tau(t, y, y_final, hi=0.6, lo=0.05):
    """Time constant of y's relaxation to y_final: a straight line through log|y - y_final|
    while the deviation falls from hi to lo of its largest value."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    M._check(t, y)
    dev = np.abs(y - y_final)
    top = dev.max()
    if not top > 0:
        raise MeasureError("no deviation to relax")
    k0 = int(np.argmax(dev))
    sel = np.arange(t.size) >= k0
    sel &= (dev <= hi * top) & (dev >= lo * top)
    if np.count_nonzero(sel) < 5:
        raise MeasureError("too few samples between the fit's bounds")
    slope = np.polyfit(t[sel], np.log(dev[sel]), 1)[0]
    if not slope < 0:
        raise MeasureError("the deviation does not decay")
    return float(-1 / slope)


def hold_tau(ctx):
    """Time constant of the control's relaxation to vmid with hold high: the pump (both
    switches off) with the loop filter, the window comparators and the oscillator's
    control input on vctrl, started HOLD_STEP above mid-rail."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    body = f"""
vsup vdd 0 {vdd}
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="vdd", iref="iref", ib_vco="ib_vco", ib_div1="ib_div1",
                                      ib_div2="ib_div2", ib_c2c="ib_c2c", ib_buf="ib_buf", vmid="vmid"))}
vhold hs 0 {vdd}
rhold hs hold 1k
rup up 0 150
rupb upb vdd 150
rdn dn 0 150
rdnb dnb vdd 150
{chr(10).join(f"rb{k} b{k} 0 1k" for k in (1, 2, 3))}
{instance(net, "cp", "xcp", dict(vdd="vdd", vss="0", up="up", upb="upb", dn="dn", dnb="dnb", out="vctrl", iref="iref",
                                  b1="b1", b2="b2", b3="b3", hold="hold", vmid="vmid"))}
{instance(net, "lpf", "xlpf", dict(vctrl="vctrl", vss="0"))}
{instance(net, "vwin", "xwin", dict(vdd="vdd", vss="0", vctrl="vctrl", vlo="vlo", vhi="vhi"))}
XRG vctrl gc 0 rppd w=0.5u l=3.8u        $ the oscillator's control input: ~2 kOhm to the varactors' gates
XCG gc 0 cap_cmim w=18.3u l=18.3u        $ ~0.5 pF: the varactors' gates
Cw_vctrl vctrl 0 20f          $ wire estimate: top-level vctrl route
.ic v(vctrl)={vdd / 2 + HOLD_STEP:.4f}
.options method=trap {OP_OPTIONS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {HOLD_STOP:.4g} 0 10n
wrdata hold.txt v(vctrl) v(vmid)
.endc
"""
    d = ctx.run("fit_hold", ctx.deck(f"hold to vmid, corner {ctx.corner}", body), outputs=("hold.txt",))
    data = M.read_wrdata(os.path.join(d, "hold.txt"), names=["v(vctrl)", "v(vmid)"])
    t, v = data["time"], data["v(vctrl)"]
    final = float(data["v(vmid)"][-1])
    if abs(v[-1] - final) > 0.01 * HOLD_STEP:
        raise MeasureError(f"vctrl ends {1e3 * (v[-1] - final):.1f} mV from vmid: the hold has not pulled it in")
    return exp_tau(t, v, final), ctx.last_wall


# ---- the loop filter and the window comparators -------------------------------------------------------

def filter_values(freq, z):
    """R, C1, C2 of vctrl's impedance z(f) (complex): 1/z = s C2 + s C1 / (1 + s R C1).
    C1 + C2 from the lowest frequency, C2 from the highest, R from where C1 turns."""
    from scipy.optimize import least_squares
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.size < 6 or freq.shape != z.shape or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise MeasureError("the filter's impedance needs at least 6 finite, non-zero points")
    w = 2 * np.pi * freq
    y = 1 / z
    ctot = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    if not (ctot > c2 > 0):
        raise MeasureError(f"the impedance is not a filter's: C at the bottom {ctot:.3g} F, at the top {c2:.3g} F")
    c1 = ctot - c2
    g = np.interp(0.5, np.sort(y.real / y.real.max()), np.sort(w))  # where half of 1/R is reached
    r0 = 1 / (g * c1) if g > 0 else 1e4

    def resid(p):
        r, a, b = np.exp(p)
        s = 1j * w
        model = s * b + s * a / (1 + s * r * a)
        return np.concatenate([(model.real - y.real) / np.abs(y), (model.imag - y.imag) / np.abs(y)])

    sol = least_squares(resid, np.log([r0, c1, c2]))
    r, c1, c2 = np.exp(sol.x)
    if np.max(np.abs(sol.fun)) > 0.02:
        raise MeasureError(f"the filter's impedance departs from R, C1, C2 by {100 * np.max(np.abs(sol.fun)):.1f} %")
    return float(r), float(c1), float(c2)


def passives(ctx):
    """The loop filter's R, C1 and C2 from its impedance (.ac of the lpf cell alone), and
    the window comparators' thresholds (.dc sweeps of vctrl down and up). Returns
    ({r_ohm, c1_f, c2_f}, {vlo, vhi}, wall)."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    body = f"""
vsup vdd 0 {vdd}
iz 0 z dc 0 ac 1
{instance(net, "lpf", "xlpf", dict(vctrl="z", vss="0"))}
vc vc 0 {vdd / 2}
{instance(net, "vwin", "xwin", dict(vdd="vdd", vss="0", vctrl="vc", vlo="vlo", vhi="vhi"))}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1e4 1e10
wrdata zf.txt real(v(z)) imag(v(z))
dc vc {vdd / 2} 0 -0.002
wrdata down.txt v(vlo)
dc vc {vdd / 2} {vdd} 0.002
wrdata up.txt v(vhi)
.endc
"""
    d = ctx.run("fit_passives", ctx.deck(f"loop filter and window, corner {ctx.corner}", body),
                outputs=("zf.txt", "down.txt", "up.txt"))
    zf = M.read_wrdata(os.path.join(d, "zf.txt"), names=["real(v(z))", "imag(v(z))"])
    r, c1, c2 = filter_values(zf["frequency"], zf["real(v(z))"] + 1j * zf["imag(v(z))"])
    down = M.read_wrdata(os.path.join(d, "down.txt"), names=["v-sweep", "v(vlo)"])
    up = M.read_wrdata(os.path.join(d, "up.txt"), names=["v-sweep", "v(vhi)"])
    vlo = threshold(down["v-sweep"], down["v(vlo)"], vdd)
    vhi = threshold(up["v-sweep"], up["v(vhi)"], vdd)
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2}, {"vlo": vlo, "vhi": vhi}, ctx.last_wall


def threshold(sweep, out, vdd):
    """The swept voltage where a comparator's output first crosses vdd/2 (one crossing)."""
    sweep, out = np.asarray(sweep, dtype=float), np.asarray(out, dtype=float)
    if sweep.size != out.size or sweep.size < 3:
        raise MeasureError("a threshold needs a sweep")
    s = out - vdd / 2
    i = np.nonzero(np.sign(s[:-1]) != np.sign(s[1:]))[0]
    if i.size != 1:
        raise MeasureError(f"the comparator's output crosses mid-rail {i.size} times in the sweep, not once")
    k = i[0]
    return float(sweep[k] + (sweep[k + 1] - sweep[k]) * s[k] / (s[k] - s[k + 1]))


# ---- the pump's noise in lock --------------------------------------------------------------------------

PUMP_AC = 1e9           # where the dump node's capacitance is read, far above the replica loop's crossover


def replica_input(netlist):
    """The pump's dump node: the net at its replica amplifier's (its one ota's) inp port."""
    _, body = subckt(netlist, "cp")
    ota_ports, _ = subckt(netlist, "ota")
    found = [line.split() for line in body if line.split() and line.split()[-1].lower() == "ota"]
    if len(found) != 1:
        raise SpiceError(f"the pump holds {len(found)} ota instances, not one")
    nets = found[0][1:-1]
    if len(nets) != len(ota_ports) or "inp" not in ota_ports:
        raise SpiceError("the pump's ota instance does not match the ota's ports")
    return nets[ota_ports.index("inp")]


def pump_noise(ctx, code, vctrl, both_on, fref=F_REF):
    """Current noise density into the filter node in lock, averaged over a reference cycle.

    Between the pfd's pulses both currents flow into the dump node, where the replica
    loop holds their difference to the capacitor's current: its noise is the dump node's
    voltage noise times (w C_dump)^2, which keeps the loop's suppression below its
    crossover. For the time both switches are on (both_on a cycle) the same difference
    flows into the filter instead. The density is that of the dump node's current
    (.noise with both switches off, the output held at vctrl; C_dump from .ac) times
    both_on * fref. Returns (density at OFFSETS in A^2/Hz, C_dump, wall)."""
    with open(ctx.netlist) as f:
        net = f.read()
    vdd = ctx.vdd
    duty = both_on * fref
    if not 0 < duty < 0.5:
        raise MeasureError(f"both-on time {both_on:.3g} s is {100 * duty:.1f} % of a reference cycle")
    dump = f"xcp.{replica_input(net)}"
    body = f"""
vsup vdd 0 {vdd}
{instance(net, "bias", "xbias", dict(vdd="vdd", vss="0", en="vdd", iref="iref", ib_vco="ib_vco", ib_div1="ib_div1",
                                      ib_div2="ib_div2", ib_c2c="ib_c2c", ib_buf="ib_buf", vmid="vmid"))}
rup up 0 150
rupb upb vdd 150
rdn dn 0 150
rdnb dnb vdd 150
rh hold 0 1k
{chr(10).join(f"vb{k} b{k}s 0 {b * vdd}{chr(10)}rb{k} b{k}s b{k} 1k" for k, b in enumerate(bits(code)) if k)}
{instance(net, "cp", "xcp", dict(vdd="vdd", vss="0", up="up", upb="upb", dn="dn", dnb="dnb", out="out", iref="iref",
                                  b1="b1", b2="b2", b3="b3", hold="hold", vmid="vmid"))}
vho out 0 dc {vctrl:.6f} ac 0
itest 0 {dump} dc 0 ac 1
.options gminsteps=0 noopiter
.control
set num_threads=1
set filetype=ascii
ac lin 1 {PUMP_AC:g} {PUMP_AC:g}
let cd = 1/abs(imag(v({dump}))*2*pi*{PUMP_AC:g})
echo "cdump = $&cd"
noise v({dump}) vho dec 2 {OFFSETS[0]:g} {1.01 * OFFSETS[-1]:g}
setplot noise1
write dump.raw onoise_spectrum
.endc
"""
    d = ctx.run("fit_pump_noise", ctx.deck(f"pump noise in lock, code {code}, corner {ctx.corner}", body),
                outputs=("dump.raw",))
    with open(os.path.join(d, "ngspice.log")) as f:
        m = re.search(r"^cdump = ([-+0-9.eE]+)\s*$", f.read(), re.M)
    if not m:
        raise MeasureError("the dump node's capacitance was not printed")
    cap = float(m.group(1))
    _, vec = read_raw(os.path.join(d, "dump.raw"))
    if not np.allclose(vec["frequency"], OFFSETS, rtol=1e-6):
        raise MeasureError("dump.raw: frequencies are not the offsets")
    return dump_current(OFFSETS, vec["onoise_spectrum"] ** 2, cap, duty), cap, ctx.last_wall


def dump_current(freq, v_density, cap, duty):
    """Averaged pump current density: duty * (2 pi f C)^2 * the dump node's voltage density."""
    freq, v_density = np.asarray(freq, dtype=float), np.asarray(v_density, dtype=float)
    if freq.shape != v_density.shape or np.any(v_density < 0) or not np.all(np.isfinite(v_density)):
        raise MeasureError("dump node noise missing, negative or not finite")
    if not (cap > 0 and 0 < duty < 1):
        raise MeasureError("the dump capacitance must be positive and the duty within (0, 1)")
    return duty * (2 * np.pi * freq * cap) ** 2 * v_density


# ---- one corner's parameters ---------------------------------------------------------------------------

PARTS = ("passives", "tuning", "pump", "pfd", "bias", "hold", "start", "chain", "isf", "noise")


def lock_point(bands, vdd, target, window=(0.3, None)):
    """The band a search would choose at mid-rail (its frequency there nearest the
    target) and the control voltage inside the window that makes the target in it."""
    lo, hi = window[0], window[1] if window[1] is not None else vdd - 0.3
    mid = [(abs(np.interp(vdd / 2, b["v"], b["f_hz"]) - target), b) for b in bands]
    band = min(mid, key=lambda m: m[0])[1]
    v = np.linspace(lo, hi, 61)
    f = np.interp(v, band["v"], band["f_hz"])
    if np.any(np.diff(f) <= 0):
        raise MeasureError(f"band {band['code']}'s frequency does not rise with the control inside the window")
    if not f[0] <= target <= f[-1]:
        raise MeasureError(f"band {band['code']} does not reach {target / 1e9:.4f} GHz inside the window")
    return band["code"], float(np.interp(target, f, v))


def kvco(band, v):
    """Slope (Hz/V) of a band's curve at v: the quadratic through the three nearest points."""
    x, f = np.asarray(band["v"]), np.asarray(band["f_hz"])
    i = np.sort(np.argsort(np.abs(x - v))[:3])
    return float(np.polyfit(x[i] - v, f[i], 2)[1])


def log_interp(x, xp, yp):
    """yp(xp) read at x on log-log axes (no reading past the ends)."""
    x, xp, yp = (np.asarray(a, dtype=float) for a in (x, xp, yp))
    if np.any(yp <= 0) or x.min() < xp.min() * 0.999 or x.max() > xp.max() * 1.001:
        raise MeasureError("log interpolation outside the data or of a non-positive value")
    return 10 ** np.interp(np.log10(x), np.log10(xp), np.log10(yp))


def simulator_cpu():
    """User CPU seconds of every finished child process (the ngspice runs): unlike the wall
    time, it does not grow with the load that other work puts on the machine."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def fit_corner(ctx, parts=PARTS, log=print):
    """Every part of the model's parameters at the context's corner. Returns (params,
    figures, walls, failures); params is None unless every part ran."""
    vdd = ctx.vdd
    target = N_DIV * F_REF
    with open(ctx.netlist) as f:
        net = f.read()
    missing = [c for c in CELLS if not re.search(rf"^\.subckt\s+{c}\b", net, re.M | re.I)]
    if missing:
        raise SpiceError("the netlist has no subcircuit for " + ", ".join(missing))
    p = {"schema": 1, "source": f"benches/model.py at corner {ctx.corner}, schematic",
         "corner": ctx.corner, "vdd": vdd, "temp": ctx.temp, "n_div": N_DIV, "tap_div": TAP_DIV,
         "noise": {"ref_floor_dbc_hz": -150.0}}
    fig, walls, failures, state = {}, {}, [], {}

    def part(name, fn):
        if name not in parts:
            return
        t0, cpu0 = time.time(), simulator_cpu()
        log(f"# {name} ...")
        try:
            fn()
        except (SpiceError, MeasureError, OSError) as e:
            failures.append(f"{name}: {e}")
            log(f"# {name} FAILED: {e}")
        walls[name] = time.time() - t0
        log(f"# {name} done in {walls[name]:.1f} s, {simulator_cpu() - cpu0:.1f} s of simulator CPU")

    def need(*keys):
        missing = [k for k in keys if k not in state]
        if missing:
            raise MeasureError(f"needs {', '.join(missing)} from an earlier part, which did not run")
        return [state[k] for k in keys]

    def passives_part():
        lpf, window, _ = passives(ctx)
        p["lpf"], p["window"] = lpf, window
        fig.update(r_kohm=lpf["r_ohm"] / 1e3, c1_pf=lpf["c1_f"] * 1e12, c2_pf=lpf["c2_f"] * 1e12,
                   vlo_v=window["vlo"], vhi_v=window["vhi"])

    def tuning_part():
        bands, _ = tuning(ctx, op_options=OP_OPTIONS)
        p["bands"] = [{"code": b["code"], "v": b["v"], "f_hz": b["f_hz"]} for b in bands]
        for b in bands:
            fig[f"kvco_mhz_per_v_b{b['code']}"] = kvco(b, vdd / 2) / 1e6
        code, v = lock_point(bands, vdd, target)
        state.update(code=code, v=v)
        fig.update(lock_code=code, lock_vctrl_v=v, tune_scatter_max_pct=100 * max(b["scatter"] for b in bands))

    def pump_part():
        pump_data, _ = pump(ctx)
        p["pump"] = pump_data
        for c in (0, 8, 15):
            d = pump_data["codes"][str(c)]
            fig[f"icp_up_ua_code{c}"] = 1e6 * float(np.interp(vdd / 2, pump_data["v"], d["i_up"]))
            fig[f"icp_dn_ua_code{c}"] = 1e6 * float(np.interp(vdd / 2, pump_data["v"], d["i_dn"]))

    def pfd_part():
        code, v = need("code", "v")
        r = pfd_lock(ctx, code, v)
        p["pfd"] = {"reset_delay_s": r["reset_delay_s"], "offset_s": r["offset_s"]}
        state["pfd"] = r
        fig.update(reset_delay_ps=r["reset_delay_s"] * 1e12, offset_ps=r["offset_s"] * 1e12,
                   pfd_gain_ua=r["gain_a"] * 1e6)

    def bias_part():
        settle, vmid, _ = bias_settle(ctx)
        state["bias_settle_s"] = settle
        p["vmid"] = vmid
        fig.update(bias_settle_us=settle * 1e6, vmid_v=vmid)

    def hold_part():
        tau, _ = hold_tau(ctx)
        state["hold_tau_s"] = tau
        fig["hold_tau_us"] = tau * 1e6

    def start_part():
        code, v = need("code", "v")
        r = vco_start(ctx, code, v, target)
        state["vco_start_s"] = r["start_s"]
        fig.update(vco_start_ns=r["start_s"] * 1e9, vco_swing_v=r["swing"])

    def chain_part():
        code, v = need("code", "v")
        r = divider_chain(ctx, code, v, target)
        fig["div_ratio"] = r["ratio"]
        stages = dict(r["stages"])
        stages["xbr"] = refbuf_edge(ctx)
        edges, _ = edge_noises(ctx, stages)
        for name, (s2, _, _) in edges.items():
            fig[f"edge_jitter_fs_{name}"] = np.sqrt(s2) * 1e15
        chain = [edges[name] for name in r["stages"]]
        div = edge_phase_noise(r["f_fb"], sum(e[0] for e in chain), sum(e[1] for e in chain))
        ref = edge_phase_noise(F_REF, edges["xbr"][0], edges["xbr"][1])
        p["noise"]["div_rad2_hz"] = {"f_hz": OFFSETS.tolist(), "psd": div.tolist()}
        p["noise"]["refbuf_rad2_hz"] = {"f_hz": OFFSETS.tolist(), "psd": ref.tolist()}

    def isf_part():
        code, v = need("code", "v")
        r = vco_isf(ctx, code, v, target)
        state["isf"] = r
        fig.update(isf_rms_rad_per_fc=r["isf"].rms() * 1e-15, isf_dc_rad_per_fc=r["isf"].a0 * 1e-15,
                   isf_fit_residue_fs=r["residue"] * 1e15)

    def noise_part():
        code, v, pfd_run, isf_run = need("code", "v", "pfd", "isf")
        density, cap, _ = pump_noise(ctx, code, v, pfd_run["reset_delay_s"])
        p["noise"]["pump_a2_hz"] = {"f_hz": OFFSETS.tolist(), "psd": density.tolist()}
        fig["pump_noise_a2_hz_1mhz"] = float(log_interp(1e6, OFFSETS, density))
        r = vco_noise(ctx, code, v, isf_run)
        lin = log_interp(OFFSETS, r["offsets"], r["l"])
        p["noise"]["vco_pn_dbc_hz"] = {"f_hz": OFFSETS.tolist(), "l": I.dbc(lin).tolist()}
        fig["vco_pn_1mhz_dbc"] = float(I.dbc(log_interp(1e6, r["offsets"], r["l"])))
        state["vco_noise"] = r

    for name, fn in (("passives", passives_part), ("tuning", tuning_part), ("pump", pump_part), ("pfd", pfd_part),
                     ("bias", bias_part), ("hold", hold_part), ("start", start_part), ("chain", chain_part),
                     ("isf", isf_part), ("noise", noise_part)):
        part(name, fn)
    if all(k in state for k in ("bias_settle_s", "vco_start_s", "hold_tau_s")):
        p["timing"] = {k: state[k] for k in ("bias_settle_s", "vco_start_s", "hold_tau_s")}
    keys = ("lpf", "window", "bands", "pump", "pfd", "vmid", "timing")
    noise_keys = ("pump_a2_hz", "vco_pn_dbc_hz", "div_rad2_hz", "refbuf_rad2_hz")
    complete = not failures and all(k in p for k in keys) and all(k in p["noise"] for k in noise_keys)
    return (p if complete else None), fig, walls, failures, state


def write_params(params, path):
    with open(path, "w") as f:
        json.dump(params, f, indent=1)
