"""The flow bench's report reader on written reports."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from coquel import flow_report as fr  # noqa: E402

CASES = os.path.join(HERE, "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_positive_slack_known_answer():
    timing = fr.corner_timing(case("timing_slow.rpt"))
    assert timing == {"corner": "slow", "setup_ns": pytest.approx(7.4508, abs=1e-9),
                      "hold_ns": pytest.approx(0.3713, abs=1e-9)}


def test_negative_slack_keeps_its_sign():
    timing = fr.corner_timing(case("timing_fast_negative.rpt"))
    assert timing["corner"] == "fast"
    assert timing["setup_ns"] == pytest.approx(7.7767, abs=1e-9)
    assert timing["hold_ns"] == pytest.approx(-0.0420, abs=1e-9)


@pytest.mark.parametrize("order", [("timing_slow.rpt", "timing_fast_negative.rpt"),
                                   ("timing_fast_negative.rpt", "timing_slow.rpt")])
def test_worst_slack_over_both_corners_in_either_order(order):
    worst = fr.worst_slacks([fr.corner_timing(case(name)) for name in order])
    assert worst["setup_ns"] == pytest.approx(7.4508, abs=1e-9)
    assert worst["setup_corner"] == "slow"
    assert worst["hold_ns"] == pytest.approx(-0.0420, abs=1e-9)
    assert worst["hold_corner"] == "fast"


def test_worst_slack_needs_both_corners():
    slow = fr.corner_timing(case("timing_slow.rpt"))
    with pytest.raises(fr.FlowReportError, match="fast"):
        fr.worst_slacks([slow])
    with pytest.raises(fr.FlowReportError, match="twice"):
        fr.worst_slacks([slow, slow])


def test_violations_add_drc_and_antenna():
    drc = fr.drc_violations(case("route_two_left.rpt"), case("route_two_left.log"))
    antenna = fr.antenna_violations(case("timing_fast_negative.rpt"))
    assert (drc, antenna, drc + antenna) == (2, 3, 5)


def test_clean_route_reads_zero():
    assert fr.drc_violations("", case("route_clean.log")) == 0
    assert fr.antenna_violations(case("timing_slow.rpt")) == 0


def test_cells_area_and_power_known_answers():
    text = case("timing_slow.rpt")
    assert fr.cell_count(text) == 1316
    assert fr.fill_count(text) == 1614
    assert fr.core_area_um2(text) == pytest.approx(33094.7)
    assert fr.power_mw(text) == pytest.approx(1.095690, rel=1e-6)


def drop(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


def swap(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("name, text", [
    ("no hold section", drop(case("timing_slow.rpt"), "worst slack min")),
    ("no setup section", drop(case("timing_slow.rpt"), "worst slack max")),
    ("no corner header", drop(case("timing_slow.rpt"), "== corner")),
    ("garbled setup", swap(case("timing_slow.rpt"), "max 7.4508", "max 7.45O8")),
    ("infinite hold", swap(case("timing_slow.rpt"), "min 0.3713", "min INF")),
    ("section twice", case("timing_slow.rpt") + "worst slack min 0.5\n"),
])
def test_timing_report_that_cannot_be_read_fails(name, text):
    with pytest.raises(fr.FlowReportError):
        fr.corner_timing(text)


@pytest.mark.parametrize("name, report, log", [
    ("no count in the log", "", drop(case("route_clean.log"), "[INFO DRT-0199]")),
    ("routing did not finish", "", drop(case("route_clean.log"), "[INFO DRT-0198]")),
    ("garbled count", "", swap(case("route_clean.log"), "violations = 0.", "violations = O.")),
    ("report and log disagree", case("route_two_left.rpt"), case("route_clean.log")),
])
def test_route_report_that_cannot_be_read_fails(name, report, log):
    with pytest.raises(fr.FlowReportError):
        fr.drc_violations(report, log)


@pytest.mark.parametrize("reader, text", [
    (fr.antenna_violations, drop(case("timing_slow.rpt"), "[INFO ANT-0002]")),
    (fr.antenna_violations, swap(case("timing_slow.rpt"), "Found 0 net", "Found zero net")),
    (fr.cell_count, drop(case("timing_slow.rpt"), "cells std")),
    (fr.fill_count, swap(case("timing_slow.rpt"), "fill 1614", "fill 16l4")),
    (fr.core_area_um2, swap(case("timing_slow.rpt"), "um2 33094.7", "um2 -33094.7")),
    (fr.power_mw, drop(case("timing_slow.rpt"), "Group ")),
    (fr.power_mw, drop(case("timing_slow.rpt"), "Total ")),
    (fr.power_mw, swap(case("timing_slow.rpt"), "1.095690e-03 100.0%", "2.191380e-03 100.0%")),
])
def test_other_sections_that_cannot_be_read_fail(reader, text):
    with pytest.raises(fr.FlowReportError):
        reader(text)
