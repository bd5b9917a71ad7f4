#!/usr/bin/env python3
"""Phase detector slide: fb one part in a hundred fast, then slow, over more than a whole
cycle of phase each way, against the ideal tri-state detector on the same edges.

    benches/pfd_slide.py --corner slow
"""
import argparse
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coquel.measure import MeasureError, read_wrdata  # noqa: E402
from coquel.pfd_slide import slide  # noqa: E402
from scripts.tb import CORNERS  # noqa: E402

RUNS = (("fast", "slide_fast.txt"), ("slow", "slide_slow.txt"))
NAMES = ["v(ref)", "v(fb)", "v(up)", "v(dn)"]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    a = ap.parse_args()
    vdd = CORNERS[a.corner]["vdd"]
    start = time.time()

    # simulate both slides
    print(f"pfd_slide: simulating at {a.corner}", flush=True)
    deck = os.path.join(ROOT, "benches", "tb_pfd_slide.sp")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "tb.py"), deck, "--corner", a.corner])
    if p.returncode != 0:
        sys.exit("pfd_slide: the simulation failed")
    run = os.path.join(ROOT, "build", "tb", "tb_pfd_slide", a.corner)

    # compare each slide with the ideal detector
    worst, lost = [], 0
    for tag, name in RUNS:
        print(f"pfd_slide: reading the {tag} slide", flush=True)
        try:
            d = read_wrdata(os.path.join(run, name), names=NAMES)
            r = slide(d["time"], d["v(ref)"], d["v(fb)"], d["v(up)"], d["v(dn)"], vdd)
        except MeasureError as e:
            sys.exit(f"pfd_slide: {tag} slide: {e}")
        if r["cycles_slipped"] < 1.0:
            sys.exit(f"pfd_slide: {tag} slide covers {r['cycles_slipped']:.2f} of a cycle, not a whole one")
        worst.append(r["dev_max_pct"])
        lost += r["lost_edges"]
        for at in r["lost_at"]:
            print(f"pfd_slide: {tag} slide, edge lost after the reset in the cycle from {1e9 * at:.3f} ns", flush=True)
        print(f"pfd_slide_{tag}_dev_max_pct = {r['dev_max_pct']:.3f}")
        print(f"pfd_slide_{tag}_lost_edges = {r['lost_edges']}")
        print(f"pfd_slide_{tag}_cycles = {r['cycles_slipped']:.3f}")
        print(f"pfd_slide_{tag}_reset_ps = {1e12 * r['reset']:.1f}")
        print(f"pfd_slide_{tag}_delay_ps = {1e12 * r['delay']:.1f}")
    print(f"pfd_slide_dev_max_pct = {max(worst):.3f}")
    print(f"pfd_slide_lost_edges = {lost}")
    print(f"bench_wall_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
