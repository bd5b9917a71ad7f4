"""Known-answer tests of coquel.measure."""
import numpy as np
import pytest

from coquel import measure as m


def square(f, t, duty=0.5, delay=0.0):
    return np.where(((t - delay) * f) % 1.0 < duty, 1.0, 0.0)


def test_frequency_known_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.6 + 0.4 * np.sin(2 * np.pi * 7.84e9 * t)
    f = m.frequency(t, v, 0.6)
    assert f == pytest.approx(7.84e9, rel=1e-4)
    # a factor of 2 would be caught
    assert abs(f / 3.92e9 - 1) > 0.5


def test_differential_frequency_sign_free():
    t = np.linspace(0, 5e-9, 20001)
    vp = 1.2 + 0.3 * np.sin(2 * np.pi * 8e9 * t)
    vn = 1.2 - 0.3 * np.sin(2 * np.pi * 8e9 * t)
    assert m.differential_frequency(t, vp, vn) == pytest.approx(8e9, rel=1e-4)


def test_frequency_window_and_too_few_edges():
    t = np.linspace(0, 10e-9, 10001)
    v = np.sin(2 * np.pi * 1e9 * t)
    assert m.frequency(t, v, 0.0, 2e-9, 8e-9) == pytest.approx(1e9, rel=1e-4)
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, 0.0, 2e-9, 3.5e-9)
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, 0.0, 5e-9, 20e-9)
    with pytest.raises(m.MeasureError):
        m.frequency(t, np.zeros_like(t), 0.5)


def test_crossings_edges_not_swapped():
    t = np.linspace(0, 3.9e-9, 3901)
    v = square(1e9, t, duty=0.25)
    r = m.crossings(t, v, 0.5, "rising")
    fl = m.crossings(t, v, 0.5, "falling")
    # rising at 1, 2, 3 ns; falling 0.25 ns after each rising edge
    assert np.allclose(r, [1e-9, 2e-9, 3e-9], atol=2e-12)
    assert np.allclose(fl, [0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], atol=2e-12)
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.5, "both")


def test_time_errors_sign_and_pairing():
    ref = np.arange(1, 11) * 4e-9
    fb = ref + 100e-12
    tr, e = m.time_errors(ref, fb)
    assert np.allclose(e, 100e-12)            # fb late is positive
    tr, e = m.time_errors(ref, ref - 30e-12)
    assert np.allclose(e, -30e-12)            # fb early is negative
    with pytest.raises(m.MeasureError):       # a missed fb edge mid-run
        m.time_errors(ref, np.delete(fb, 4))


def test_time_errors_doubled_rate_fails():
    ref = np.arange(1, 11) * 4e-9
    fb = np.sort(np.r_[ref + 100e-12, ref + 2.1e-9])   # fb at twice the reference rate
    with pytest.raises(m.MeasureError, match="extra edge"):
        m.time_errors(ref, fb)


def test_time_errors_glitch_fails():
    ref = np.arange(1, 11) * 4e-9
    fb = np.sort(np.r_[ref + 100e-12, ref[5] + 0.9e-9])   # one extra rising edge mid-run
    with pytest.raises(m.MeasureError, match="extra edge"):
        m.time_errors(ref, fb)
    fb_early = np.sort(np.r_[ref + 100e-12, ref[5] - 1.5e-9])   # a glitch before an edge
    with pytest.raises(m.MeasureError):
        m.time_errors(ref, fb_early)


def test_time_errors_end_of_run():
    ref = np.arange(1, 11) * 4e-9
    fb = ref[:-1] + 100e-12                    # the run stops before the last fb edge
    tr, e = m.time_errors(ref, fb)
    assert tr.size == 9 and np.allclose(e, 100e-12)
    with pytest.raises(m.MeasureError):
        m.time_errors(ref, np.r_[fb, ref[-1] + 3e-9])   # fb runs on past the last window but skipped it
    with pytest.raises(m.MeasureError):
        m.time_errors(ref, [np.nan, 1e-9])


def test_settle_cycles_known():
    e = np.array([100, 80, 50, 25, 19, -5, 3, 1, 0, 0]) * 1e-12
    assert m.settle_cycles(e, 20e-12) == 5
    # a late excursion moves it
    e2 = e.copy(); e2[7] = -21e-12
    assert m.settle_cycles(e2, 20e-12) == 9
    # never settles: cycles run + 1
    e3 = np.full(10, 50e-12)
    assert m.settle_cycles(e3, 20e-12) == 11
    # settled from the start
    assert m.settle_cycles(np.zeros(6), 20e-12) == 1
    # sign of the error does not matter, magnitude does
    assert m.settle_cycles(-e, 20e-12) == 5


