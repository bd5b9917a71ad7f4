"""Parameter loader and its interpolation helpers"""
import copy
import json
import math

import numpy as np
import pytest

from cases import synthetic_params as syn
from coquel.params import ParamError, load


@pytest.fixture(scope="module")
def raw():
    return syn.params()


def test_load_dict_file_and_params(raw, tmp_path):
    print("loading the synthetic case as a dict, a JSON file and a Params")
    p = load(raw)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    assert load(str(path)).f(7, 0.6) == pytest.approx(p.f(7, 0.6), rel=1e-15)
    assert load(p) is p
    assert (p.corner, p.n_div, p.tap_div, p.vlo) == ("tt", 32, 128, 0.3)
    assert p.vhi == pytest.approx(0.9)


def test_tuning_curve_and_kvco(raw):
    p = load(raw)
    v = np.linspace(0.0, 1.2, 25)
    assert np.allclose(p.f(3, v), syn.tuning_curve(3, v), rtol=1e-12)
    between = np.linspace(0.31, 0.89, 40)
    assert np.allclose(p.f(3, between), syn.tuning_curve(3, between), rtol=2e-5)

    # dF/dv of the tanh curve at mid-rail: F depth / width
    exact = syn.F_CENTRE * (1 + syn.STEP) ** (7.5 - 7) * syn.TUNE_DEPTH / syn.TUNE_WIDTH
    kvco = float(p.kvco(7, 0.6))
    print(f"Kvco band 7 mid-rail {kvco / 1e6:.1f} MHz/V against {exact / 1e6:.1f}")
    assert kvco == pytest.approx(exact, rel=0.01)
    # smooth: no step at a table point between two neighbours
    near = p.kvco(7, np.array([0.55 - 1e-6, 0.55 + 1e-6]))
    assert abs(near[1] / near[0] - 1) < 1e-4
    # the scalar evaluator is the same curve
    assert p.tuning[7](0.4321) == pytest.approx(float(p.f(7, 0.4321)), rel=1e-14)


def test_pump_currents_by_code_and_rail(raw):
    p = load(raw)
    up, dn = p.icp(14, 0.6)
    assert up == pytest.approx(360e-6 * (1 + 0.066 * 1 + 0.135 + 0.28), rel=1e-12)
    assert p.icp(1, 0.6)[0] == pytest.approx(360e-6, rel=1e-12)      # bit 0 has no leg
    assert p.icp_mean(2, 0.6) == pytest.approx(360e-6 * 1.066, rel=1e-12)
    # up droops at the top, dn at the bottom: a swap would show
    up_top, dn_top = p.icp(0, 1.2)
    up_bottom, dn_bottom = p.icp(0, 0.0)
    assert up_top < dn_top and dn_bottom < up_bottom
    assert up_top == pytest.approx(360e-6 * (1 - 0.02 * 16), rel=1e-12)


def broken(raw, path, value=KeyError):
    """A copy with the key at path removed (value KeyError) or set to value."""
    d = copy.deepcopy(raw)
    node = d
    for key in path[:-1]:
        node = node[key]
    if value is KeyError:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    return d


@pytest.mark.parametrize("path", [
    ("schema",), ("source",), ("corner",), ("vdd",), ("temp",), ("n_div",), ("tap_div",),
    ("vmid",), ("window",), ("window", "vlo"), ("window", "vhi"), ("bands",),
    ("bands", 4, "v"), ("bands", 4, "f_hz"), ("bands", 4, "code"), ("pump",), ("pump", "v"),
    ("pump", "codes", "9"), ("pump", "codes", "9", "i_dn"), ("pfd", "reset_delay_s"),
    ("pfd", "offset_s"), ("pfd", "blind_ref_s"), ("pfd", "blind_fb_s"), ("charge",), ("charge", "code"),
    ("charge", "vctrl"), ("charge", "error_s"), ("charge", "direct_c"), ("charge", "fast_c"),
    ("charge", "slow_c"), ("charge", "fast_tau_s"), ("charge", "slow_tau_s"),
    ("lpf", "r_ohm"), ("lpf", "c1_f"), ("lpf", "c2_f"), ("control_input",), ("control_input", "r_ohm"),
    ("control_input", "c_f"),
    ("timing", "bias_settle_s"), ("timing", "vco_start_s"), ("timing", "hold_tau_s"),
    ("noise", "ref_floor_dbc_hz"), ("noise", "pump_a2_hz"), ("noise", "vco_pn_dbc_hz", "l"),
    ("noise", "div_rad2_hz", "psd"), ("noise", "refbuf_rad2_hz"),
])
def test_missing_key_fails(raw, path):
    with pytest.raises(ParamError):
        load(broken(raw, path))


