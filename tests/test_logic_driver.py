"""The logic bench's host timing: whole host cycles that cover a number of clk cycles."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches", "logic"))

from logic_driver import host_cycles  # noqa: E402

CLK = 4 / 245e6


def test_host_cycles_cover_the_clk_cycles():
    # a host at clk's own frequency holds exactly 3 cycles, not 4
    assert host_cycles(3, CLK, CLK) == 3
    assert host_cycles(3, CLK, 20e-9) == 3
    assert host_cycles(3, CLK, 10e-9) == 5
    assert host_cycles(1, CLK, 20e-9) == 1
    # a host half as fast needs half as many cycles, never fewer than the clk time
    assert host_cycles(3, CLK, 2 * CLK) == 2
    assert host_cycles(3, 2 * CLK, CLK) == 6


@pytest.mark.parametrize("clk_cycles, clk_period, host_period", [
    (3, CLK, 0.0), (3, 0.0, 20e-9), (0, CLK, 20e-9), (3, CLK, -20e-9), (3, CLK, float("nan")),
])
def test_host_cycles_refuse_bad_input(clk_cycles, clk_period, host_period):
    with pytest.raises(ValueError):
        host_cycles(clk_cycles, clk_period, host_period)
