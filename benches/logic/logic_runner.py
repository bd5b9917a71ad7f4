"""Runs pll_ctrl's cocotb cases and its Icarus reset test, and reads their results."""
import json
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
RTL = [os.path.join(ROOT, "rtl", name) for name in
       ("sync2.sv", "reset_sync.sv", "tap_counter.sv", "tap_window.sv", "pll_seq.sv", "pll_regs.sv", "pll_ctrl.sv")]
CASES = ("lock_sweep", "search_ends", "search_ends_258", "unreachable_references", "railed_loop",
         "monitor", "false_flags", "standby", "registers", "write_phases")
MODEL_CASES = ("lock_sweep", "monitor", "false_flags")
TIMEOUT_S = 900


class LogicError(RuntimeError):
    pass


def _need(tool):
    if shutil.which(tool) is None:
        raise LogicError(f"{tool} is not on PATH")


def run_cases(params, workdir, cases=CASES, refs=None, plant=None, rtl=RTL):
    """Run the named cocotb cases on params (a dict); returns checks, figures and failures."""
    from cocotb_tools.runner import get_runner

    _need("iverilog")
    _need("vvp")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    for path in rtl:
        if not os.path.exists(path):
            raise LogicError(f"missing {path}")
    params_path = os.path.join(workdir, "params.json")
    with open(params_path, "w") as f:
        json.dump(params, f)
    results_path = os.path.join(workdir, "results.jsonl")
    if os.path.exists(results_path):
        os.remove(results_path)

    env = {"LOGIC_PARAMS": params_path, "LOGIC_RESULTS": results_path,
           "PYTHONPATH": os.pathsep.join([HERE, ROOT, os.environ.get("PYTHONPATH", "")])}
    plant = plant or os.environ.get("LOGIC_PLANT")
    if plant:
        if not os.path.exists(plant):
            raise LogicError(f"no plant file {plant}")
        env["LOGIC_PLANT"] = os.path.abspath(plant)
    elif not os.path.exists(os.path.join(ROOT, "coquel", "plant.py")):
        raise LogicError("coquel/plant.py is missing: the cases need the plant")
    if refs:
        env["LOGIC_REFS"] = ",".join(f"{f:.6f}" for f in refs)

    # build, then run, each to its own log
    runner = get_runner("icarus")
    build_dir = os.path.join(workdir, "sim_build")
    print(f"logic: building pll_ctrl in {build_dir}", flush=True)
    runner.build(sources=rtl, hdl_toplevel="pll_ctrl", build_dir=build_dir, always=True,
                 timescale=("1ns", "1fs"), log_file=os.path.join(workdir, "build.log"))
    print(f"logic: running {', '.join(cases)}", flush=True)
    xml_path = os.path.join(workdir, "results.xml")
    if os.path.exists(xml_path):
        os.remove(xml_path)
    runner.test(hdl_toplevel="pll_ctrl", test_module="logic_cases", testcase=list(cases),
                test_dir=HERE, build_dir=build_dir, extra_env=env, results_xml=xml_path, seed=1,
                log_file=os.path.join(workdir, "sim.log"))
    return read_results(results_path, xml_path, cases)


def read_results(results_path, xml_path, cases):
    """Checks and figures from the cases' own record, cross-checked against cocotb's."""
    if not os.path.exists(xml_path):
        raise LogicError(f"no cocotb results in {xml_path}")
    crashed = []
    ran = set()
    for case in ET.parse(xml_path).getroot().iter("testcase"):
        ran.add(case.get("name"))
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            crashed.append(case.get("name"))
    if crashed:
        raise LogicError(f"cases ended in an exception or were skipped: {', '.join(crashed)}")
    missing = [c for c in cases if c not in ran]
    if missing:
        raise LogicError(f"cases did not run: {', '.join(missing)}")

    if not os.path.exists(results_path):
        raise LogicError(f"no results in {results_path}")
    checks, figures, done = [], {}, set()
    with open(results_path) as f:
        for number, line in enumerate(f, 1):
            try:
                entry = json.loads(line)
                test = entry["test"]
            except (ValueError, KeyError, TypeError):
                raise LogicError(f"{results_path}:{number}: unreadable entry") from None
            if "check" in entry:
                checks.append(entry)
            elif "figure" in entry:
                figures[entry["figure"]] = entry["value"]
            elif entry.get("done"):
                done.add(test)
            else:
                raise LogicError(f"{results_path}:{number}: unknown entry")
    unfinished = [c for c in cases if c not in done]
    if unfinished:
        raise LogicError(f"cases did not finish: {', '.join(unfinished)}")
    failures = [c for c in checks if not c["ok"]]
    return {"checks": checks, "figures": figures, "failures": len(failures), "failed": failures}


def model_figures(params, workdir, refs=None, plant=None):
    """lock_us (worst over the references), monitor_detect_us and monitor_false_flags."""
    refs = refs or [240e6 + 1e6 * k for k in range(11)]
    if len(refs) < 11:
        raise LogicError("lock_us needs at least 11 references")
    result = run_cases(params, workdir, cases=MODEL_CASES, refs=refs, plant=plant)
    out = {}
    for name in ("lock_us", "monitor_detect_us", "monitor_false_flags"):
        value = result["figures"].get(name)
        if value is None:
            raise LogicError(f"no figure {name}: {[c['check'] for c in result['failed']]}")
        out[name] = float(value)
    out["logic_failures"] = result["failures"]
    return out


RESET_LINE = re.compile(r"^reset_unknowns\s*=\s*(\d+)\s*$")


def parse_reset(text):
    """The one 'reset_unknowns = N' line of the reset test's output."""
    found = [int(m.group(1)) for m in map(RESET_LINE.match, text.splitlines()) if m]
    if len(found) != 1:
        raise LogicError(f"reset test printed {len(found)} reset_unknowns lines")
    return found[0]


def reset_test(workdir, rtl=RTL):
    """Icarus reset test: output bits that are unknown at any clk edge after reset."""
    _need("iverilog")
    _need("vvp")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    for path in rtl:
        if not os.path.exists(path):
            raise LogicError(f"missing {path}")
    image = os.path.join(workdir, "reset_tb.vvp")
    tb = os.path.join(HERE, "reset_tb.sv")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "reset_tb", tb, *rtl],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=TIMEOUT_S, cwd=workdir)
    with open(os.path.join(workdir, "reset.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed ({run.returncode}): {run.stderr.strip()}")
    return parse_reset(run.stdout)