def test_garbled_values_fail(raw):
    f = raw["bands"][5]["f_hz"]
    v = raw["bands"][5]["v"]
    cases = {
        "short f_hz": (("bands", 5, "f_hz"), f[:-1]),
        "v not increasing": (("bands", 5, "v"), v[:10] + [v[9]] + v[11:]),
        "NaN in f": (("bands", 5, "f_hz"), f[:3] + [math.nan] + f[4:]),
        "f falls with v": (("bands", 5, "f_hz"), f[::-1]),
        "string value": (("vdd",), "1.2"),
        "negative current": (("pump", "codes", "3", "i_up"), [-x for x in raw["pump"]["codes"]["3"]["i_up"]]),
        "negative resistor": (("lpf", "r_ohm"), -10e3),
        "zero C2": (("lpf", "c2_f"), 0.0),
        "zero gate capacitance": (("control_input", "c_f"), 0.0),
        "negative gate resistor": (("control_input", "r_ohm"), -2.2e3),
        "string gate capacitance": (("control_input", "c_f"), "0.39p"),
        "control input a number": (("control_input",), 2.2e3),
        "positive floor": (("noise", "ref_floor_dbc_hz"), 150.0),
        "positive L": (("noise", "vco_pn_dbc_hz", "l"), [-x for x in raw["noise"]["vco_pn_dbc_hz"]["l"]]),
        "negative psd": (("noise", "div_rad2_hz", "psd"), [-1e-16] * 31),
        "fifteen bands": (("bands",), raw["bands"][:15]),
        "schema 2": (("schema",), 2),
        "odd n_div": (("n_div",), 31),
        "window outside": (("window", "vhi"), 1.3),
        "infinite offset": (("pfd", "offset_s"), math.inf),
        "pump table short": (("pump", "codes", "0", "i_dn"), raw["pump"]["codes"]["0"]["i_dn"][:-2]),
        "negative blind time": (("pfd", "blind_fb_s"), -300e-12),
        "string blind time": (("pfd", "blind_ref_s"), "300p"),
        "charge code outside": (("charge", "code"), 16),
        "charge vctrl above vdd": (("charge", "vctrl"), 1.3),
        "charge table short": (("charge", "fast_c"), raw["charge"]["fast_c"][:-1]),
        "charge errors unsorted": (("charge", "error_s"), raw["charge"]["error_s"][::-1]),
        "charge of one sign": (("charge", "error_s"), [e + 400e-12 for e in raw["charge"]["error_s"]]),
        "charge falls with error": (("charge", "direct_c"), [-x for x in raw["charge"]["direct_c"]]),
        "NaN in a tail": (("charge", "slow_c"), [math.nan] + raw["charge"]["slow_c"][1:]),
        "zero tail time": (("charge", "fast_tau_s"), 0.0),
        "offset off the table's zero": (("pfd", "offset_s"), 1e-12),
    }
    for name, (path, value) in cases.items():
        print("garbled:", name)
        with pytest.raises(ParamError):
            load(broken(raw, path, value))


