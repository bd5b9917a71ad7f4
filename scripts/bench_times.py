#!/usr/bin/env python3
"""Bench wall times of sign-off runs

    scripts/bench_times.py signoff/coquel.toml build/signoff/coquel [signoff/bank.toml build/signoff/bank ...]
"""
import glob
import os
import re
import sys
import tomllib

WALL = re.compile(r"^bench_wall_s\s*=\s*(\S+)\s*$", re.M)


class TimesError(RuntimeError):
    pass


def expected_runs(config):
    """(bench, corner, samples) of every run that a whole run of this configuration makes:
    samples is 0 for the corner's own run, else the mismatch samples a row asks there."""
    with open(config, "rb") as f:
        cfg = tomllib.load(f)
    parts = [cfg]
    for inc in [cfg.get("include")] if isinstance(cfg.get("include"), str) else cfg.get("include", []):
        with open(inc, "rb") as f:
            parts.append(tomllib.load(f))
    corners = [c["name"] for part in parts for c in part.get("corner", [])]
    if not corners:
        raise TimesError(f"{config}: no corners")
    samples = {}
    for part in parts:
        for row in part.get("spec", []):
            if row.get("samples"):
                bench = row["figure"].split(".")[0]
                for c in row.get("corners", corners):
                    samples[(bench, c)] = max(samples.get((bench, c), 0), int(row["samples"]))
    runs = []
    for bench in cfg.get("bench", []):
        if "command" not in bench:
            continue
        if bench.get("no_corners"):
            runs.append((bench["name"], None, 0))
        else:
            runs += [(bench["name"], c, 0) for c in corners]
            runs += [(bench["name"], c, samples[(bench["name"], c)]) for c in corners if (bench["name"], c) in samples]
    if not runs:
        raise TimesError(f"{config}: no command benches")
    return runs


def wall_minutes(log):
    with open(log) as f:
        found = WALL.findall(f.read())
    if len(found) != 1:
        raise TimesError(f"{log}: {len(found)} bench_wall_s lines; need one")
    try:
        return float(found[0]) / 60
    except ValueError:
        raise TimesError(f"{log}: unparsed bench_wall_s {found[0]!r}")


def collect(config, run):
    """Rows (place, bench, corner, minutes) of the spec runs and of every fault's reruns."""
    rows = []
    for bench, corner, samples in expected_runs(config):
        folder = os.path.join(run, "spec", bench)
        logs = sorted(glob.glob(os.path.join(folder, "*", "command.log")))
        if samples:
            logs = [p for p in logs if re.fullmatch(rf"{re.escape(corner)}_sample_\d+", os.path.basename(os.path.dirname(p)))]
            if len(logs) != samples:
                raise TimesError(f"{bench} {corner}: {len(logs)} mismatch sample logs under {folder}; need {samples}")
        elif corner is not None:
            logs = [p for p in logs if os.path.basename(os.path.dirname(p)) == corner]
        if not logs:
            raise TimesError(f"{bench} {corner or ''}: no command log under {folder}")
        for log in logs:
            rows.append(("spec", bench, os.path.basename(os.path.dirname(log)), wall_minutes(log)))
    spec_logs = {os.path.realpath(p) for p in glob.glob(os.path.join(run, "spec", "*", "*", "command.log"))}
    for log in sorted(glob.glob(os.path.join(run, "**", "command.log"), recursive=True)):
        if os.path.realpath(log) in spec_logs:
            continue
        parts = os.path.relpath(log, run).split(os.sep)
        rows.append(("/".join(parts[:-3]) or "other", parts[-3], parts[-2], wall_minutes(log)))
    return rows


def main(argv):
    if not argv or len(argv) % 2:
        print(__doc__, file=sys.stderr)
        return 2
    rows = []
    try:
        for config, run in zip(argv[::2], argv[1::2]):
            rows += [(os.path.basename(run),) + r for r in collect(config, run)]
    except (TimesError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"bench_times: {e}")
        return 1
    for name, place, bench, corner, minutes in rows:
        print(f"{name:8s} {place:14s} {bench:10s} {corner:18s} {minutes:6.1f} min")
    print(f"sum of bench wall times: {sum(r[-1] for r in rows):.1f} bench-minutes "
          f"({len(rows)} runs, fault reruns included)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
