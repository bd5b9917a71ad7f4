# Coquel band bank layout
#
# Paths are relative: run it from the project's root, as make gds does, so that a copy
# of the project writes into its own build folder.
import os
import re
import sys

SCHEMATIC = "circuits/vco_bank.sp"
OUTPUT = "build/gds/vco_bank.gds"

PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    sys.exit("vco_bank.py: PDK_ROOT is not set")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Row plan (um, from a row's bottom edge)
TAP_L = 0.78          # substrate tap strip under each row
RPPD_Y = 1.4          # bias rppd body, laid along x
BN_LINE = (1.45, 1.85)  # the bit's inverse, to both rppd
GATE_LINE = (2.3, 2.7)  # switch gate, both poly buses
SWITCH_Y = 3.1        # switch active
CAP_M5_Y = 1.0        # cmim bottom plate
ROW_MARGIN = 0.5

# Columns of the p half (um, x < 0)
BUS = (-3.6, -3.0)    # switch node x: Metal2 to Metal5, joins the cmim bottom plate
BUS_VIA_X = -3.3
CAP_M5_RIGHT = -3.4   # cmim bottom plate overlaps the bus
MIM_RIGHT = CAP_M5_RIGHT - 0.6
RPPD_X0 = -3.48       # inner end of the rppd body
RAIL = (-8.9, -4.4)   # TopMetal1 tank rail over the inner part of every cmim top plate

# Inverter row (um, from the cell's bottom edge)
INV_NMOS_Y = 1.5
INV_PMOS_Y = 3.3
INV_PAD_Y = 2.55
INV_PITCH = 1.32
NTAP_Y = 4.7
VOFF_LINE = (4.1, 4.4)  # off-state bias rail, between the pMOS and the well taps
DIVIDER_ROWS = (4.7, 3.1, 1.5)  # divider rppd bodies along x, top row first
DIVIDER_INNER_X = 5.5  # inner end of each divider body (|x|)
NWELL_Y = (2.9, 6.2)
FIRST_ROW_Y = 7.0


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def read_devices(path):
    """Instance name -> (nodes, parameters) of every X line in the bank's subcircuit."""
    devices = {}
    with open(path) as f:
        for line in f:
            line = line.split("$")[0].strip()
            if not line.upper().startswith("X"):
                continue
            words = line.split()
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            devices[words[0].upper()] = (nodes, params)
    if not devices:
        sys.exit(f"vco_bank.py: no devices in {path}")
    return devices


def um(value):
    m = re.fullmatch(r"([0-9.]+)u", value)
    if not m:
        raise ValueError(f"size {value!r} is not in um")
    return float(m.group(1))


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vco_bank")
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.pin_index = {name: self.layout.layer(*ld) for name, ld in PINS.items()}
        self.mirror = False

    def x(self, value):
        return -value if self.mirror else value

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.x(x1), self.x(x2)))
        y1, y2 = sorted((y1, y2))
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, xc, yc, size):
        self.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def via_stack(self, xc, yc, low, high, pad=0.39):
        """Vias from metal `low` up to metal `high` at one point, with pads on the metals between."""
        for k in range(low, high):
            self.square(VIAS[k - 1], xc, yc, 0.19)
            if k > low:
                self.square(METALS[k - 1], xc, yc, pad)

    def device(self, name, params, angle, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"vco_bank.py: the kit has no PCell {name}")
        trans = pya.DCplxTrans(1, angle, False, x, y)
        if self.mirror:
            trans = pya.DCplxTrans(1, 0, True, 0, 0) * pya.DCplxTrans(1, 180, False, 0, 0) * trans
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def label(self, layer, text, x1, y1, x2, y2):
        x1, x2 = sorted((self.x(x1), self.x(x2)))
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(self.pin_index[layer]).insert(box)
        self.top.shapes(self.pin_index[layer]).insert(pya.DText(text, pya.DTrans(box.center().x, box.center().y)))


