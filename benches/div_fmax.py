#!/usr/bin/env python3
"""Frequency sweep of a divider deck: at which input frequencies does it divide, at one corner.

    benches/div_fmax.py tb_div2_cml --corner slow --ghz 6.8:12:0.2
    benches/div_fmax.py tb_div2_cml --corner tt --ghz 1,2,4,6.8
    benches/div_fmax.py tb_div8_tspc --corner slow --ghz 1:5:0.1
    benches/div_fmax.py tb_div2_cml --corner ss_bcs --ghz 7:9.6:0.4 --set seed=0 --set kick=20u
    benches/div_fmax.py tb_div2_cml --corner slow --ghz 8.7 --amps 0.05:0.35:0.025

The deck is run once for each frequency, with its `.param fin=` line set, through
scripts/tb.py (so each run is a plain deck run at the chosen corner, in its own folder
build/tb/DECK/fmax_CORNER_fF). Each deck writes a waveform file (time and signals centred
on zero: differential CML, or CMOS less vdd/2); division() checks every stage listed for
the deck in DECKS. A point divides when every stage does.

Figures printed:
    fmax_ghz       the highest tested frequency at and below which every tested point divides
    fmin_ghz       the lowest tested frequency (printed only when it divides)
    fail_above_ghz the lowest tested frequency that fails (printed when one does)
With --amps the deck's `.param amp=` (peak a side, V) is swept at each frequency instead, and
    amin_mv_F      the least tested amplitude at and above which every tested amplitude
                   divides at F MHz (none if the largest one fails)
is printed for each frequency. --set NAME=VALUE sets any other `.param NAME=` line.
A point whose deck measures failed (a divider that stops dividing leaves no output edge where
the deck looks for one) is judged from its waveform file; any other error fails the sweep
(exit 1), as does a lowest point that does not divide: a check that cannot run never reads
as a pass.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from coquel.measure import MeasureError, crossings, read_wrdata  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import tb  # noqa: E402

# For each deck: its waveform file, the window start (s), and the stages checked as
# (input column, output column, ratio, least output swing peak-to-peak in V).
DECKS = {
    "tb_div2_cml": dict(data="div2_cml.txt", t0=3e-9,
                        stages=[("vin", "vd1", 2, 0.05), ("vd1", "vd2", 2, 0.05)]),
    "tb_div8_tspc": dict(data="div8_tspc.txt", t0=None,
                         stages=[("vclk", "vout", 8, 0.6)]),
    "tb_div4_tspc": dict(data="div4_tspc.txt", t0=None,
                         stages=[("vclk", "vout", 4, 0.6)]),
}


@dataclass
class Division:
    ratio: float        # mean output period / mean input period
    ok: bool            # every output period within tol of `expected` input periods, swing met
    periods: int        # output periods checked
    worst: float        # largest |output period / input period - expected| found
    swing: float        # output peak-to-peak over the window, V


def division(t, vin, vout, expected, t0=None, min_swing=0.05, tol=0.2):
    """Does vout divide vin by `expected` over t >= t0?

    Periods come from rising zero crossings (signals centred on zero). Every output period
    must lie within tol (in input periods) of `expected` input periods, there must be at
    least two whole output periods, and the output's peak-to-peak swing in the window must
    reach min_swing. An input that cannot be measured (bad arrays, NaN, fewer than three
    input periods in the window) raises MeasureError; an output that does not divide gives
    ok=False.
    """
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if t.ndim != 1 or vin.shape != t.shape or vout.shape != t.shape or t.size < 4:
        raise MeasureError("time, input and output must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("NaN or infinite samples")
    if not (isinstance(expected, (int, np.integer)) and expected >= 2):
        raise MeasureError(f"expected ratio must be an integer >= 2, not {expected!r}")
    t0 = t[0] if t0 is None else t0
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"window start {t0:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    xin = crossings(t, vin, 0.0, "rising")
    xin = xin[xin >= t0]
    if xin.size < 4:
        raise MeasureError(f"{xin.size} rising input crossings after {t0:g} s; need 4")
    tin = (xin[-1] - xin[0]) / (xin.size - 1)
    m = t >= t0
    swing = float(np.ptp(vout[m]))
    xo = crossings(t, vout, 0.0, "rising")
    xo = xo[xo >= t0]
    if xo.size < 3:
        return Division(float("nan"), False, max(xo.size - 1, 0), float("inf"), swing)
    per = np.diff(xo) / tin
    worst = float(np.max(np.abs(per - expected)))
    ratio = float(np.mean(per))
    ok = bool(worst <= tol and swing >= min_swing)
    return Division(ratio, ok, int(per.size), worst, swing)


def fmax(points):
    """points: {frequency: divides (bool)}. Returns (fmax, fail_above).

    fmax is the highest tested frequency at and below which every tested point divides;
    fail_above the lowest failing point (None if none fails). A sweep whose lowest point
    fails has no fmax: MeasureError.
    """
    if not points:
        raise MeasureError("no points")
    fs = sorted(points)
    if not points[fs[0]]:
        raise MeasureError(f"the lowest point {fs[0]:g} does not divide")
    best, fail = fs[0], None
    for f in fs:
        if not points[f]:
            fail = f
            break
        best = f
    return best, fail


def set_param(text, name, value):
    """The deck text with its one `.param NAME=...` line set to value."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise MeasureError(f"bad parameter name {name!r}")
    value = f"{value:.6g}" if isinstance(value, (int, float)) else str(value)
    if not re.fullmatch(r"[-+0-9.eE]+[a-zA-Z]*", value):
        raise MeasureError(f"bad value {value!r} for {name}")
    new, n = re.subn(rf"(?im)^(\s*\.param\s+{name}\s*=\s*)\S+", lambda mo: f"{mo.group(1)}{value}", text)
    if n != 1:
        raise MeasureError(f"the deck has {n} '.param {name}=' lines; need exactly one")
    return new


