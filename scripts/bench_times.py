#!/usr/bin/env python3
"""Print each command bench's wall time at each corner from a signoff run's logs.

    scripts/bench_times.py build/signoff/coquel

Each bench prints its own wall time as a figure (vco: vco_wall_s; vco_drift: drift_wall_s;
loop: bench_wall_s for all its passes, loop_wall_s for the closed-loop pass). A bench or corner whose log is
missing, or has no such line, is an error (exit 1), never a blank.
"""
import glob
import os
import re
import sys

WALL = {"vco": ["vco_wall_s"], "vco_drift": ["drift_wall_s"], "loop": ["bench_wall_s", "loop_wall_s"]}
# the architecture's CI-time budgets, minutes a corner (the drift bench has none)
BUDGET_MIN = {"vco": 4, "loop": 14}


def main(run):
    spec = os.path.join(run, "spec")
    bad = 0
    for bench, names in WALL.items():
        logs = sorted(glob.glob(os.path.join(spec, bench, "*", "command.log")))
        if not logs:
            print(f"{bench}: no command logs under {spec}/{bench}")
            bad = 1
            continue
        for log in logs:
            corner = os.path.basename(os.path.dirname(log))
            txt = open(log).read()
            vals = {}
            for n in names:
                m = re.search(rf"^{n}\s*=\s*([-+0-9.eE]+)\s*$", txt, re.M)
                if m:
                    vals[n] = float(m.group(1))
            if len(vals) != len(names):
                print(f"{bench} {corner}: no wall-time figure in {log}")
                bad = 1
                continue
            total = vals[names[0]]
            extra = "".join(f", {n} {vals[n] / 60:.1f} min" for n in names[1:])
            budget = BUDGET_MIN.get(bench)
            mark = "" if budget is None or total <= 60 * budget else f"  (over the {budget} min budget)"
            print(f"{bench:9s} {corner:5s} {total / 60:5.1f} min{extra}{mark}")
    return bad


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
