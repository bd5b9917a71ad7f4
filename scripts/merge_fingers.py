#!/usr/bin/env python3
"""Parallel MOS fingers of an extracted netlist merged into one device

    scripts/merge_fingers.py IN.spice OUT.spice

Magic writes every finger of a multi-finger MOS as its own device, which costs the
oscillator's benches about a third more run time than the schematic's one device with ng
fingers. Fingers that share gate, bulk, model, length and finger width, and whose drain and
source join the same two nets (in either order), become one device with ng = the finger
count, w the sum, and each net's diffusion area and perimeter kept on that net. Every
other line, the parasitic capacitors included, is copied unchanged, except Magic's ties
of floating islands (the rppd bodies' wells) to ground: at 1e15 Ohm they stop ngspice's
transient with "timestep too small" (bias settling at fast), so they are written at
1 GOhm, whose time constant with the islands' fF is still far beyond any run.
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(RuntimeError):
    pass


def value(text):
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise NetlistError(f"unreadable value {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, params) of a MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS:
        return None
    params = {}
    for w in words[6:]:
        if "=" not in w:
            raise NetlistError(f"{words[0]}: parameter without a value: {w!r}")
        k, v = w.split("=", 1)
        params[k.lower()] = v
    for need in ("w", "l", "as", "ad", "ps", "pd"):
        if need not in params:
            raise NetlistError(f"{words[0]}: no {need}")
    if int(value(params.get("ng", "1"))) != 1 or "m" in params:
        raise NetlistError(f"{words[0]}: a finger is expected to be one device with ng = 1 and no m")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def fmt(x, unit):
    return f"{x / SCALE[unit]:.6g}{unit}"


FLOAT_TIE = "1e9"


def float_tie(line):
    """Magic's Rfloat tie of a floating island, with FLOAT_TIE as its value; else None."""
    words = line.split()
    if len(words) == 4 and words[0].lower().startswith("rfloat"):
        value(words[3])
        return " ".join(words[:3] + [FLOAT_TIE])
    return None


def merge(lines):
    """The netlist's lines with parallel fingers merged."""
    groups, order, out = {}, [], []
    for line in lines:
        tie = float_tie(line)
        if tie is not None:
            out.append(tie)
            continue
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, d, g, s, b, model, p = mos
        key = (frozenset((d, s)), g, b, model, round(value(p["l"]), 15), round(value(p["w"]), 15))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "n": 0, "area": {}, "perim": {}, "p": p}
            order.append(key)
            out.append(key)
        grp = groups[key]
        grp["n"] += 1
        for net, a, per in ((d, "ad", "pd"), (s, "as", "ps")):
            grp["area"][net] = grp["area"].get(net, 0.0) + value(p[a])
            grp["perim"][net] = grp["perim"].get(net, 0.0) + value(p[per])
    if not order:
        raise NetlistError("no MOS devices found")
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        grp = groups[item]
        _, g, b, model, l, w = item
        d, s = grp["d"], grp["s"]
        extra = " ".join(f"{k}={v}" for k, v in grp["p"].items() if k not in ("w", "l", "as", "ad", "ps", "pd", "ng"))
        area_d = grp["area"][d] if d != s else grp["area"][d] / 2
        area_s = grp["area"][s] if d != s else grp["area"][s] / 2
        per_d = grp["perim"][d] if d != s else grp["perim"][d] / 2
        per_s = grp["perim"][s] if d != s else grp["perim"][s] / 2
        text.append(f"{grp['name']} {d} {g} {s} {b} {model} w={fmt(w * grp['n'], 'u')} l={fmt(l, 'u')} ng={grp['n']} "
                    f"ad={fmt(area_d, 'p')} as={fmt(area_s, 'p')} pd={fmt(per_d, 'u')} ps={fmt(per_s, 'u')}"
                    + (f" {extra}" if extra else ""))
    return text


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            lines = f.read().splitlines()
        if not any(l.lower().startswith(".subckt") for l in lines):
            raise NetlistError(f"{argv[0]}: no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 1
    before = sum(1 for l in lines if parse_mos(l))
    after = sum(1 for l in merged if len(l.split()) > 5 and l.split()[5] in MOS)
    with open(argv[1], "w") as f:
        f.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} MOS fingers in {argv[0]} written as {after} devices to {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
