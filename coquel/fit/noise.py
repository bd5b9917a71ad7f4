"""Oscillator and pump noise fit"""
import os
import re

import numpy as np

from coquel import isf as I
from coquel import measure as M
from coquel.fit.netlist import F_REF, OP_OPTIONS, bits, instance, subckt
from coquel.fit.oscillator import oscillator, oscillator_at
from coquel.measure import MeasureError
from coquel.spice import SpiceError


# ---- noise from .noise runs --------------------------------------------------------------

OFFSETS = 10 ** np.arange(3.0, 8.01, 0.5)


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


def log_interp(x, xp, yp):
    """yp(xp) read at x on log-log axes (no reading past the ends)."""
    x, xp, yp = (np.asarray(a, dtype=float) for a in (x, xp, yp))
    if np.any(yp <= 0) or x.min() < xp.min() * 0.999 or x.max() > xp.max() * 1.001:
        raise MeasureError("log interpolation outside the data or of a non-positive value")
    return 10 ** np.interp(np.log10(x), np.log10(xp), np.log10(yp))


# ---- the oscillator's impulse sensitivity ------------------------------------------------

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


# ---- the oscillator's phase noise --------------------------------------------------------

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


# ---- the pump's noise in lock ------------------------------------------------------------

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
