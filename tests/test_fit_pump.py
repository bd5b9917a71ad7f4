"""Pump and pfd fit readouts, on signals with known answers"""
import numpy as np
import pytest

from coquel.fit.pump import (PFD_FIRST, PFD_SECOND, PUMP_T1, PUMP_T2, PUMP_W1, PUMP_W2, both_on_difference, edge_pairs,
                             overlap, pfd_lock, pfd_readout, pump_diff_voltages, pump_up_current, zero_crossing)
from coquel.measure import MeasureError


# ---- pump ------------------------------------------------------------------------------------

def test_both_on_difference_known_and_factor():
    print("both-on windows: up less dn from the charge meter")
    t = np.linspace(0, 3e-9, 3001)
    diff = 12e-6
    on = ((t > PUMP_T1) & (t < PUMP_T1 + PUMP_W1)) | ((t > PUMP_T2) & (t < PUMP_T2 + PUMP_W2))
    q = np.cumsum(np.where(on, diff, 0.0)) * (t[1] - t[0]) * 1e12      # V = pC
    q += 5e-3 * ((t > PUMP_T1).astype(float) + (t > PUMP_T2))                 # the same switching charge in each
    assert both_on_difference(t, q) == pytest.approx(diff, rel=1e-2)
    assert both_on_difference(t, -q) == pytest.approx(-diff, rel=1e-2)
    with pytest.raises(MeasureError):
        both_on_difference(t[:1000], q[:1000])


def test_pump_up_current_and_grid():
    v = np.linspace(0, 1.2, 13)
    i = np.full(13, 360e-6)
    assert np.allclose(pump_up_current(v, i, v), 360e-6)
    with pytest.raises(MeasureError):
        pump_up_current(v[::-1], i, v)
    with pytest.raises(MeasureError):
        pump_up_current(v, -i, v)
    assert np.allclose(pump_diff_voltages(v), [0.0, 0.1, 0.6, 1.1, 1.2])


# ---- pfd -------------------------------------------------------------------------------------

def pulses(t, starts, widths, vdd=1.2):
    v = np.zeros_like(t)
    for a, w in zip(starts, widths):
        v[(t >= a) & (t < a + w)] = vdd
    return v


def test_overlap_edge_pairs_and_zero_crossing():
    print("pfd: both-on time, edge pairs and the zero of the charge")
    t = np.linspace(0, 20e-9, 200001)
    up = pulses(t, [2e-9, 6e-9, 10e-9], [300e-12] * 3)
    dn = pulses(t, [2.05e-9, 6.05e-9, 10.05e-9], [250e-12] * 3)
    assert overlap(t, up, dn, 0.6, 1e-9, 12e-9) == pytest.approx(250e-12, abs=2e-12)
    assert overlap(t, dn, up, 0.6, 1e-9, 12e-9) == pytest.approx(250e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        overlap(t, up, np.zeros_like(t), 0.6, 1e-9, 12e-9)
    ref = np.array([1e-9, 5e-9])
    assert np.allclose(edge_pairs(ref, ref + 3e-12, 4e-9), 3e-12)
    with pytest.raises(MeasureError):
        edge_pairs(ref, ref + 2.5e-9, 4e-9)
    assert zero_crossing([-5e-12, 5e-12], [-3e-15, 1e-15]) == pytest.approx(2.5e-12)
    with pytest.raises(MeasureError):
        zero_crossing([1e-12, 1e-12], [0.0, 1.0])


def test_pfd_readout_known_offset_and_reset():
    print("pfd readout: zero-charge phase and both-on time from a synthetic run")
    vdd, per, t0 = 1.2, 1 / 245e6, 1e-9
    tb = t0 + PFD_FIRST * per
    t = np.arange(0, tb + PFD_SECOND * per + 0.5e-9, 2e-12)
    offset, reset, gain = 2e-12, 250e-12, 450e-6
    # ref and fb with 30 ps ramps; up and dn reset together a both-on time after the later edge
    ref, fb, up, dn, q = (np.zeros_like(t) for _ in range(5))
    acc = 0.0
    for k in range(int((t[-1] - t0) / per) + 1):
        tr = t0 + k * per
        phase = -5e-12 if tr < tb else 5e-12
        tf = tr + phase
        ref += vdd * np.clip((t - tr) / 30e-12, 0, 1) * (t < tr + per / 2)
        fb += vdd * np.clip((t - tf) / 30e-12, 0, 1) * (t < tf + per / 2)
        end = max(tr, tf) + reset
        up[(t >= tr) & (t < end)] = vdd
        dn[(t >= tf) & (t < end)] = vdd
        acc += gain * (phase - offset)
        q[t >= end] = acc * 1e12
    data = {"time": t, "v(ref)": ref, "v(fb)": fb, "v(up)": up, "v(dn)": dn, "v(qi)": q,
            "v(rin)": ref.copy()}
    r = pfd_readout(data, vdd, t0, per, tb)
    assert r["offset_s"] == pytest.approx(offset, abs=0.2e-12)
    assert r["reset_delay_s"] == pytest.approx(reset, abs=3e-12)
    assert r["gain_a"] == pytest.approx(gain, rel=0.05)
    data["v(qi)"] = -q
    with pytest.raises(MeasureError):
        pfd_readout(data, vdd, t0, per, tb)


def test_pfd_readout_short_parts():
    print("pfd readout: the spur bench's shorter parts (6 and 5 cycles, 3 read)")
    vdd, per, t0, first, second, read = 1.2, 1 / 250e6, 1e-9, 6, 5, 3
    tb = t0 + first * per
    t = np.arange(0, tb + second * per + 0.5e-9, 2e-12)
    offset, reset, gain = -3e-12, 250e-12, 370e-6
    ref, fb, up, dn, q = (np.zeros_like(t) for _ in range(5))
    acc = 0.0
    for k in range(int((t[-1] - t0) / per) + 1):
        tr = t0 + k * per
        phase = -5e-12 if tr < tb else 5e-12
        tf = tr + phase
        ref += vdd * np.clip((t - tr) / 30e-12, 0, 1) * (t < tr + per / 2)
        fb += vdd * np.clip((t - tf) / 30e-12, 0, 1) * (t < tf + per / 2)
        end = max(tr, tf) + reset
        up[(t >= tr) & (t < end)] = vdd
        dn[(t >= tf) & (t < end)] = vdd
        acc += gain * (phase - offset)
        q[t >= end] = acc * 1e12
    data = {"time": t, "v(ref)": ref, "v(fb)": fb, "v(up)": up, "v(dn)": dn, "v(qi)": q}
    r = pfd_readout(data, vdd, t0, per, tb, second, read)
    assert r["offset_s"] == pytest.approx(offset, abs=0.2e-12)
    assert r["gain_a"] == pytest.approx(gain, rel=0.05)
    with pytest.raises(MeasureError):
        pfd_readout(data, vdd, t0, per, tb, second, 7)        # the first part has only six ref edges
    with pytest.raises(MeasureError):
        pfd_readout(data, vdd, t0, per, tb, second + 2, read)  # the second part runs past the data


@pytest.mark.parametrize("cycles", [(6, 5, 1), (3, 5, 3), (6, 3, 3), (6, 5, 2.5)])
def test_pfd_lock_bad_cycles_fail(cycles):
    with pytest.raises(MeasureError):
        pfd_lock(None, 3, 0.6, 250e6, cycles=cycles)