def set_fin(text, fin):
    """The deck text with its `.param fin=...` line set to fin (Hz)."""
    return set_param(text, "fin", float(fin))


def least_amplitude(points):
    """points: {amplitude: divides (bool)}. The least tested amplitude at and above which
    every tested amplitude divides. A sweep whose largest amplitude fails has no figure:
    MeasureError."""
    if not points:
        raise MeasureError("no points")
    amps = sorted(points, reverse=True)
    if not points[amps[0]]:
        raise MeasureError(f"the largest amplitude {amps[0]:g} does not divide")
    least = amps[0]
    for a in amps:
        if not points[a]:
            break
        least = a
    return least


def absolute_includes(text, base):
    """The deck text with relative .include/.lib paths made absolute against base (the
    deck's own folder), so that a copy of the deck runs from any folder; the corner line
    (corners/tt.sp) stays as it is for the runner to replace."""
    out = []
    for line in text.splitlines():
        mo = re.match(r"^(\s*\.(?:include|inc|lib)\s+)(\S+)(.*)$", line, re.I)
        if mo:
            path = mo.group(2).strip("'\"")
            if path != "corners/tt.sp" and not os.path.isabs(path) and not path.startswith("$"):
                line = f"{mo.group(1)}{os.path.normpath(os.path.join(base, path))}{mo.group(3)}"
        out.append(line)
    return "\n".join(out) + "\n"


def parse_ghz(spec):
    """'1,2,4' or '6.8:12:0.2' (start:stop:step, stop included) -> sorted GHz values."""
    out = []
    for part in spec.split(","):
        part = part.strip()
        if ":" in part:
            a, b, s = (float(x) for x in part.split(":"))
            if s <= 0 or b < a:
                raise ValueError(f"bad range {part!r}")
            n = int(round((b - a) / s))
            out += [round(a + i * s, 6) for i in range(n + 1)]
        elif part:
            out.append(float(part))
    return sorted(set(out))


# A deck's own measures fail when its divider does not divide (no output edge where one is
# due); the run is still measurable from its waveform file. Any other error is a failed run.
_MEAS_ERR = re.compile(r"meas(ure)?\b|out of interval|no such vector|no such variable|RHS .* invalid|checkvalid", re.I)
_ANY_ERR = re.compile(r"[Ee]rror|failed|Timestep too small|singular matrix")


