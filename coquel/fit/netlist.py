"""Deck helpers of the fit"""
import numpy as np

from coquel.spice import SpiceError


F_REF = 245e6
N_DIV = 32
TAP_DIV = 128


# Go straight to source stepping for the operating point: the default direct and
# gmin-stepped search takes ~600 Newton iterations on the oscillator's decks, this ~75,
# and both land on the same point.
OP_OPTIONS = "gminsteps=0 noopiter"


# ---- subcircuits and instances -----------------------------------------------------------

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


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


# ---- the varactors -----------------------------------------------------------------------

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
