#!/usr/bin/env python3
"""Logic bench: pll_ctrl closed around the plant, and its reset test."""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
sys.path.insert(0, ROOT)

import logic_runner  # noqa: E402
import synthetic_params  # noqa: E402
from lpf_values import NetlistError, lpf_values  # noqa: E402


def netlist_and_dir(local):
    """The cells' netlist and the run folder: signoff's, or built from circuits/ with --local."""
    if local:
        from coquel.spice import Context
        ctx = Context.local("tt", workdir=os.path.join(ROOT, "build", "logic", "local"))
        return ctx.netlist, ctx.workdir
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise logic_runner.LogicError(f"{name} is not set: run under signoff, or use --local")
    if not os.path.exists(os.environ["SIGNOFF_HEADER"]):
        raise logic_runner.LogicError(f"missing {os.environ['SIGNOFF_HEADER']}")
    return os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--local", action="store_true", help="run outside signoff (netlist from circuits/)")
    parser.add_argument("--plant", help="a Python file with a Plant class to use in place of coquel.plant")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        netlist, workdir = netlist_and_dir(args.local)

        # take the filter from the netlist and the rest from the synthetic parameters
        with open(netlist) as f:
            lpf = lpf_values(f.read())
        print(f"logic: lpf from {netlist}: R {lpf['r_ohm']:.0f} Ohm, C1 {lpf['c1_f'] * 1e12:.2f} pF, "
              f"C2 {lpf['c2_f'] * 1e12:.3f} pF", flush=True)
        params = synthetic_params.params()
        params["lpf"] = lpf
        params["source"] += "; lpf from the lpf subcircuit of the cells' netlist"

        print("logic: reset test in Icarus", flush=True)
        unknowns = logic_runner.reset_test(os.path.join(workdir, "reset"))

        print("logic: closed-loop cases in cocotb", flush=True)
        result = logic_runner.run_cases(params, os.path.join(workdir, "cases"), plant=args.plant)
    except (logic_runner.LogicError, NetlistError, OSError, ImportError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    for check in result["failed"]:
        print(f"logic: FAIL {check['test']}: {check['check']}: {check['detail']}")
    print(f"logic: {len(result['checks'])} checks, {result['failures']} failed")
    for name in ("lock_us", "lock_us_band0", "lock_us_band15", "monitor_detect_us", "monitor_false_flags"):
        print(f"logic: {name} {result['figures'].get(name)} (synthetic parameters)")
    print(f"failures = {result['failures']}")
    print(f"reset_unknowns = {unknowns}")
    print(f"bench_wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
