"""Reports of the logic's stock flow: slack, violations, cells, area and power.

Every function raises FlowReportError on a report it cannot read (a missing section, a
garbled number, a section given twice); none returns a default in its place.
"""
import math
import re


class FlowReportError(ValueError):
    """A flow report is missing, incomplete or garbled."""


def _one(text, pattern, what):
    """The single match of pattern, whose group 1 must be a finite number."""
    loose = re.findall(pattern.replace("(NUMBER)", r"(\S+)"), text, re.M)
    if not loose:
        raise FlowReportError(f"no {what}")
    if len(loose) > 1:
        raise FlowReportError(f"{what} given {len(loose)} times")
    try:
        value = float(loose[0])
    except ValueError:
        raise FlowReportError(f"{what}: {loose[0]!r} is not a number")
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {loose[0]!r}")
    return value


def corner_timing(text):
    """Worst setup and hold slack (ns) from one corner's timing report.

    The report holds '== corner NAME', 'worst slack max X' (setup and recovery) and
    'worst slack min X' (hold and removal), each once.
    """
    corners = re.findall(r"^== corner (\S+)\s*$", text, re.M)
    if len(corners) != 1:
        raise FlowReportError(f"{len(corners)} corner headers, expected one")
    return {"corner": corners[0],
            "setup_ns": _one(text, r"^worst slack max (NUMBER)\s*$", f"setup slack at {corners[0]}"),
            "hold_ns": _one(text, r"^worst slack min (NUMBER)\s*$", f"hold slack at {corners[0]}")}


def worst_slacks(timings, corners=("slow", "fast")):
    """The worst setup and hold slack over the corners, and the corner of each."""
    by_corner = {}
    for timing in timings:
        if timing["corner"] in by_corner:
            raise FlowReportError(f"corner {timing['corner']} given twice")
        by_corner[timing["corner"]] = timing
    missing = [c for c in corners if c not in by_corner]
    if missing:
        raise FlowReportError(f"no timing at {', '.join(missing)}")
    setup = min((by_corner[c]["setup_ns"], c) for c in corners)
    hold = min((by_corner[c]["hold_ns"], c) for c in corners)
    return {"setup_ns": setup[0], "setup_corner": setup[1], "hold_ns": hold[0], "hold_corner": hold[1]}


def drc_violations(drc_report, route_log):
    """Detailed-route DRC violations: the router's last count, checked against its report.

    The router writes one 'violation type:' entry per violation into its report (an
    empty file when there is none) and logs 'Number of violations = N' per iteration.
    """
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", route_log, re.M)
    if not counts:
        raise FlowReportError("the route log has no violation count")
    if "Complete detail routing" not in route_log:
        raise FlowReportError("the route log does not finish detailed routing")
    try:
        last = int(counts[-1])
    except ValueError:
        raise FlowReportError(f"route log: {counts[-1]!r} is not a count")
    listed = len(re.findall(r"^violation type:", drc_report, re.M))
    if listed != last:
        raise FlowReportError(f"the DRC report lists {listed} violations, the route log {last}")
    return last


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas in the report."""
    return int(_one(text, r"^\[INFO ANT-0002\] Found (NUMBER) net violations\.\s*$", "antenna check"))


def cell_count(text):
    """Standard cells without fill, from 'cells std N fill M'."""
    cells = _one(text, r"^cells std (NUMBER) fill \S+\s*$", "cell count")
    if cells <= 0 or cells != int(cells):
        raise FlowReportError(f"cell count {cells}")
    return int(cells)


def fill_count(text):
    """Fill cells, from 'cells std N fill M'."""
    fill = _one(text, r"^cells std \S+ fill (NUMBER)\s*$", "fill count")
    if fill < 0 or fill != int(fill):
        raise FlowReportError(f"fill count {fill}")
    return int(fill)


def core_area_um2(text):
    area = _one(text, r"^core area um2 (NUMBER)\s*$", "core area")
    if area <= 0:
        raise FlowReportError(f"core area {area}")
    return area


def power_mw(text):
    """Total power in mW from OpenSTA's report_power (its table is in W)."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M):
        raise FlowReportError("no power table")
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, re.M)
    if len(rows) != 1:
        raise FlowReportError(f"{len(rows)} power totals, expected one")
    try:
        internal, switching, leakage, total = (float(v) for v in rows[0])
    except ValueError:
        raise FlowReportError(f"power total {rows[0]} is not numeric")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3) or total <= 0:
        raise FlowReportError(f"power total {total} W does not add up")
    return total * 1e3
