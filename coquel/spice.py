"""Running ngspice for a command bench: the corner's header, the cells' netlist, a run folder.

Under signoff a command bench gets SIGNOFF_HEADER (the corner's .lib lines, .temp and
.param vdd) and SIGNOFF_NETLIST (the listed cells' subcircuits). Context.from_env() reads
them; Context.local(corner) builds the same two files from circuits/ for design work
outside signoff. Each deck runs in its own folder under the context's directory, with the
kit's .spiceinit copied beside it, on one thread, and any ngspice error or missing
output raises SpiceError.
"""
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

CELLS = ["bias", "vco_core", "vco_bank", "coil", "div2_cml", "cml2cmos", "div8_tspc", "div4_tspc",
         "ref_buf", "pfd", "cp", "ota", "lpf", "vwin", "out_buf"]


# drawn cells: design runs take their extracted netlist (make extracted), as signoff does
EXTRACTED = {"vco_bank": os.path.join(ROOT, "build", "extracted", "vco_bank.merged.spice")}


class SpiceError(RuntimeError):
    pass


def _float_env(name):
    v = os.environ.get(name)
    if v is None:
        raise SpiceError(f"{name} is not set")
    return float(v)


PROGRESS_EVERY = 30.0


def reached(log):
    """The last transient time in ngspice's progress lines ('Reference value : t') of a
    log that is still being written, or None if it has none yet."""
    with open(log, "rb") as f:
        f.seek(0, os.SEEK_END)
        f.seek(max(0, f.tell() - 4096))
        tail = f.read().decode("ascii", "replace")
    found = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)\r", tail)
    return float(found[-1]) if found else None


class Context:
    def __init__(self, corner, vdd, temp, header, netlist, workdir):
        self.corner, self.vdd, self.temp = corner, vdd, temp
        self.header, self.netlist, self.workdir = header, netlist, workdir
        for p in (header, netlist):
            if not os.path.exists(p):
                raise SpiceError(f"missing {p}")
        os.makedirs(workdir, exist_ok=True)

    @classmethod
    def from_env(cls):
        for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
            if not os.environ.get(k):
                raise SpiceError(f"{k} is not set: run under signoff, or use --local CORNER")
        return cls(os.environ["SIGNOFF_CORNER"], _float_env("SIGNOFF_VDD"), _float_env("SIGNOFF_TEMP"),
                   os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])

    @classmethod
    def local(cls, corner, workdir=None, cells=CELLS, schematic=False, **override):
        """Header and netlist at a named corner (tt, slow, fast) or a custom one: the
        extracted netlist of a drawn cell, else circuits/ (all of circuits/ with schematic)."""
        import tb  # scripts/tb.py: the corner table and header writer
        c = dict(tb.CORNERS[corner])
        c.update({k: v for k, v in override.items() if v is not None})
        tag = corner if not override else "custom"
        workdir = workdir or os.path.join(ROOT, "build", "local", tag)
        os.makedirs(workdir, exist_ok=True)
        hdr = os.path.join(workdir, "header.spice")
        with open(hdr, "w") as f:
            f.write(tb.header(tag=tag, **c))
        net = os.path.join(workdir, "cells.spice")
        with open(net, "w") as f:
            for cell in cells:
                p = os.path.join(ROOT, "circuits", cell + ".sp")
                if cell in EXTRACTED and not schematic:
                    p = EXTRACTED[cell]
                    if not os.path.exists(p):
                        raise SpiceError(f"no extracted {cell} ({p}): run make extracted")
                if os.path.exists(p):
                    with open(p) as g:
                        f.write(g.read() + "\n")
        return cls(tag, float(c["vdd"]), float(c["temp"]), hdr, net, workdir)

    def at(self, temp, vdd, workdir):
        """The same process, R/C and cells at another temperature and supply: this header
        with its .temp and .param vdd lines replaced (both must be there, once each)."""
        with open(self.header) as f:
            text = f.read()
        text, nt = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.M)
        text, nv = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text, flags=re.M)
        if nt != 1 or nv != 1:
            raise SpiceError(f"{self.header}: {nt} .temp and {nv} .param vdd lines; need one of each")
        os.makedirs(workdir, exist_ok=True)
        hdr = os.path.join(workdir, "header.spice")
        with open(hdr, "w") as f:
            f.write(text)
        return Context(f"{self.corner}_{temp:g}C_{vdd:g}V", float(vdd), float(temp), hdr, self.netlist, workdir)

    def deck(self, title, body, includes=()):
        """A whole deck: title, the corner's header, the cells, other includes, then body."""
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {p}" for p in includes]
        return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"

    def run(self, name, text, timeout=1800, outputs=(), progress=None):
        """Run one deck in workdir/name; returns the folder. Fails on any error.

        progress, if given, is called about every PROGRESS_EVERY seconds with the time
        that the transient has reached (from ngspice's own progress lines), or None
        before the first."""
        d = os.path.join(self.workdir, name)
        if os.path.isdir(d):
            shutil.rmtree(d)
        os.makedirs(d)
        with open(os.path.join(d, name + ".sp"), "w") as f:
            f.write(text)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        shutil.copy(os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), os.path.join(d, ".spiceinit"))
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk, OMP_NUM_THREADS="1")
        t0 = time.time()
        log = os.path.join(d, "ngspice.log")
        with open(log, "w") as lf:
            p = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=d, env=env, stdout=lf,
                                 stderr=subprocess.STDOUT)
            while True:
                try:
                    p.wait(timeout=PROGRESS_EVERY if progress else timeout)
                    break
                except subprocess.TimeoutExpired:
                    if time.time() - t0 > timeout:
                        p.kill()
                        p.wait()
                        raise SpiceError(f"{name}: ngspice ran past {timeout} s")
                    if progress:
                        progress(reached(log))
        self.last_wall = time.time() - t0
        with open(log) as lf:
            txt = lf.read()
        bad = [l for l in re.findall(r"^.*(?:[Ee]rror|Timestep too small|singular matrix|failed).*$", txt, re.M)
               if "stepping" not in l]
        if p.returncode != 0 or bad:
            raise SpiceError(f"{name}: ngspice exit {p.returncode}; " + "; ".join(bad[:5]) + f" (see {log})")
        for o in outputs:
            if not os.path.exists(os.path.join(d, o)):
                raise SpiceError(f"{name}: no output {o} (see {log})")
        return d
