"""Loop filter values read from the lpf subcircuit of a netlist."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

from lpf_values import NetlistError, lpf_values  # noqa: E402

CASES = os.path.join(HERE, "cases", "logic")


def read(path):
    with open(path) as f:
        return f.read()


def test_project_filter():
    lpf = lpf_values(read(os.path.join(ROOT, "circuits", "lpf.sp")))
    assert lpf["r_ohm"] == pytest.approx(129.6 * 77.02 + 17.5, abs=0.5)          # ~10 kOhm
    assert lpf["c1_f"] == pytest.approx(4 * 1.5e-15 * 68.98 ** 2, rel=1e-6)      # ~28.6 pF
    assert lpf["c2_f"] == pytest.approx(1.5e-15 * 22.15 ** 2, rel=1e-6)          # ~0.74 pF


def test_other_values_and_node_order():
    lpf = lpf_values(read(os.path.join(CASES, "lpf_other_values.sp")))
    assert lpf["r_ohm"] == pytest.approx(5201.5)
    assert lpf["c1_f"] == pytest.approx(11.25e-12)
    assert lpf["c2_f"] == pytest.approx(0.6e-12)


def test_filter_among_other_cells():
    text = ".subckt ota a b\n.ends ota\n" + read(os.path.join(ROOT, "circuits", "lpf.sp")) + "\n.subckt vwin a\n.ends vwin\n"
    assert lpf_values(text)["r_ohm"] == pytest.approx(10000, abs=1)


@pytest.mark.parametrize("name", ["lpf_plain_resistor.sp", "lpf_narrow.sp", "lpf_bridged.sp",
                                  "lpf_unknown_parameter.sp", "lpf_no_ends.sp"])
def test_unread_filters_fail(name):
    with pytest.raises(NetlistError):
        lpf_values(read(os.path.join(CASES, name)))


def test_missing_or_doubled_filter_fails():
    text = read(os.path.join(ROOT, "circuits", "lpf.sp"))
    with pytest.raises(NetlistError):
        lpf_values(".subckt ota a b\n.ends ota\n")
    with pytest.raises(NetlistError):
        lpf_values(text + "\n" + text)
