"""Deck helpers of the fit, on small netlists"""
import os

import numpy as np
import pytest

from coquel.fit.netlist import control_seen, instance, subckt, varactor_probes
from coquel.spice import SpiceError

CASES = os.path.join(os.path.dirname(__file__), "cases")

with open(os.path.join(CASES, "fit_cells.spice")) as f:
    NET = f.read()


# ---- netlist ---------------------------------------------------------------------------------

def test_instance_follows_the_port_order():
    print("instance: nets in the subcircuit's own port order, continuation lines joined")
    assert subckt(NET, "ref_buf")[0] == ["vdd", "vss", "in", "out"]
    line = instance(NET, "ref_buf", "xb", {"out": "o", "in": "i", "vss": "0", "vdd": "vdd"})
    assert line == "xb vdd 0 i o ref_buf"


def test_instance_missing_extra_and_optional_ports():
    nets = dict(vdd="vdd", vss="0", outp="p", outn="n", vctrl="v", ibias="ib", en="en")
    assert instance(NET, "vco_core", "x", dict(nets, b0="b0", **{"?": ("b0",)})).endswith(" en vco_core")
    grown = NET.replace("ibias en\n", "ibias en b0\n", 1)
    assert instance(grown, "vco_core", "x", dict(nets, b0="b0", **{"?": ("b0",)})).endswith(" en b0 vco_core")
    with pytest.raises(SpiceError):
        instance(grown, "vco_core", "x", nets)                       # b0 not connected
    with pytest.raises(SpiceError):
        instance(NET, "vco_core", "x", dict(nets, b0="b0"))          # no such port
    with pytest.raises(SpiceError):
        instance(NET, "nocell", "x", nets)


def test_varactor_probes_and_control_seen():
    print("varactor probes: gate, well and its bias; the control the varactors see")
    probes = varactor_probes(NET)
    assert sorted(probes) == [("gc", "san", "vba"), ("gc", "sap", "vba")]
    t = np.zeros(3)
    data = {"v(xvco.gc)": t + 0.60, "v(xvco.sap)": t + 1.02, "v(xvco.san)": t + 0.98, "v(xvco.vba)": t + 1.0}
    assert np.allclose(control_seen(data, probes), 0.60)              # wells +-20 mV about their bias
    data["v(xvco.sap)"] = t + 1.04
    assert np.allclose(control_seen(data, probes), 0.59)              # a well pushed up reads lower
    with pytest.raises(SpiceError):
        varactor_probes(NET.replace("XRAN vba san", "XRAN vbx sbx"))
    with pytest.raises(SpiceError):
        varactor_probes(NET.replace("sap gc sap sap", "sap gc sap vdd").replace("san gc san san", "san gc x y"))
