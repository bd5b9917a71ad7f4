#!/usr/bin/env python3
"""Tuning-curve plot of the VCO bench: frequency against control voltage, all 16 bands.

    scripts/plot_vco.py build/vco/tt/vco_curves.csv doc/img/vco_tuning_tt.png

Reads the (band, control voltage, frequency) samples that benches/vco.py writes beside
its runs, draws each band's samples and the curve through them (the same local quadratic
the bench reads its figures on), the control window and the 7.68-8.0 GHz output range.
"""
import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from coquel.vco_measure import TuningCurve  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    src, dst = sys.argv[1], sys.argv[2]
    rows = {}
    corner, vdd = set(), set()
    with open(src) as f:
        for r in csv.DictReader(f):
            rows.setdefault(int(r["band"]), []).append((float(r["control_v"]), float(r["freq_hz"])))
            corner.add(r["corner"])
            vdd.add(float(r["vdd"]))
    if sorted(rows) != list(range(16)) or len(corner) != 1 or len(vdd) != 1:
        sys.exit(f"plot_vco.py: {src} does not hold all 16 bands of one corner")
    corner, vdd = corner.pop(), vdd.pop()
    fig, ax = plt.subplots(figsize=(6.4, 4.6), dpi=90)
    cmap = plt.get_cmap("viridis")
    for b in range(16):
        v, fr = zip(*sorted(rows[b]))
        c = TuningCurve(v, fr, reach_out=0.5)
        x = np.linspace(min(v), max(v), 60)
        col = cmap(b / 15)
        ax.plot(x, [c.freq(xx) / 1e9 for xx in x], color=col, lw=1.2)
        ax.plot(v, np.array(fr) / 1e9, "o", ms=2.5, color=col)
        ax.text(max(v) + 0.01, fr[-1] / 1e9, str(b), fontsize=6, va="center", color=col)
    ax.axhspan(7.68, 8.0, color="0.85", zorder=0, label="output range 7.68-8.0 GHz")
    ax.axvline(0.3, color="0.5", ls="--", lw=0.8)
    ax.axvline(vdd - 0.3, color="0.5", ls="--", lw=0.8, label="control window")
    ax.axvline(vdd / 2, color="0.5", ls=":", lw=0.8, label="mid-rail")
    ax.set_xlabel("control voltage seen by the varactor (V)")
    ax.set_ylabel("tank frequency (GHz)")
    ax.set_title(f"VCO tuning curves, 16 bands (schematic, vco bench, corner {corner})", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(dst)), exist_ok=True)
    fig.savefig(dst)
    print(f"wrote {dst}")


if __name__ == "__main__":
    main()
