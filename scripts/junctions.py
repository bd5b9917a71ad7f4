#!/usr/bin/env python3
"""Junction areas and perimeters of an sg13_lv MOS device, by the kit's own layout rules.

    scripts/junctions.py W NG       # W in um, NG fingers
    scripts/junctions.py 8 4        -> as=... ad=... ps=... pd=...

The formulas are those the kit's sg13_lv_nmos/pmos subcircuits use when as = 0 (end
diffusion z1 = 0.34 um, shared diffusion between gates z2 = 0.38 um, least finger width
0.15 um). Netlists give them explicitly so that every device carries its junctions.
"""
import sys

Z1, Z2, WMIN = 0.34, 0.38, 0.15


def junctions(w_um, ng):
    wf = max(w_um / ng, WMIN)
    if ng % 2:  # odd: source and drain alike
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    pd = (wf + Z2) * ng
    return as_, ad, ps, pd


def fmt(w_um, ng):
    as_, ad, ps, pd = junctions(w_um, ng)
    return f"as={as_:.4g}p ad={ad:.4g}p ps={ps:.4g}u pd={pd:.4g}u"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    print(fmt(float(sys.argv[1]), int(sys.argv[2])))
