"""Merging an extracted netlist's parallel MOS fingers"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import merge_fingers as mf  # noqa: E402

NET = """* test
.subckt bank p n vss b0
X0 y3 b3 x3 vss sg13_lv_nmos ad=0.4p pd=2.6u as=0.3p ps=2.0u w=2.0u l=0.13u pre_layout=0
X1 x3 b3 y3 vss sg13_lv_nmos ad=0.4p pd=2.6u as=0.3p ps=2.0u w=2.0u l=0.13u pre_layout=0
X2 y3 b3 x3 vss sg13_lv_nmos ad=0.4p pd=2.6u as=0.3p ps=2.0u w=2.0u l=0.13u pre_layout=0
X3 y3 b2 x3 vss sg13_lv_nmos ad=0.4p pd=2.6u as=0.3p ps=2.0u w=2.0u l=0.13u pre_layout=0
X4 y3 b3 x3 vss sg13_lv_nmos ad=0.4p pd=2.6u as=0.3p ps=2.0u w=2.0u l=0.26u pre_layout=0
X5 p x3 cap_cmim l=5u w=5u
Cw0 p vss 4e-15
Cw1 x3 net_1 2e-16
Rfloat0 net_1 0 1e15
.ends bank
"""


def mos_lines(text):
    return [l for l in text if len(l.split()) > 5 and l.split()[5].startswith("sg13_lv")]


def params(line):
    return dict(w.split("=") for w in line.split()[6:])


def test_fingers_merge_in_either_orientation():
    out = mf.merge(NET.splitlines())
    mos = mos_lines(out)
    assert len(mos) == 3                                   # X0-X2 merged; X3 (other gate) and X4 (other l) kept
    first = params(mos[0])
    assert mos[0].split()[:5] == ["X0", "y3", "b3", "x3", "vss"]
    assert first["ng"] == "3" and mf.value(first["w"]) == pytest.approx(6e-6)
    # y3 gets two drains and one source: 0.4 + 0.4 + 0.3 pF; x3 the rest
    assert mf.value(first["ad"]) == pytest.approx(1.1e-12)
    assert mf.value(first["as"]) == pytest.approx(1.0e-12)
    assert mf.value(first["pd"]) == pytest.approx(7.2e-6)
    assert first["pre_layout"] == "0"
    assert "X5 p x3 cap_cmim l=5u w=5u" in out and "Cw0 p vss 4e-15" in out
    assert "Cw1 x3 net_1 2e-16" in out
    assert "Rfloat0 net_1 0 1e9" in out and "Rfloat0 net_1 0 1e15" not in out


def test_missing_parameter_or_value_fails():
    bad = NET.replace("as=0.3p ", "", 1)
    with pytest.raises(mf.NetlistError):
        mf.merge(bad.splitlines())
    with pytest.raises(mf.NetlistError):
        mf.merge(NET.replace("w=2.0u", "w=two", 1).splitlines())
    with pytest.raises(mf.NetlistError):
        mf.merge(["* nothing", ".subckt a b", ".ends"])
    with pytest.raises(mf.NetlistError):
        mf.merge(NET.replace("net_1 0 1e15", "net_1 0 huge").splitlines())


def test_command_line(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(NET)
    assert mf.main([str(src), str(tmp_path / "out.spice")]) == 0
    assert len(mos_lines((tmp_path / "out.spice").read_text().splitlines())) == 3
    assert mf.main([str(tmp_path / "missing.spice"), str(tmp_path / "o.spice")]) == 1
    assert mf.main([str(src)]) == 2
