"""The logic bench's measurements: expected counts from the parameters and the event log."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches", "logic"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import logic_measure as lm  # noqa: E402
import synthetic_params  # noqa: E402


def flat_params(freqs):
    """Bands with a straight tuning line: f at mid-rail from freqs, 1 % across 0-1.2 V."""
    return {"vmid": 0.6, "n_div": 32,
            "bands": [{"code": k, "v": [0.0, 1.2], "f_hz": [f * 0.995, f * 1.005]} for k, f in enumerate(freqs)]}


def test_band_freq_interpolates():
    p = {"bands": [{"code": 3, "v": [0.0, 1.0, 2.0], "f_hz": [1e9, 2e9, 2.5e9]}]}
    assert lm.band_freq(p, 3, 0.25) == pytest.approx(1.25e9)
    assert lm.band_freq(p, 3, 1.5) == pytest.approx(2.25e9)
    assert lm.band_freq(p, 3, 2.0) == pytest.approx(2.5e9)


@pytest.mark.parametrize("bands, v", [
    ([{"code": 3, "v": [0.0, 1.0], "f_hz": [1e9, 2e9]}], 1.5),                        # off the table
    ([{"code": 3, "v": [1.0, 0.0], "f_hz": [1e9, 2e9]}], 0.5),                        # v falling
    ([{"code": 3, "v": [0.0, 1.0], "f_hz": [1e9]}], 0.5),                             # lengths differ
    ([{"code": 3, "v": [0.0, 1.0], "f_hz": [1e9, 2e9]}] * 2, 0.5),                    # band twice
    ([{"code": 4, "v": [0.0, 1.0], "f_hz": [1e9, 2e9]}], 0.5),                        # band missing
])
def test_band_freq_refuses_a_bad_table(bands, v):
    with pytest.raises(ValueError):
        lm.band_freq({"bands": bands}, 3, v)


def test_mid_count_known_answers():
    p = flat_params([7.84e9] * 16)
    assert lm.mid_count(p, 5, 245e6) == pytest.approx(256.0)
    assert lm.mid_count(p, 5, 490e6) == pytest.approx(128.0)
    assert lm.mid_count(p, 5, 245e6 / 1.015) == pytest.approx(256 * 1.015)    # fast oscillator counts high
    assert lm.ref_for_count(p, 5, 258.0) == pytest.approx(245e6 * 256 / 258)
    assert lm.mid_count(p, 5, lm.ref_for_count(p, 5, 253.5)) == pytest.approx(253.5)


def test_nearest_band_both_orders():
    target = 32 * 245e6
    freqs = [target * (1 + 0.01 * (k - 3)) for k in range(16)]
    assert lm.nearest_band(flat_params(freqs), 245e6) == 3
    assert lm.nearest_band(flat_params(freqs[::-1]), 245e6) == 12


def test_nearest_band_synthetic():
    p = synthetic_params.params()
    assert lm.nearest_band(p, 246e6) == 7       # 256.23 at band 7, 253.7 at band 8
    assert lm.table_ends(p, 7) == (0.0, 1.2)


LOG = [(0.0, "hold", 1), (1e-6, "div_rstb", 1), (19.0e-6, "div_rstb", 0), (19.1e-6, "div_rstb", 1),
       (19.15e-6, "hold", 0), (19.17e-6, "pfd_rstb", 1), (28.0e-6, "lock", 1), (30.0e-6, "lock", 0),
       (31.0e-6, "lock", 1)]


def test_event_log_queries():
    assert lm.first(LOG, "lock", 1) == 28.0e-6
    assert lm.first(LOG, "lock", 1, after=28.0e-6) == 31.0e-6      # strictly after
    assert lm.first(LOG, "lol", 1) is None
    assert lm.count(LOG, "lock", 1) == 2
    assert lm.count(LOG, "lock", 1, after=29e-6) == 1
    assert lm.last_before(LOG, "div_rstb", 1, 28e-6) == 19.1e-6
    assert lm.last_before(LOG, "div_rstb", 1, 19.1e-6) == 19.1e-6
    assert lm.delay_us(LOG, "lock", 0, 28.5e-6) == pytest.approx(1.5)
    assert lm.delay_us(LOG, "lol", 1, 0.0) is None


def test_handover_order_in_order():
    ok, detail = lm.handover_order(LOG, 28e-6, first_fb_s=2e-9)
    assert ok, detail


def swap(log, a, b):
    """The log with the times of two entries exchanged."""
    out = list(log)
    ta, tb = out[a][0], out[b][0]
    out[a] = (tb,) + out[a][1:]
    out[b] = (ta,) + out[b][1:]
    return sorted(out)


def test_handover_order_catches_slips():
    assert not lm.handover_order(swap(LOG, 4, 5), 28e-6, 2e-9)[0]          # pfd before hold
    assert not lm.handover_order(swap(LOG, 3, 4), 28e-6, 2e-9)[0]          # hold before div
    assert not lm.handover_order(LOG, 28e-6, first_fb_s=60e-9)[0]          # hold before the first fb
    assert not lm.handover_order([e for e in LOG if e[1] != "pfd_rstb"], 28e-6, 2e-9)[0]


def test_wake_order():
    log = sorted(LOG + [(19.0e-6, "en_vco", 1)])
    assert lm.handover_order(log, 28e-6, 2e-9, vco_start_s=50e-9)[0]
    assert not lm.handover_order(log, 28e-6, 2e-9, vco_start_s=150e-9)[0]  # en_vco too late
    assert not lm.handover_order(LOG, 28e-6, 2e-9, vco_start_s=50e-9)[0]   # no en_vco edge
