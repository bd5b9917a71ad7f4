#!/usr/bin/env python3
"""Run one block deck (benches/tb_BLOCK.sp) at one corner, in a run folder of its own.

    scripts/tb.py tb_vco_core                 # typical corner
    scripts/tb.py tb_div2_cml --corner slow   # a locked corner: tt, slow, fast
    scripts/tb.py tb_cp --process ss --vdd 1.14 --temp -40 --res wcs --cap wcs --tag ss_cold

The deck is copied into build/tb/BLOCK/TAG/ with every relative .include or .lib path
made absolute (relative to the deck's folder), and its line '.include corners/tt.sp' replaced by
the header of the chosen corner, written in the same form as the sign-off header. The
kit's .spiceinit is copied beside it at run time (never committed) and ngspice runs
there in batch mode on one thread. What the deck prints is echoed; the log stays in the
run folder.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# The three corners of the specification's locked limits.
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

# The crossings, run once outside CI: slow and cold, fast and hot at low supply, and
# passives against transistors either way.
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ss_bcs": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ff_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}
CORNERS.update(CROSSINGS)


def header(process, vdd, temp, res, cap, hbt, tag):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    m = MODELS.replace("$PDK_ROOT", pdk)
    lines = [
        f"* corner {tag}: {process} vdd={vdd} temp={temp} res={res} cap={cap}",
        f".lib {m}/cornerMOSlv.lib mos_{process}",
        f".lib {m}/cornerMOShv.lib mos_{process}",
        f".lib {m}/cornerRES.lib res_{res}",
        f".lib {m}/cornerCAP.lib cap_{cap}",
        f".lib {m}/cornerHBT.lib hbt_{hbt}",
        f".lib {m}/cornerDIO.lib dio_{process if process in ('tt', 'ss', 'ff') else 'tt'}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def localise(text, corner_file, base=BENCHES):
    out = []
    for line in text.splitlines():
        m = re.match(r"^(\s*\.(?:include|inc|lib)\s+)(\S+)(.*)$", line, re.I)
        if m:
            path = m.group(2).strip("'\"")
            if path == "corners/tt.sp" or path.endswith("/corners/tt.sp"):
                line = f"{m.group(1)}{corner_file}"
            elif not os.path.isabs(path) and not path.startswith("$"):
                line = f"{m.group(1)}{os.path.normpath(os.path.join(base, path))}{m.group(3)}"
        out.append(line)
    return "\n".join(out) + "\n"


def set_param(text, item):
    """Replace the value of the deck's line `.param NAME=VALUE`; a name that the deck does
    not set on a line of its own fails."""
    if "=" not in item:
        sys.exit(f"tb.py: --param {item}: not NAME=VALUE")
    name, value = item.split("=", 1)
    pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)(\S+)\s*$", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        sys.exit(f"tb.py: the deck has no line of its own '.param {name}=...'")
    return pattern.sub(lambda m: m.group(1) + value, text)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("deck", help="tb_BLOCK, or a path to a deck under benches/")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    for k in ("process", "vdd", "temp", "res", "cap", "hbt"):
        ap.add_argument(f"--{k}")
    ap.add_argument("--tag", help="run folder name (default: the corner's)")
    ap.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                    help="set a deck's own .param line NAME=... to VALUE (the deck must have one)")
    ap.add_argument("--timeout", type=int, default=3600, help="seconds before the run is stopped and failed")
    a = ap.parse_args()

    name = os.path.splitext(os.path.basename(a.deck))[0]
    src = a.deck if os.path.exists(a.deck) else os.path.join(BENCHES, name + ".sp")
    if not os.path.exists(src):
        sys.exit(f"tb.py: no deck {src}")
    c = dict(CORNERS[a.corner])
    custom = False
    for k in c:
        v = getattr(a, k)
        if v is not None:
            c[k] = type(c[k])(v)
            custom = True
    tag = a.tag or (a.corner if not custom else "custom")
    if a.param and not a.tag:
        tag += "_" + "_".join(p.replace("=", "") for p in a.param)
    run = os.path.join(ROOT, "build", "tb", name, tag)
    if os.path.isdir(run):
        shutil.rmtree(run)
    os.makedirs(run)
    corner_file = os.path.join(run, "corner.sp")
    with open(corner_file, "w") as f:
        f.write(header(tag=tag, **c))
    with open(src) as f:
        text = f.read()
    for item in a.param:
        text = set_param(text, item)
    with open(os.path.join(run, name + ".sp"), "w") as f:
        f.write(localise(text, corner_file, os.path.dirname(os.path.abspath(src))))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), os.path.join(run, ".spiceinit"))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk, OMP_NUM_THREADS="1")
    t0 = time.time()
    with open(os.path.join(run, "ngspice.log"), "w") as log:
        try:
            p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run, env=env, stdout=log,
                               stderr=subprocess.STDOUT, timeout=a.timeout)
            rc = p.returncode
        except subprocess.TimeoutExpired:
            rc = "timeout"
    wall = time.time() - t0
    with open(os.path.join(run, "ngspice.log")) as f:
        logtext = f.read()
    figures = [l for l in logtext.splitlines() if re.match(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+\s*$", l)]
    print("\n".join(figures))
    # errors, failed measures and stopped runs; gmin or source stepping notices are not
    # failures (ngspice falls back to another method and says so)
    bad = [l for l in re.findall(r"^.*(?:[Ee]rror|failed|Timestep too small|singular matrix).*$", logtext, re.M)
           if "stepping" not in l]
    print(f"run {run}  rc={rc}  wall={wall:.1f} s")
    if rc != 0 or bad:
        for b in bad[:10]:
            print("  !", b)
        sys.exit(1)


if __name__ == "__main__":
    main()