def other_errors(log_path):
    """Error lines of an ngspice log that are not failed measures (all of them if unreadable)."""
    try:
        with open(log_path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        return [f"no log: {e}"]
    if not any("No. of Data Rows" in l for l in lines):
        return ["the simulation did not complete"]
    return [l for l in lines if _ANY_ERR.search(l) and not _MEAS_ERR.search(l)]


def check_point(deck, data_path):
    """Read one run's waveform file and check each stage. Returns list of Division."""
    spec = DECKS[deck]
    cols = read_wrdata(data_path, [c for st in spec["stages"] for c in st[:2]])
    t = cols[next(iter(cols))]
    t0 = spec["t0"]
    if t0 is None:
        t0 = t[0] + 0.5 * (t[-1] - t[0])
    return [division(t, cols[a], cols[b], r, t0, sw) for a, b, r, sw in spec["stages"]]


def run_point(deck, corner_args, ghz, tag_corner, params=()):
    src = os.path.join(ROOT, "benches", deck + ".sp")
    with open(src) as f:
        text = set_fin(f.read(), ghz * 1e9)
    for name, value in params:
        text = set_param(text, name, value)
    text = absolute_includes(text, os.path.dirname(src))
    extra = "".join(f"_{n}{v}" for n, v in params)
    tag = f"fmax_{tag_corner}_f{ghz:.3f}{extra}".replace(".", "p")
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, deck + ".sp")
        with open(path, "w") as f:
            f.write(text)
        p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "tb.py"), path, "--tag", tag]
                           + corner_args, capture_output=True, text=True)
    run = os.path.join(ROOT, "build", "tb", deck, tag)
    if p.returncode != 0:
        bad = other_errors(os.path.join(run, "ngspice.log"))
        if bad:
            return ghz, None, f"run failed (see {run}/ngspice.log): {bad[:2]}"
    try:
        res = check_point(deck, os.path.join(run, DECKS[deck]["data"]))
    except MeasureError as e:
        return ghz, None, f"unmeasurable: {e}"
    return ghz, res, ""


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("deck", choices=sorted(DECKS))
    ap.add_argument("--corner", default="tt", choices=sorted(tb.CORNERS))
    for k in ("process", "vdd", "temp", "res", "cap"):
        ap.add_argument(f"--{k}")
    ap.add_argument("--tag", help="name of a custom corner (with --process etc.)")
    ap.add_argument("--ghz", required=True, help="frequencies: '1,2,4' or 'start:stop:step' (GHz)")
    ap.add_argument("--amps", help="amplitudes (V peak a side): '0.1,0.2' or 'start:stop:step'")
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="another .param of the deck")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    a = ap.parse_args()
    corner_args = ["--corner", a.corner]
    custom = False
    for k in ("process", "vdd", "temp", "res", "cap"):
        v = getattr(a, k)
        if v is not None:
            corner_args += [f"--{k}", v]
            custom = True
    tag_corner = (a.tag or "custom") if custom else a.corner
    params = []
    for item in a.set:
        name, _, value = item.partition("=")
        if not value or name in ("fin", "amp"):
            sys.exit(f"div_fmax: bad --set {item!r}")
        params.append((name, value))
    ghzs = parse_ghz(a.ghz)
    amps = parse_ghz(a.amps) if a.amps else [None]
    jobs = [(g, am) for g in ghzs for am in amps]

    def one(job):
        g, am = job
        p = params + ([("amp", f"{am:g}")] if am is not None else [])
        return run_point(a.deck, corner_args, g, tag_corner, p)

    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        results = list(ex.map(one, jobs))
    points, bad = {}, False
    for (ghz, am), (_, res, err) in zip(jobs, results):
        where = f"{ghz:7.3f} GHz" + (f", {1000 * am:4.0f} mV" if am is not None else "")
        if res is None:
            print(f"  {where}: {err}")
            bad = True
            continue
        ok = all(r.ok for r in res)
        points[(ghz, am)] = ok
        desc = "; ".join(f"stage {i + 1}: ratio {r.ratio:.3f}, worst {r.worst:.3f}, swing {1000 * r.swing:.0f} mV"
                         for i, r in enumerate(res))
        print(f"  {where}: {'divides' if ok else 'FAILS'}  ({desc})")
    if bad:
        print("div_fmax: a run failed or could not be measured; no figure")
        sys.exit(1)
    try:
        if a.amps:
            for g in ghzs:
                least = least_amplitude({am: points[(g, am)] for am in amps})
                print(f"amin_mv_{g * 1000:.0f} = {1000 * least:g}")
        else:
            by_f = {g: points[(g, None)] for g in ghzs}
            best, fail = fmax(by_f)
            print(f"fmin_ghz = {min(by_f):g}")
            print(f"fmax_ghz = {best:g}")
            if fail is not None:
                print(f"fail_above_ghz = {fail:g}")
    except MeasureError as e:
        print(f"div_fmax: {e}; no figure")
        sys.exit(1)

if __name__ == "__main__":
    main()
