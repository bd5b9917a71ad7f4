"""Loop filter, timing and corner fit, on signals with known answers"""
import os
import sys

import numpy as np
import pytest

from coquel.fit.loop import (BIAS_EN, BIAS_STOP, exp_tau, filter_values, fit_corner, settle_time, slowest_settle,
                             threshold)
from coquel.measure import MeasureError
from coquel.spice import SpiceError

CASES = os.path.join(os.path.dirname(__file__), "cases")

with open(os.path.join(CASES, "fit_cells.spice")) as f:
    NET = f.read()


# ---- passives --------------------------------------------------------------------------------

def test_filter_values_known_and_factor():
    print("filter: R, C1, C2 from the impedance")
    f = 10 ** np.arange(4, 10.01, 0.1)
    s = 2j * np.pi * f

    def z(r, c1, c2):
        return 1 / (s * c2 + s * c1 / (1 + s * r * c1))
    r, c1, c2 = filter_values(f, z(10e3, 22e-12, 0.75e-12))
    assert (r, c1, c2) == pytest.approx((10e3, 22e-12, 0.75e-12), rel=1e-3)
    r2, _, _ = filter_values(f, z(20e3, 22e-12, 0.75e-12))
    assert r2 == pytest.approx(20e3, rel=1e-3)
    with pytest.raises(MeasureError):
        filter_values(f, 1 / (s * 1e-12))                           # a bare capacitor
    with pytest.raises(MeasureError):
        filter_values(f[:4], z(10e3, 22e-12, 0.75e-12)[:4])


def test_threshold_one_crossing():
    v = np.linspace(0.6, 0.0, 301)
    out = np.where(v < 0.307, 1.2, 0.0)
    assert threshold(v, out, 1.2) == pytest.approx(0.307, abs=2e-3)
    with pytest.raises(MeasureError):
        threshold(v, np.where((v < 0.3) | (v > 0.5), 1.2, 0.0), 1.2)


# ---- timing ----------------------------------------------------------------------------------

def test_settle_time_both_directions():
    print("settle time: rising and falling approaches, 1 % band")
    t = np.linspace(0, 2e-6, 20001)
    rise = 60e-6 * (1 - np.exp(-np.clip(t - 0.1e-6, 0, None) / 50e-9))
    ts, final = settle_time(t, rise, 0.1e-6)
    assert ts == pytest.approx(50e-9 * np.log(100), rel=1e-2)
    assert final == pytest.approx(60e-6, rel=1e-4)
    fall = 60e-6 * (1 + 3 * np.exp(-np.clip(t - 0.1e-6, 0, None) / 20e-9))
    assert settle_time(t, fall, 0.1e-6)[0] == pytest.approx(20e-9 * np.log(300), rel=1e-2)
    with pytest.raises(MeasureError):
        settle_time(t, 60e-6 * (1 - np.exp(-t / 1e-6)), 0.0)   # still moving at the end


def test_exp_tau_known_and_garbled():
    t = np.linspace(0, 4e-6, 4001)
    v = 0.6 + 0.25 * np.exp(-t / 0.47e-6) + 0.05 * np.exp(-t / 5e-9)
    assert exp_tau(t, v, 0.6) == pytest.approx(0.47e-6, rel=2e-2)
    assert exp_tau(t, 2 * 0.6 - v, 0.6) == pytest.approx(0.47e-6, rel=2e-2)
    with pytest.raises(MeasureError):
        exp_tau(t, np.full_like(t, 0.6), 0.6)
    with pytest.raises(MeasureError):
        exp_tau(t, 0.6 + 1e-3 * t / t[-1], 0.6)


def test_slowest_settle_both_orders():
    t = np.linspace(0, 2e-6, 20001)
    fast = 60e-6 * (1 - np.exp(-t / 10e-9))
    slow = 60e-6 * (1 - np.exp(-t / 40e-9))
    a = slowest_settle(t, {"a": fast, "b": slow}, 0.0)
    b = slowest_settle(t, {"b": slow, "a": fast}, 0.0)
    assert a == b == pytest.approx(40e-9 * np.log(100), rel=1e-2)
    with pytest.raises(MeasureError):
        slowest_settle(t, {"a": fast, "dead": np.full_like(t, 1e-9)}, 0.0)
    with pytest.raises(MeasureError):
        slowest_settle(t, {}, 0.0)


def test_bias_settle_read_within_the_run():
    print("bias settling: read on the bench's own run length and step")
    t = np.arange(0, BIAS_STOP + 1e-12, 5e-9)
    on = np.clip(t - BIAS_EN, 0, None)
    quick = 60e-6 * (1 - np.exp(-on / 18e-9))
    late = 60e-6 * (1 - np.exp(-on / 36e-9))
    a = slowest_settle(t, {"quick": quick, "late": late}, BIAS_EN)
    b = slowest_settle(t, {"late": late, "quick": quick}, BIAS_EN)
    assert a == b == pytest.approx(36e-9 * np.log(100), abs=5e-9)

    # a current still creeping at the end of the run must fail, not read as settled
    creeping = 60e-6 * (1 - np.exp(-on / 150e-9))
    with pytest.raises(MeasureError):
        slowest_settle(t, {"quick": quick, "creeping": creeping}, BIAS_EN)


# ---- the bench -------------------------------------------------------------------------------

def test_fit_corner_needs_every_cell(tmp_path):
    from coquel.spice import Context
    hdr = tmp_path / "header.spice"
    hdr.write_text("* corner\n.temp 27\n.param vdd=1.2\n")
    net = tmp_path / "cells.spice"
    net.write_text(NET)
    ctx = Context("tt", 1.2, 27.0, str(hdr), str(net), str(tmp_path / "run"))
    with pytest.raises(SpiceError, match="no subcircuit for bias"):
        fit_corner(ctx, log=lambda m: None)


def test_bench_without_signoff_or_a_corner_fails():
    import subprocess
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, os.path.join(root, "benches", "model.py")], env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert "SIGNOFF_HEADER" in p.stderr
    p = subprocess.run([sys.executable, os.path.join(root, "benches", "model.py"), "--parts", "pump"], env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
