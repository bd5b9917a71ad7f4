#!/usr/bin/env python3
"""Logic flow bench"""
import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from coquel import flow_report  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "pll_ctrl.sdc")
TIMING_TCL = os.path.join(ROOT, "benches", "flow_timing.tcl")
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typ": "TYP_LIB_FILES"}


class FlowError(RuntimeError):
    """A flow step or a timing run failed."""


def read(path):
    if not os.path.exists(path):
        raise flow_report.FlowReportError(f"no report {path}")
    with open(path) as f:
        return f.read()


def flow_libraries(work):
    """The Liberty files that the flow itself used, one for each corner."""
    names = [f"print-{LIBRARIES[c]}" for c in LIBRARIES]
    run = subprocess.run(["make", "-s", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
                          f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *names],
                         cwd=work, capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise FlowError(f"the flow's Makefile did not name its libraries: {run.stderr[-500:]}")
    found = dict(line.split(": ", 1) for line in run.stdout.splitlines() if ": " in line)
    libraries = {}
    for corner, variable in LIBRARIES.items():
        files = found.get(variable, "").split()
        if len(files) != 1 or not os.path.exists(files[0]):
            raise FlowError(f"{variable} names {files or 'nothing'}, expected one Liberty file")
        libraries[corner] = files[0]
    return libraries


def run_flow(work):
    log = os.path.join(work, "flow.log")
    print(f"flow: stock flow from rtl/ to a filled layout, log in {log}", flush=True)
    with open(log, "w") as out:
        run = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), work], stdout=out, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        with open(log) as f:
            tail = f.readlines()[-25:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"the flow stopped (exit {run.returncode}), see {log}")


def time_corner(work, results, corner, library):
    """One corner in its own openroad session, on the routed layout and its SPEF."""
    report = os.path.join(work, f"timing_{corner}.rpt")
    env = dict(os.environ, FLOW_CORNER=corner, FLOW_RESULTS=results, FLOW_LIB=library, FLOW_SDC=SDC)
    print(f"flow: timing at {corner} ({os.path.basename(library)})", flush=True)
    with open(report, "w") as out:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", TIMING_TCL],
                             env=env, cwd=work, stdout=out, stderr=subprocess.STDOUT, timeout=600)
    text = read(report)
    if run.returncode != 0 or re.search(r"^(\[ERROR|Error)", text, re.M):
        raise FlowError(f"timing at {corner} failed, see {report}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="the flow's folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    start = time.time()
    work = os.path.abspath(args.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")

        # run the flow afresh, then time the routed layout one corner at a time
        run_flow(work)
        results = os.path.join(work, "results", "ihp-sg13g2", "pll_ctrl", "base")
        libraries = flow_libraries(work)
        reports = {c: time_corner(work, results, c, libraries[c]) for c in LIBRARIES}

        # pick the worst slack over slow and fast
        timings = [flow_report.corner_timing(reports[c]) for c in ("slow", "fast")]
        for timing in timings:
            print(f"flow: {timing['corner']}: setup {timing['setup_ns']:.4f} ns, hold {timing['hold_ns']:.4f} ns")
        worst = flow_report.worst_slacks(timings)

        # add the router's DRC count to the antenna check of the final layout
        route_log = read(os.path.join(work, "logs", "ihp-sg13g2", "pll_ctrl", "base", "5_2_route.log"))
        drc = flow_report.drc_violations(read(os.path.join(work, "reports", "ihp-sg13g2", "pll_ctrl", "base",
                                                           "5_route_drc.rpt")), route_log)
        antenna = flow_report.antenna_violations(reports["slow"])
        print(f"flow: {drc} DRC and {antenna} antenna violations after detailed routing")

        # check that the layout is filled and streamed out
        if flow_report.fill_count(reports["typ"]) == 0:
            raise FlowError("the final layout has no fill cells")
        if not os.path.exists(os.path.join(results, "6_final.gds")):
            raise FlowError("the flow wrote no 6_final.gds")

        cells = flow_report.cell_count(reports["typ"])
        area = flow_report.core_area_um2(reports["typ"])
        power = flow_report.power_mw(reports["typ"])
    except (FlowError, flow_report.FlowReportError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"flow: worst setup at {worst['setup_corner']}, worst hold at {worst['hold_corner']}")
    print("flow: power at typ (1.2 V, 25 C) with every input at an activity of 0.1")
    print(f"setup_slack_ns = {worst['setup_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_ns']:.4f}")
    print(f"route_violations = {drc + antenna}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"power_mw = {power:.4f}")
    print(f"bench_wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
