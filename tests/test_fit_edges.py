"""Edge noise readouts, on signals with known answers"""
import os

import numpy as np
import pytest

from coquel.fit.edges import chain_readout, edge_jitter, edge_phase_noise, output_devices, settled_swing, slew_at
from coquel.fit.noise import OFFSETS
from coquel.measure import MeasureError
from coquel.spice import SpiceError

CASES = os.path.join(os.path.dirname(__file__), "cases")

with open(os.path.join(CASES, "fit_cells.spice")) as f:
    NET = f.read()


# ---- edges -----------------------------------------------------------------------------------

def test_output_devices():
    assert output_devices(NET, "ref_buf", ("out",)) == ["xmn2", "xmp2"]
    with pytest.raises(SpiceError):
        output_devices(NET, "ref_buf", ("nowhere",))


def test_slew_and_swing():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.6 + 0.6 * np.tanh((t - 0.5e-9) / 40e-12)
    assert slew_at(t, v, 0.5e-9) == pytest.approx(0.6 / 40e-12, rel=1e-3)
    assert slew_at(t, v, 0.5e-9) != pytest.approx(1.2 / 40e-12, rel=0.1)
    assert settled_swing(t, v, 0.0) == pytest.approx(1.2, rel=1e-3)
    with pytest.raises(MeasureError):
        slew_at(t, v, 0.0)


def chain_data(ratio=32, vdd=1.2):
    """A tank at 7.84 GHz and its divided outputs, fb at the tank over `ratio`."""
    f0 = 7.84e9
    t = np.arange(0, 9e-9, 1 / (25 * f0))
    ph = 2 * np.pi * f0 * t
    sq = lambda n: np.tanh(3 * np.sin(ph / n))
    d = {"time": t, "v(tankp)": 1.2 + 0.5 * np.sin(ph), "v(tankn)": 1.2 - 0.5 * np.sin(ph),
         "v(d1p)": 0.9 + 0.3 * sq(2), "v(d1n)": 0.9 - 0.3 * sq(2), "v(d2p)": 0.9 + 0.3 * sq(4),
         "v(d2n)": 0.9 - 0.3 * sq(4), "v(c4)": vdd / 2 * (1 + sq(4)), "v(fb)": vdd / 2 * (1 + sq(ratio))}
    return d


def test_chain_readout_ratio_and_edges():
    print("chain readout: fb at 32 tank cycles; a wrong ratio fails")
    r = chain_readout(chain_data(), 1.2)
    assert r["ratio"] == pytest.approx(32, abs=0.05)
    assert r["f_fb"] == pytest.approx(7.84e9 / 32, rel=1e-3)
    st = r["stages"]["xd1"]
    assert st["slew"] == pytest.approx(0.6 * 3 * np.pi * 7.84e9, rel=0.02)   # vd's slope at its crossing
    assert set(st["inputs"]) == {"tankp", "tankn"} and abs(st["outputs"]["d1p"] - st["outputs"]["d1n"]) < 1e-3
    with pytest.raises(MeasureError):
        chain_readout(chain_data(ratio=16), 1.2)


# ---- edge noise ------------------------------------------------------------------------------

def test_edge_jitter_known_and_factor():
    print("edge jitter: charge noise over the rise, over C times slew")
    freq = OFFSETS.tolist() + [1e9]
    white = 1e-23
    density = np.array([white * (1 + 1e6 / f) for f in freq])
    cap, slew, swing = 20e-15, 15e9, 1.2
    s2, fl = edge_jitter(freq, density, cap, slew, swing)
    rise = swing / 2 / slew
    assert s2 == pytest.approx(white * rise / 2 / (cap * slew) ** 2, rel=1e-2)
    assert fl[0] == pytest.approx(white * 1e3 * rise ** 2 / (cap * slew) ** 2, rel=1e-2)
    assert edge_jitter(freq, density, 2 * cap, slew, swing)[0] == pytest.approx(s2 / 4, rel=1e-6)
    with pytest.raises(MeasureError):
        edge_jitter(freq, density, -cap, slew, swing)
    with pytest.raises(MeasureError):
        edge_jitter(freq[:3], density[:3], cap, slew, swing)
    pn = edge_phase_noise(245e6, s2, fl)
    assert pn[-1] == pytest.approx((2 * np.pi * 245e6) ** 2 * (2 * s2 / 245e6 + fl[-1]))
