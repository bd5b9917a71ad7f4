import numpy as np
import pytest

from coquel.measure import MeasureError
from coquel.pfd_slide import slide

VDD = 1.2
PERIOD = 4e-9
STEP = 1e-12


def render(offset, cycles, reset=200e-12, delay=250e-12, blind=None, drop=(), widen=1.0, lost=None, defer=False,
           skew=0.0):
    """A detector on a 1 ps grid: ref every PERIOD, fb at PERIOD * (1 + offset). It loses
    an edge arriving within `blind` (default: its reset) of the edge that completed a
    pair; `drop` lists ref edges (by index) it never sees; `widen` stretches up's end.
    Edges it loses after its reset has ended are appended to `lost`. With `defer`, an
    edge within `blind` is not lost but acts when the blind time ends. up comes skew / 2
    sooner than the delay and dn skew / 2 later."""
    blind = reset if blind is None else blind
    n = int(cycles * PERIOD / STEP)
    t = np.arange(n) * STEP
    ref_edges = np.arange(2, cycles + 2) * PERIOD + 0.3e-9
    fb_edges = np.arange(2, cycles + 2) * PERIOD * (1 + offset) + 0.31e-9
    ref = ((t % PERIOD) < PERIOD / 2).astype(float)
    fb = (((t - 0.01e-9) % (PERIOD * (1 + offset))) < PERIOD * (1 + offset) / 2).astype(float)
    events = sorted([(e, 1, k) for k, e in enumerate(ref_edges)] + [(e, -1, k) for k, e in enumerate(fb_edges)])
    up_on, dn_on = [], []
    state, start, blind_end, pair = 0, 0.0, -1.0, -1.0
    for e, sign, k in events:
        if defer and e < blind_end:
            e = blind_end
        if e < blind_end or (sign == 1 and k in drop):
            if lost is not None and state != sign and e >= pair + reset:
                lost.append(e)
            continue
        if state == -sign:
            if state == 1:
                up_on.append((start, e + reset + (widen - 1) * (e - start)))
                dn_on.append((e, e + reset))
            else:
                dn_on.append((start, e + reset))
                up_on.append((e, e + reset))
            state, blind_end, pair = 0, e + blind, e
        elif state == 0:
            state, start = sign, e
    up = np.zeros(n)
    dn = np.zeros(n)
    for spans, wave, late in ((up_on, up, -skew / 2), (dn_on, dn, skew / 2)):
        for a, b in spans:
            wave[(t >= a + delay + late) & (t < b + delay + late)] = 1.0
    shift = int(0.3e-9 / STEP)
    ref = np.roll(ref, shift)
    fb = np.roll(fb, shift)
    return t, VDD * ref, VDD * fb, VDD * up, VDD * dn


def test_ideal_detector_reads_clean_both_ways():
    for offset in (0.02, -0.02):
        print(f"slide offset {offset}")
        r = slide(*render(offset, 70), VDD)
        assert r["dev_max_pct"] < 0.5
        assert r["reset"] == pytest.approx(200e-12, abs=3e-12)
        assert r["delay"] == pytest.approx(250e-12, abs=3e-12)
        assert r["cycles_slipped"] > 1.0
        sign = np.sign(np.mean(r["mean_measured"]))
        assert sign == (1 if offset > 0 else -1)
        swing = np.abs(r["mean_measured"])
        assert swing.max() > 0.85 and swing.min() < 0.15


def test_start_state_with_unequal_output_delays():
    for offset in (0.02, -0.02):
        for skew in (4e-12, -4e-12):
            print(f"up and dn delays {skew * 1e12:+.0f} ps apart, offset {offset}")
            r = slide(*render(offset, 70, skew=skew), VDD)
            assert r["dev_max_pct"] < 0.5
            assert r["lost_edges"] == 0


def test_edge_lost_after_the_reset_is_large():
    print("detector blind for 480 ps after a pair")
    r = slide(*render(0.02, 70, blind=480e-12), VDD)
    assert r["dev_max_pct"] > 50


def test_dropped_edge_early_or_late():
    for k in (10, 50):
        print(f"ref edge {k} dropped")
        r = slide(*render(0.02, 70, drop=(k,)), VDD)
        assert r["dev_max_pct"] > 20
        first = int(np.flatnonzero(np.abs(r["deviation"]) > 0.2)[0])
        assert abs(first - (k - 1)) <= 1


def test_swapped_outputs_fail():
    print("up and dn swapped")
    t, ref, fb, up, dn = render(0.02, 70)
    r = slide(t, ref, fb, dn, up, VDD)
    assert r["dev_max_pct"] > 50


def test_doubled_up_pulses_fail():
    print("up pulses twice as wide")
    r = slide(*render(0.02, 70, widen=2.0), VDD)
    assert r["dev_max_pct"] > 20


def test_missing_or_garbled_input_fails():
    print("flat, short and reversed inputs")
    t, ref, fb, up, dn = render(0.02, 30)
    with pytest.raises(MeasureError):
        slide(t, ref, fb, np.zeros_like(up), dn, VDD)
    with pytest.raises(MeasureError):
        slide(t, ref, np.zeros_like(fb), up, dn, VDD)
    with pytest.raises(MeasureError):
        slide(t[:2000], ref[:2000], fb[:2000], up[:2000], dn[:2000], VDD)
    with pytest.raises(MeasureError):
        slide(t[::-1], ref, fb, up, dn, VDD)


def test_ideal_detector_loses_no_edge():
    for offset in (0.02, -0.02):
        print(f"lost edges, ideal detector, offset {offset}")
        r = slide(*render(offset, 70), VDD)
        assert r["lost_edges"] == 0


def test_edges_lost_during_the_reset_are_not_counted():
    for offset in (0.02, -0.02):
        for blind in (200e-12, 120e-12):
            print(f"blind {blind * 1e12:.0f} ps within a 200 ps reset, offset {offset}")
            lost = []
            r = slide(*render(offset, 70, blind=blind, lost=lost), VDD)
            assert lost == []
            assert r["lost_edges"] == 0


def test_edges_seen_late_after_the_reset_are_not_counted():
    for offset in (0.02, -0.02):
        print(f"edges within the reset act at its end, offset {offset}")
        r = slide(*render(offset, 70, defer=True), VDD)
        assert r["lost_edges"] == 0


def test_one_edge_lost_after_the_reset_counts_one():
    for offset in (0.02, -0.02):
        for k in (10, 50):
            print(f"ref edge {k} dropped, offset {offset}")
            lost = []
            r = slide(*render(offset, 70, drop=(k,), lost=lost), VDD)
            assert len(lost) == 1
            assert r["lost_edges"] == 1
            assert lost[0] - PERIOD < r["lost_at"][0] < lost[0]


def test_long_blind_counts_every_edge_it_loses():
    for offset in (0.03, -0.03):
        print(f"blind 480 ps after a 200 ps reset, offset {offset}")
        lost = []
        r = slide(*render(offset, 70, blind=480e-12, lost=lost), VDD)
        assert len(lost) == 2
        assert r["lost_edges"] == len(lost)


def test_garbled_samples_fail():
    print("NaN in up, short dn")
    t, ref, fb, up, dn = render(0.02, 30)
    bad = up.copy()
    bad[5000] = np.nan
    with pytest.raises(MeasureError):
        slide(t, ref, fb, bad, dn, VDD)
    with pytest.raises(MeasureError):
        slide(t, ref, fb, up, dn[:-10], VDD)
