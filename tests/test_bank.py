"""Band bank measurement: capacitance from the admittance file, steps and their ratio."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import bank as bench  # noqa: E402
from coquel import bank as B  # noqa: E402
from coquel.measure import MeasureError  # noqa: E402

LSB = 16e-15
C0 = 60e-15


def even_bank():
    return {k: C0 + k * LSB for k in range(16)}


def admittance_file(tmp_path, c, f=B.F_TEST, name="y.txt"):
    p = tmp_path / name
    w = 2 * math.pi * f
    p.write_text("frequency yr yi\n"
                 f"{f - 10e6:.6e} 1e-4 {w * c * (1 - 10e6 / f):.6e}\n"
                 f"{f:.6e} 1e-4 {w * c:.6e}\n"
                 f"{f + 10e6:.6e} 1e-4 {w * c * (1 + 10e6 / f):.6e}\n")
    return str(p)


def test_equal_steps_give_one():
    print("equal steps")
    ratio, _ = B.step_ratio_max(even_bank())
    assert ratio == pytest.approx(1.0, abs=1e-12)
    assert B.steps(even_bank()) == pytest.approx([LSB] * 15)


@pytest.mark.parametrize("code", [0, 7, 14])
def test_one_doubled_step(code):
    print(f"doubled step from code {code}")
    caps = {k: C0 + k * LSB + (LSB if k > code else 0) for k in range(16)}
    ratio, k = B.step_ratio_max(caps)
    assert ratio == pytest.approx(2 / (16 / 15), rel=1e-12)
    assert k == code


def test_largest_step_wins_in_either_order():
    print("unequal steps, both orders")
    small = [LSB] * 15
    small[3], small[11] = 1.2 * LSB, 1.4 * LSB
    for order in (small, small[::-1]):
        caps = np.concatenate([[C0], C0 + np.cumsum(order)])
        ratio, k = B.step_ratio_max(list(caps))
        assert ratio == pytest.approx(1.4 * 15 / 15.6, rel=1e-12)
        assert order[k] == 1.4 * LSB


def test_reversed_bank_fails():
    print("capacitance falling with code")
    caps = {k: C0 + (15 - k) * LSB for k in range(16)}
    with pytest.raises(MeasureError, match="inverted"):
        B.step_ratio_max(caps)


@pytest.mark.parametrize("dip", [-0.3, 0.0])
def test_non_monotonic_step_fails(dip):
    print(f"step 7 to 8 of {dip} LSB")
    caps = even_bank()
    for k in range(8, 16):
        caps[k] -= (1 - dip) * LSB
    with pytest.raises(MeasureError, match="7 to 8"):
        B.step_ratio_max(caps)


def test_missing_or_garbled_codes_fail():
    print("missing code, extra code, short list, NaN, text")
    caps = even_bank()
    del caps[9]
    with pytest.raises(MeasureError):
        B.step_ratio_max(caps)
    with pytest.raises(MeasureError):
        B.step_ratio_max({**even_bank(), 16: 1e-12})
    with pytest.raises(MeasureError):
        B.step_ratio_max(list(even_bank().values())[:15])
    with pytest.raises(MeasureError):
        B.step_ratio_max([float("nan")] + list(even_bank().values())[1:])
    with pytest.raises(MeasureError):
        B.step_ratio_max(["60f"] + list(even_bank().values())[1:])


def test_capacitance_known(tmp_path):
    print("capacitance from Im(Y)")
    assert B.capacitance(admittance_file(tmp_path, 100e-15)) == pytest.approx(100e-15, rel=1e-6)


def test_capacitance_needs_the_test_frequency(tmp_path):
    print("sweep without 7.84 GHz")
    with pytest.raises(MeasureError):
        B.capacitance(admittance_file(tmp_path, 100e-15, f=8e9))


@pytest.mark.parametrize("text", ["", "frequency yr yi\n", "frequency yr\n7.84e9 1e-4\n7.85e9 1e-4\n",
                                  "frequency yr yi\n7.84e9 1e-4 x\n7.85e9 1e-4 0.01\n",
                                  "frequency yr yi\n7.83e9 1e-4 -0.004\n7.84e9 1e-4 -0.004\n"])
def test_capacitance_garbled_or_inductive_fails(tmp_path, text):
    p = tmp_path / "y.txt"
    p.write_text(text)
    with pytest.raises(MeasureError):
        B.capacitance(str(p))


def test_capacitance_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        B.capacitance(str(tmp_path / "none.txt"))


def test_deck_drives_every_code():
    print("deck body")
    net = ".subckt vco_bank p n vdd vss b0 b1 b2 b3\n.ends vco_bank\n"
    body = bench.deck_body(net, 1.2)
    assert body.count("ac lin 3") == 16
    assert "alter vb3 dc = 1.2" in body and "wrdata y_c15.txt" in body
    assert "xbank p n vdd 0 b0 b1 b2 b3 vco_bank" in body


def test_deck_needs_the_bank():
    with pytest.raises(Exception):
        bench.deck_body("* no cells\n", 1.2)
