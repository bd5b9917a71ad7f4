"""pll_ctrl reads and synthesises in Yosys (read_slang) and compiles in Icarus."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_yosys_synthesis_has_flops_and_no_latches():
    script = "read_slang rtl/*.sv --top pll_ctrl; synth -top pll_ctrl"
    run = subprocess.run(["yosys", "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    log = run.stdout
    assert "Build succeeded: 0 errors" in log
    assert not re.search(r"\$_?DLATCH", log, re.I), "latch inferred"
    flops = sum(int(n) for n, kind in re.findall(r"^\s+(\d+)\s+\$_(S?DFFE?_\w+)", log, re.M))
    assert flops >= 100, f"{flops} flops"


def test_icarus_compiles_cleanly(tmp_path):
    sources = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl")) if f.endswith(".sv"))
    run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "pll_ctrl.vvp"), "-s", "pll_ctrl", *sources],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stderr.strip() == "", run.stderr
