"""Measurements of the logic bench: expected counts from the parameters, and the event log."""
import bisect

WINDOW = 256


# the oscillator as the search sees it
def band_freq(p, code, v):
    """Oscillator frequency of a band at a control voltage, linear between table points."""
    matches = [b for b in p["bands"] if b["code"] == code]
    if len(matches) != 1:
        raise ValueError(f"band {code} is in the table {len(matches)} times")
    xs, ys = matches[0]["v"], matches[0]["f_hz"]
    if len(xs) != len(ys) or len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError(f"band {code}: v must increase and match f_hz")
    if not xs[0] <= v <= xs[-1]:
        raise ValueError(f"band {code}: {v} V is outside its table")
    i = min(max(bisect.bisect_right(xs, v), 1), len(xs) - 1)
    return ys[i - 1] + (ys[i] - ys[i - 1]) * (v - xs[i - 1]) / (xs[i] - xs[i - 1])


def table_ends(p, code):
    """The lowest and highest control voltage of a band's table."""
    band = next(b for b in p["bands"] if b["code"] == code)
    return band["v"][0], band["v"][-1]


def mid_count(p, code, fref):
    """Tap count over one window at mid-rail: 256 fvco / (n_div fref)."""
    return WINDOW * band_freq(p, code, p["vmid"]) / (p["n_div"] * fref)


def ref_for_count(p, code, count):
    """The reference at which a band counts `count` at mid-rail."""
    return WINDOW * band_freq(p, code, p["vmid"]) / (p["n_div"] * count)


def nearest_band(p, fref):
    return min(range(16), key=lambda b: abs(mid_count(p, b, fref) - WINDOW))


# the event log: (time, name, value) in time order
def first(log, name, value, after=-1.0):
    for t, n, v in log:
        if n == name and v == value and t > after:
            return t
    return None


def count(log, name, value, after=-1.0):
    return sum(1 for t, n, v in log if n == name and v == value and t > after)


def last_before(log, name, value, t_end):
    times = [t for t, n, v in log if n == name and v == value and t <= t_end]
    return times[-1] if times else None


def handover_order(log, t_lock, first_fb_s, vco_start_s=None):
    """The last handover before t_lock: div_rstb up, hold down after the first fb edge can
    have come (first_fb_s later), then pfd_rstb up; on a wake, en_vco up vco_start_s or
    more before div_rstb."""
    t_div = last_before(log, "div_rstb", 1, t_lock)
    t_hold = last_before(log, "hold", 0, t_lock)
    t_pfd = last_before(log, "pfd_rstb", 1, t_lock)
    if None in (t_div, t_hold, t_pfd):
        return False, f"missing edge: div_rstb {t_div}, hold {t_hold}, pfd_rstb {t_pfd}"
    ok = t_div + first_fb_s < t_hold < t_pfd
    detail = f"div_rstb {t_div * 1e6:.4f}, hold {t_hold * 1e6:.4f}, pfd_rstb {t_pfd * 1e6:.4f} us"
    if vco_start_s is not None:
        t_vco = last_before(log, "en_vco", 1, t_lock)
        if t_vco is None:
            return False, detail + ", no en_vco edge"
        ok = ok and t_div - t_vco >= vco_start_s
        detail += f", en_vco {t_vco * 1e6:.4f} us"
    return ok, detail


def delay_us(log, name, value, t_from):
    """Time from t_from to the first `name` = value after it, in us (None if never)."""
    t = first(log, name, value, t_from)
    return None if t is None else (t - t_from) * 1e6
