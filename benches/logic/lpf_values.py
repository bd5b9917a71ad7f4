"""The loop filter's R, C1 and C2 from the lpf subcircuit of a SPICE netlist."""
import re

RPPD_OHM_PER_SQUARE = 259.2     # rppd sheet: 129.6 Ohm/um at 2 um wide
RPPD_HEADS_OHM = 17.5           # both heads of a 2 um wide rppd
RPPD_WIDTH_UM = 2.0
CMIM_F_PER_UM2 = 1.5e-15

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class NetlistError(ValueError):
    pass


def value(text, params):
    """A number with an SI suffix, or {name} of a subcircuit parameter."""
    text = text.strip()
    m = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
    if m:
        if m.group(1).lower() not in params:
            raise NetlistError(f"unknown parameter {text}")
        return params[m.group(1).lower()]
    m = NUMBER.match(text)
    if not m:
        raise NetlistError(f"cannot read the value {text!r}")
    scale = SUFFIX[m.group(2).lower()] if m.group(2) else 1.0
    return float(m.group(1)) * scale


def logical_lines(text):
    """Lines with continuations joined and comments removed, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError("continuation with no line before it")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


def lpf_values(text, name="lpf"):
    """{r_ohm, c1_f, c2_f} of the subcircuit: R from its first port to an inner node,
    C1 from that node to its second port, C2 across the two ports."""
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of .subckt {name}")
    head = lines[starts[0]].split()
    ports = [w for w in head[2:] if "=" not in w]
    if len(ports) != 2:
        raise NetlistError(f"{name} has ports {ports}, expected vctrl vss")
    params = {}
    for word in re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(head[2:])):
        params[word[0]] = value(word[1], params)
    vctrl, vss = ports

    resistors, caps = [], []
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            break
        words = line.split()
        settings = dict((k, v) for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line))
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0].startswith("x") and len(nodes) == 4 and nodes[3] == "rppd":
            w, length = value(settings["w"], params), value(settings["l"], params)
            if abs(w * 1e6 - RPPD_WIDTH_UM) > 1e-9:
                raise NetlistError(f"rppd {words[0]} is {w * 1e6:g} um wide; heads are known at 2 um only")
            resistors.append((nodes[0], nodes[1], RPPD_OHM_PER_SQUARE * length / w + RPPD_HEADS_OHM))
        elif words[0].startswith("x") and len(nodes) == 3 and nodes[2] == "cap_cmim":
            w, length = value(settings["w"], params), value(settings["l"], params)
            caps.append((nodes[0], nodes[1], CMIM_F_PER_UM2 * (w * 1e6) * (length * 1e6)))
        else:
            raise NetlistError(f"unread line in {name}: {line}")
    else:
        raise NetlistError(f"{name} has no .ends")

    if len(resistors) != 1:
        raise NetlistError(f"{name} has {len(resistors)} resistors, expected one")
    a, b, r = resistors[0]
    if vctrl not in (a, b) or {a, b} & {vss}:
        raise NetlistError(f"{name}: the resistor is not between {vctrl} and an inner node")
    inner = b if a == vctrl else a
    c1 = c2 = 0.0
    for a, b, c in caps:
        pair = {a, b}
        if pair == {inner, vss}:
            c1 += c
        elif pair == {vctrl, vss}:
            c2 += c
        else:
            raise NetlistError(f"{name}: a capacitor between {a} and {b}")
    if c1 <= 0 or c2 <= 0:
        raise NetlistError(f"{name}: C1 {c1} F, C2 {c2} F")
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2}
