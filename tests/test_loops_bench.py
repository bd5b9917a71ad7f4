"""The local-loop bench's netlist edits"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import loops  # noqa: E402
from coquel.fit.netlist import subckt  # noqa: E402
from coquel.spice import SpiceError  # noqa: E402

NETLIST = """
.subckt ota vdd vss inp inn out ibias
.ends ota
.subckt cell vdd vss a b
XA vdd vss node a g ib ota    $ comment
XMD b b vss vss sg13_lv_nmos w=1u l=1u ng=1
XM g node vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends cell
.subckt twice vdd vss
X1 vdd vss p n o i ota
X2 vdd vss p n o i ota
.ends twice
"""


def test_break_moves_only_the_amplifier_input():
    text, ret = loops.broken(NETLIST, "cell")
    assert ret == "node"
    ports, body = subckt(text, "cell_break")
    assert ports == ["vdd", "vss", "a", "b", "loop_forward", "node"]
    assert "XA vdd vss loop_forward a g ib ota" in body
    assert any(line.startswith("XM g node vss") for line in body)


def test_break_at_a_port_adds_no_port():
    text, ret = loops.broken(NETLIST, "cell", pin="inn")
    assert ret == "a"
    ports, body = subckt(text, "cell_break")
    assert ports == ["vdd", "vss", "a", "b", "loop_forward"]
    assert "XA vdd vss node loop_forward g ib ota" in body


@pytest.mark.parametrize("cell", ["twice", "ota"])
def test_break_needs_one_amplifier(cell):
    with pytest.raises(SpiceError):
        loops.broken(NETLIST, cell)


def test_input_diode_copied():
    line = loops.input_diode(NETLIST, "cell", "b", "ib_x", "XLD_x")
    assert line == "XLD_x ib_x ib_x 0 0 sg13_lv_nmos w=1u l=1u ng=1"
    with pytest.raises(SpiceError):
        loops.input_diode(NETLIST, "cell", "a", "ib_x", "XLD_x")


def test_point_labels():
    assert [loops.point_label(v) for v in loops.control_points(1.14)] == ["v0p30", "v0p57", "v0p84"]
    assert [loops.point_label(v) for v in loops.control_points(1.26)] == ["v0p30", "v0p63", "v0p96"]


def test_deck_needs_every_cell():
    with pytest.raises(SpiceError):
        loops.deck_body("* no cells\n", 1.2)


def test_deck_on_the_circuits():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    net = ""
    for cell in loops.CELLS:
        with open(os.path.join(root, "circuits", cell + ".sp")) as f:
            net += f.read() + "\n"
    body = loops.deck_body(net, 1.2)
    assert "vrep rep_f rep_r dc 0 ac 0" in body
    assert "xcp vdd 0 up upb dn dnb vc iref b1 b2 b3 hold vmid rep_f rep_r cp_break" in body
    assert "xbias vdd 0 en iref ib_vco ib_div1 ib_div2 ib_c2c ib_buf vmid vti_f vti_r bias_break" in body
    assert body.count("wrdata") == 8