def main():
    devices = read_devices(SCHEMATIC)
    d = Drawing()

    # size the rows
    bits = []
    for k in range(4):
        _, cap = devices[f"XA{k}"]
        _, sw = devices[f"XS{k}"]
        _, res = devices[f"XRX{k}"]
        side = um(cap["w"])
        if um(cap["l"]) != side or devices[f"XB{k}"][1]["w"] != cap["w"]:
            sys.exit(f"vco_bank.py: bit {k}'s cmim are not matched squares")
        fingers = int(sw["ng"])
        finger = snap(int(um(sw["w"]) / fingers / GRID) * GRID)
        length = snap(fingers * 0.51 + 0.3)
        height = max(SWITCH_Y + length, CAP_M5_Y + side + 1.2) + ROW_MARGIN
        bits.append(dict(k=k, cap=cap, sw=sw, res=res, side=side, fingers=fingers, finger=finger,
                         length=length, height=snap(height), rl=um(res["l"])))
    row_y = {}
    y = FIRST_ROW_Y
    for bit in sorted(bits, key=lambda b: -b["k"]):
        row_y[bit["k"]] = y
        y = snap(y + bit["height"])
    top_strip_y = y
    height = snap(top_strip_y + TAP_L)
    widest = max(b["side"] for b in bits)
    edge = snap(-MIM_RIGHT + widest + 0.6 + 1.0)

    # place the inverters and the spine
    ox0 = snap(-(0.025 + 3 * INV_PITCH + 0.66) / 2)
    spine = {}
    for j, k in enumerate((3, 2, 1, 0)):
        ox = snap(ox0 + j * INV_PITCH)
        nparams = devices[f"XI{k}N"][1]
        pparams = devices[f"XI{k}P"][1]
        d.device("nmos", dict(w=nparams["w"], l=nparams["l"], ng=nparams["ng"]), 0, ox, INV_NMOS_Y)
        d.device("pmos", dict(w=pparams["w"], l=pparams["l"], ng=pparams["ng"]), 0, ox, INV_PMOS_Y)
        nw, pw = um(nparams["w"]), um(pparams["w"])

        # tie the nMOS source to vss and the pMOS source to the off-state rail
        d.rect("Metal1", ox + 0.07, 0.6, ox + 0.23, INV_NMOS_Y + 0.1)
        d.rect("Metal1", ox + 0.07, INV_PMOS_Y + pw - 0.1, ox + 0.23, VOFF_LINE[1])

        # join the drains into the inverse
        d.rect("Metal1", ox + 0.58, INV_NMOS_Y + 0.05, ox + 0.74, INV_PMOS_Y + pw - 0.05)
        d.rect("Metal1", ox + 0.515, INV_PAD_Y - 0.15, ox + 0.805, INV_PAD_Y + 0.15)

        # join the gates and contact them beside the drain line
        d.rect("GatPoly", ox + 0.34, INV_NMOS_Y + nw + 0.1, ox + 0.47, INV_PMOS_Y - 0.1)
        d.rect("GatPoly", ox - 0.17, INV_PAD_Y - 0.15, ox + 0.47, INV_PAD_Y + 0.15)
        d.square("Cont", ox + 0.025, INV_PAD_Y, 0.16)
        d.rect("Metal1", ox - 0.25, INV_PAD_Y - 0.19, ox + 0.30, INV_PAD_Y + 0.19)

        # lift input and inverse to their spine lines
        spine[f"b{k}"] = snap(ox + 0.025)
        spine[f"b{k}n"] = snap(ox + 0.66)
        for net in (f"b{k}", f"b{k}n"):
            d.via_stack(spine[net], INV_PAD_Y, 1, 3)
            d.square("Metal3", spine[net], INV_PAD_Y, 0.39)
    inv_left = ox0 - 0.6
    inv_right = snap(ox0 + 3 * INV_PITCH + 0.81 + 0.6)

    # draw the well, one implant over the four pMOS, the well taps and the vdd rail
    d.rect("NWell", inv_left, NWELL_Y[0], inv_right, NWELL_Y[1])
    d.rect("pSD", ox0 - 0.18, INV_PMOS_Y - 0.3, ox0 + 3 * INV_PITCH + 0.99, INV_PMOS_Y + 0.9)
    for xt in (inv_left + 0.8, inv_right - 1.8):
        d.device("ntap1", dict(w="1u", l="1u"), 0, xt, NTAP_Y)
    d.rect("Metal1", -DIVIDER_INNER_X + 0.13, NTAP_Y + 0.03, inv_right - 0.3, NTAP_Y + 0.97)
    d.label("Metal1", "vdd", inv_left + 0.8, NTAP_Y + 0.1, inv_left + 1.8, NTAP_Y + 0.9)

    # draw the off-state divider: two rppd on the left (vdd to voff), three on the right
    # (voff to vss), bodies along x between |x| = DIVIDER_INNER_X and the outer heads
    heads = {}
    chain = {(-1, 0): "XRV1", (-1, 1): "XRV2", (1, 0): "XRV3", (1, 1): "XRV4", (1, 2): "XRV5"}
    for (side, row), name in chain.items():
        res = devices[name][1]
        rl = um(res["l"])
        y0 = DIVIDER_ROWS[row]
        x0 = -DIVIDER_INNER_X if side < 0 else DIVIDER_INNER_X + rl
        d.device("rppd", dict(w=res["w"], l=res["l"]), 90, x0, y0)
        ends = sorted(((x0 + 0.13, x0 + 0.43), (x0 - rl - 0.43, x0 - rl - 0.13)), key=lambda e: abs(e[0]))
        heads[(side, row)] = dict(inner=ends[0], outer=ends[1], y=(y0 + 0.02, y0 + 0.48))

    def join(a, b, end):
        xa = heads[a][end]
        d.rect("Metal1", xa[0], heads[b]["y"][0], xa[1], heads[a]["y"][1])

    join((-1, 1), (-1, 0), "outer")
    join((1, 1), (1, 0), "outer")
    join((1, 2), (1, 1), "inner")

    # run the rail across the inverters to both divider ends at voff
    d.rect("Metal1", -DIVIDER_INNER_X + 0.13, VOFF_LINE[0], DIVIDER_INNER_X - 0.13, VOFF_LINE[1])
    for side, row in ((-1, 1), (1, 0)):
        xa, ya = heads[(side, row)]["inner"], heads[(side, row)]["y"]
        d.rect("Metal1", xa[0], min(ya[0], VOFF_LINE[0]), xa[1], max(ya[1], VOFF_LINE[1]))

    # tie the bottom of the chain to the right vss strap
    xa, ya = heads[(1, 2)]["outer"], heads[(1, 2)]["y"]
    d.rect("Metal1", xa[0], ya[0], edge - 0.4, ya[1])

    # run the spine up to each bit's row
    for bit in bits:
        yb = row_y[bit["k"]]
        k = bit["k"]
        ends = {f"b{k}": yb + sum(GATE_LINE) / 2, f"b{k}n": yb + sum(BN_LINE) / 2}
        for net, y_end in ends.items():
            xs = spine[net]
            d.rect("Metal3", xs - 0.15, INV_PAD_Y, xs + 0.15, y_end)
            d.via_stack(xs, y_end, 1, 3)
            d.square("Metal3", xs, y_end, 0.39)
    for k in range(4):
        xs = spine[f"b{k}"]
        d.label("Metal3", f"b{k}", xs - 0.15, INV_PAD_Y + 0.6, xs + 0.15, INV_PAD_Y + 1.4)

    # draw the substrate tap strips and the vss straps
    for ys in [0.0] + [row_y[k] for k in range(4)] + [top_strip_y]:
        d.device("ptap1", dict(w=f"{2 * edge:.3f}u", l=f"{TAP_L}u"), 0, -edge, ys)
    for d.mirror in (False, True):
        d.rect("Metal1", -edge, 0.1, -edge + 0.8, height - 0.1)
    d.mirror = False
    d.label("Metal1", "vss", -1.0, 0.15, 1.0, 0.65)

    # draw each bit's row
    for bit in bits:
        k, yb = bit["k"], row_y[bit["k"]]
        finger, length, fingers = bit["finger"], bit["length"], bit["fingers"]
        ys0 = yb + SWITCH_Y

        # place the switch with its fingers along x
        sw = bit["sw"]
        dx = snap(finger / 2)
        d.device("nmos", dict(w=sw["w"], l=sw["l"], ng=sw["ng"]), 90, dx, ys0)
        left, right = dx - finger, dx
        top_finger = ys0 + 0.47 + 0.51 * (fingers - 1)

        # join the gates on both sides and contact them below the active
        d.rect("Metal1", min(spine[f"b{k}"] - 0.3, left - 0.6), yb + GATE_LINE[0],
               max(spine[f"b{k}"] + 0.3, right + 0.6), yb + GATE_LINE[1])
        d.rect("Metal1", -3.35, yb + BN_LINE[0], 3.35, yb + BN_LINE[1])
        for d.mirror in (False, True):
            edge_x = left if not d.mirror else -right
            d.rect("GatPoly", edge_x - 0.40, yb + sum(GATE_LINE) / 2 - 0.15, edge_x - 0.10, top_finger)
            d.square("Cont", edge_x - 0.25, yb + sum(GATE_LINE) / 2, 0.16)
        d.mirror = False

        # bring the strips out: odd ones to the p side (x), even ones to the n side (y)
        for i in range(fingers + 1):
            yc = ys0 + 0.15 + 0.51 * i
            d.mirror = i % 2 == 0
            edge_x = left if not d.mirror else -right
            d.rect("Metal1", BUS_VIA_X - 0.15, yc - 0.08, edge_x + 0.05, yc + 0.08)
            d.rect("Metal1", BUS_VIA_X - 0.145, yc - 0.145, BUS_VIA_X + 0.145, yc + 0.145)
            d.via_stack(BUS_VIA_X, yc, 1, 5)
        d.mirror = False

        for d.mirror in (False, True):
            # stack the switch node's bus up to the cmim bottom plate
            for metal in METALS[1:]:
                d.rect(metal, BUS[0], ys0, BUS[1], ys0 + length)

            # place the cmim beside its switch
            name = f"X{'B' if d.mirror else 'A'}{k}"
            cap = devices[name][1]
            side = bit["side"]
            d.device("cmim", dict(w=cap["w"], l=cap["l"]), 0, MIM_RIGHT - side, yb + CAP_M5_Y + 0.6)

            # place the bias rppd along x under the cmim, its outer end up to the bottom plate
            res = devices[f"XR{'Y' if d.mirror else 'X'}{k}"][1]
            rl = um(res["l"])
            d.device("rppd", dict(w=res["w"], l=res["l"]), 90, RPPD_X0, yb + RPPD_Y)
            d.via_stack(RPPD_X0 - rl - 0.28, yb + RPPD_Y + 0.25, 1, 5)
        d.mirror = False

    # draw the tank rails over the top plates
    cap_bottom = row_y[3] + CAP_M5_Y + 0.6 + 0.4
    cap_top = row_y[0] + CAP_M5_Y + 0.6 + bits[0]["side"] - 0.4
    for d.mirror, net in ((False, "p"), (True, "n")):
        d.rect("TopMetal1", RAIL[0], cap_bottom, RAIL[1], cap_top)
        mid = (cap_bottom + cap_top) / 2
        d.label("TopMetal1", net, RAIL[0], mid - 1.0, RAIL[1], mid + 1.0)
    d.mirror = False

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    d.layout.write(OUTPUT)
    box = d.top.dbbox()
    print(f"vco_bank.py: wrote {OUTPUT}, {box.width():.2f} um x {box.height():.2f} um "
          f"({box.width() * box.height():.0f} um2)")


if __name__ == "__main__":
    main()
