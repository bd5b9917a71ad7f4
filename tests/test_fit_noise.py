"""Noise fit readouts, on signals with known answers"""
import os

import numpy as np
import pytest

from coquel.fit.noise import (FROZEN, device_noise, dump_current, isf_readout, log_interp, read_raw, replica_input,
                              source_group)
from coquel.isf import kick_phases
from coquel.measure import MeasureError
from coquel.spice import SpiceError

CASES = os.path.join(os.path.dirname(__file__), "cases")

with open(os.path.join(CASES, "fit_cells.spice")) as f:
    NET = f.read()


# ---- noise runs ------------------------------------------------------------------------------

def test_read_raw_and_device_noise():
    print("raw file: names with spaces; device totals, squared")
    plot, vec = read_raw(os.path.join(CASES, "noise_run.txt"))
    assert "Noise Spectral Density" in plot
    assert np.allclose(vec["frequency"], [1e3, 1e9])
    dev = device_noise(vec)
    assert set(dev) == {"n.xc.xmon.nsg13_lv_nmos", "n.xc.xrl.nr1"}
    assert np.allclose(dev["n.xc.xmon.nsg13_lv_nmos"], [9e-22, 1e-22])


def test_read_raw_garbled_fails(tmp_path):
    text = open(os.path.join(CASES, "noise_run.txt")).read()
    for bad in (text.replace("Values:\n", "Data:\n"), text.replace("No. Points: 2", "No. Points: 3"),
                text.replace("5.0e-11", "abc"), text.replace("Flags: real", "Flags: complex")):
        p = tmp_path / "bad.raw"
        p.write_text(bad)
        with pytest.raises(MeasureError):
            read_raw(str(p))
    with pytest.raises(MeasureError):
        read_raw(str(tmp_path / "none.raw"))


def test_source_group():
    assert source_group("n.xvco.xm1.nsg13_lv_nmos") == "xvco.xm1"
    assert source_group("r.xcoil.r1") == "xcoil.r1"
    assert source_group("rb0") == "rb0"


def test_log_interp():
    x = np.array([1e3, 1e5])
    assert log_interp(1e4, x, [1e-20, 1e-24]) == pytest.approx(1e-22)
    with pytest.raises(MeasureError):
        log_interp(1e6, x, [1e-20, 1e-24])


# ---- the ISF from a run ----------------------------------------------------------------------

def test_isf_readout_recovers_a_sinusoidal_sensitivity():
    print("ISF readout: a synthetic run with known phase steps")
    f0 = 7.84e9
    period = 1 / f0
    n = 20
    times = 2e-9 + period * (np.arange(n) * 4 + kick_phases(n))
    charge = 10e-15
    amp = 1.5e12                                                    # rad/C
    t = np.arange(0, times[-1] + 6 * period, period / 200)
    phase = 2 * np.pi * f0 * t
    for tk in times:
        theta = (tk * f0) % 1.0
        dphi = amp * np.sin(2 * np.pi * theta) * charge
        phase = phase + dphi * (t > tk)
    vp = 1.2 + 0.5 * np.sin(phase)
    vn = 1.2 - 0.5 * np.sin(phase)
    r = isf_readout(t, vp, vn, times, charge)
    assert r["isf"].b[0] == pytest.approx(amp, rel=2e-2)
    assert abs(r["isf"].a[0]) < 0.02 * amp
    assert r["period"] == pytest.approx(period, rel=1e-3)
    assert r["frozen"].shape == (FROZEN, 3)
    assert np.allclose(r["frozen"][:, 1] + r["frozen"][:, 2], 2.4, atol=1e-3)
    r2 = isf_readout(t, vp, vn, times, 2 * charge)
    assert r2["isf"].b[0] == pytest.approx(amp / 2, rel=2e-2)       # the charge counts
    with pytest.raises(MeasureError):
        isf_readout(t, np.full_like(t, 1.2), np.full_like(t, 1.2), times, charge)


# ---- pump noise ------------------------------------------------------------------------------

def test_replica_input():
    assert replica_input(NET) == "dump"
    with pytest.raises(SpiceError):
        replica_input(NET.replace("XA vdd vss dump out vtr ibo ota", ""))


def test_dump_current():
    f = np.array([1e6, 1e7])
    s = dump_current(f, np.array([1e-16, 1e-16]), 5e-12, 0.06)
    assert s == pytest.approx(0.06 * (2 * np.pi * f * 5e-12) ** 2 * 1e-16)
    with pytest.raises(MeasureError):
        dump_current(f, np.array([1e-16, -1.0]), 5e-12, 0.06)