def test_settle_cycles_bad_input():
    with pytest.raises(m.MeasureError):
        m.settle_cycles([1e-12], 20e-12)
    with pytest.raises(m.MeasureError):
        m.settle_cycles([1e-12, float("nan"), 0.0], 20e-12)
    with pytest.raises(m.MeasureError):
        m.settle_cycles([0.0, 0.0], 0.0)


def test_average_power_known_and_sign():
    t = np.linspace(0, 100e-9, 1001)
    i = -np.full_like(t, 10e-3)                # 10 mA drawn from a 1.2 V source
    assert m.average_power(t, i, 1.2, 20e-9, 80e-9) == pytest.approx(12e-3, rel=1e-9)
    # a current that changes half way: only the window counts
    i2 = np.where(t < 50e-9, -5e-3, -15e-3)
    assert m.average_power(t, i2, 1.0, 60e-9, 100e-9) == pytest.approx(15e-3, rel=1e-6)
    assert m.average_power(t, i2, 1.0, 0.0, 40e-9) == pytest.approx(5e-3, rel=1e-6)
    with pytest.raises(m.MeasureError):        # wrong sign: source takes power
        m.average_power(t, -i, 1.2, 20e-9, 80e-9)
    with pytest.raises(m.MeasureError):
        m.average_power(t, i, 1.2, 20e-9, 200e-9)


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a) i(vdd)\n 0 1 -1e-3\n 1e-9 2 -2e-3\n")
    d = m.read_wrdata(str(p), ["time", "v(a)"])
    assert np.allclose(d["v(a)"], [1, 2])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(p), ["v(b)"])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "missing.txt"))
    g = tmp_path / "g.txt"
    g.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(g))
    h = tmp_path / "h.txt"
    h.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(h))
    k = tmp_path / "k.txt"
    k.write_text(" time v(a)\n 0 1 3\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(k))


def test_repeated_time_points_keep_the_last_sample():
    # ngspice repeats a time point where it cuts a step; the later sample is the right one
    t = np.r_[np.arange(0, 6), 5, np.arange(6, 21)] * 0.2e-9     # 1.0 ns appears twice
    v = np.sin(2 * np.pi * 0.8e9 * t)
    clean = m.crossings(np.delete(t, 5), np.delete(v, 5), 0.0, "rising")
    v[5] = +1.0                                # the rejected sample, of the wrong sign (true: -0.95)
    assert np.allclose(m.crossings(t, v, 0.0, "rising"), clean, atol=1e-15)
    assert m.frequency(t, v, 0.0, min_cycles=2) == pytest.approx(0.8e9, rel=5e-3)   # coarse samples: linear interpolation
    # keeping the first of the two would add a rising crossing
    first = np.delete(v, 6)
    assert m.crossings(np.delete(t, 6), first, 0.0, "rising").size == clean.size + 1
    with pytest.raises(m.MeasureError):
        m.crossings(t[::-1], v, 0.0)


# ---- tail_end: the end value of an error on a known slow tail ----

def test_tail_end_known_answer():
    k = np.arange(61)
    e = 2.0 + 9.0 * np.exp(-k / 54.0)          # ends at +2 ps, 11 ps at the start
    a, rms = m.tail_end(e, 54.0, 30)
    assert abs(a - 2.0) < 1e-9 and rms < 1e-9
    a2, _ = m.tail_end(-e, 54.0, 30)           # sign follows the error
    assert abs(a2 + 2.0) < 1e-9


def test_tail_end_not_the_last_value():
    k = np.arange(61)
    e = -1.0 + 9.0 * np.exp(-k / 54.0)
    a, _ = m.tail_end(e, 54.0, 30)
    assert abs(a + 1.0) < 1e-9
    assert e[-1] > 1.5                          # the last cycle is still ~3 ps from it


def test_tail_end_bad_input_fails():
    with pytest.raises(m.MeasureError):
        m.tail_end([1.0, 2.0, 3.0], 54.0, 0)    # too few cycles
    with pytest.raises(m.MeasureError):
        m.tail_end(np.r_[np.ones(10), np.nan], 54.0, 0)
    with pytest.raises(m.MeasureError):
        m.tail_end(np.ones(20), 0.0, 0)