def test_band_order_and_codes_fail(raw):
    # code up must mean frequency down
    d = copy.deepcopy(raw)
    d["bands"][3]["f_hz"], d["bands"][4]["f_hz"] = d["bands"][4]["f_hz"], d["bands"][3]["f_hz"]
    with pytest.raises(ParamError):
        load(d)
    d = copy.deepcopy(raw)
    d["bands"][3]["code"] = 4
    with pytest.raises(ParamError):
        load(d)
    # listed out of order but complete is fine
    d = copy.deepcopy(raw)
    d["bands"].reverse()
    assert load(d).f(0, 0.6) > load(d).f(15, 0.6)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ParamError):
        load(str(tmp_path / "nothing.json"))
    bad = tmp_path / "bad.json"
    bad.write_text('{"schema": 1, "source": ')
    with pytest.raises(ParamError):
        load(str(bad))
    with pytest.raises(ParamError):
        load(42)


def test_band_code_out_of_range_fails(raw):
    p = load(raw)
    for code in (-1, 16, 7.5, True):
        with pytest.raises(ParamError):
            p.f(code, 0.6)
        with pytest.raises(ParamError):
            p.icp(code, 0.6)


def test_partial_parameters_for_one_operating_point():
    raw = syn.params()
    raw["bands"] = [b for b in raw["bands"] if b["code"] == 7]
    raw["pump"]["codes"] = {"7": raw["pump"]["codes"]["7"]}
    del raw["timing"], raw["noise"]
    with pytest.raises(ParamError):
        load(raw)
    p = load(raw, partial=True)
    assert p.f(7, 0.6) == pytest.approx(syn.tuning_curve(7, 0.6), rel=1e-6)
    assert p.icp(7, 0.6)[0] > 0
    with pytest.raises(ParamError):
        p.f(6, 0.6)
    with pytest.raises(ParamError):
        p.icp(8, 0.6)
    raw["bands"] = []
    with pytest.raises(ParamError):
        load(raw, partial=True)


def test_charge_table_gain_scale_and_zero(raw):
    print("charge table: slope about zero, the DC currents' ratio, the zero and the ends")
    d = copy.deepcopy(raw)
    icp = float(np.mean(syn.pump_current(7, 0.6)))
    d["charge"] = syn.charge(icp, offset=3e-12, fast=0.1, slow=-0.04)
    d["pfd"]["offset_s"] = 3e-12
    p = load(d)
    assert p.pump_gain(7, 0.6) == pytest.approx(1.06 * icp, rel=1e-9)
    # another band and voltage take the ratio of the mean DC currents
    ratio = p.icp_mean(14, 0.85) / p.icp_mean(7, 0.6)
    assert ratio > 1.2
    assert p.pump_gain(14, 0.85) == pytest.approx(1.06 * icp * ratio, rel=1e-9)
    direct, fast, slow = p.window_charge(14, 0.85, 103e-12)
    assert direct == pytest.approx(icp * ratio * 100e-12, rel=1e-9)
    assert fast == pytest.approx(0.1 * direct, rel=1e-9) and slow == pytest.approx(-0.04 * direct, rel=1e-9)
    # past the table the end segments go on
    assert p.window_charge(7, 0.6, 1e-9)[0] == pytest.approx(icp * 997e-12, rel=1e-9)
    assert p.window_charge(7, 0.6, -1e-9)[0] == pytest.approx(-icp * 1003e-12, rel=1e-9)
    # and the tails stay at their end values
    assert p.window_charge(7, 0.6, 1e-9)[1] == pytest.approx(0.1 * icp * 297e-12, rel=1e-9)
    # the table's zero must be the pfd's offset
    d["pfd"]["offset_s"] = 3.2e-12
    with pytest.raises(ParamError):
        load(d)
    d["pfd"]["offset_s"] = 3.05e-12
    assert load(d).offset == pytest.approx(3.05e-12)


def test_charge_table_code_must_have_a_pump_table():
    raw = syn.params()
    raw["bands"] = [b for b in raw["bands"] if b["code"] == 7]
    raw["pump"]["codes"] = {"7": raw["pump"]["codes"]["7"]}
    del raw["timing"], raw["noise"]
    assert load(raw, partial=True).charge_code == 7
    raw["charge"]["code"] = 8
    with pytest.raises(ParamError):
        load(raw, partial=True)
