"""Model parameters of one corner"""
import bisect
import json
import math
import os

import numpy as np
from scipy.interpolate import PchipInterpolator

BAND_COUNT = 16
NOISE_TABLES = ("pump_a2_hz", "div_rad2_hz", "refbuf_rad2_hz")
CHARGE_POINTS = 5           # the charge table needs at least this many errors
SLOPE_SPAN_S = 30e-12       # the pump's gain is the charge table's slope within this of zero
OFFSET_AGREE_S = 0.1e-12    # pfd.offset_s must be the charge table's zero within this


class ParamError(ValueError):
    pass


def _get(d, key, where):
    if not isinstance(d, dict):
        raise ParamError(f"{where} is not a table")
    if key not in d:
        raise ParamError(f"{where}: no key {key!r}")
    return d[key]


def _number(d, key, where, sign=None):
    x = _get(d, key, where)
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise ParamError(f"{where}.{key} is not a number: {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise ParamError(f"{where}.{key} is not finite")
    if sign == "+" and not x > 0:
        raise ParamError(f"{where}.{key} must be positive, is {x:g}")
    if sign == "-" and not x < 0:
        raise ParamError(f"{where}.{key} must be negative, is {x:g}")
    return x


def _array(d, key, where, length=None, sign=None):
    x = _get(d, key, where)
    if not isinstance(x, (list, tuple, np.ndarray)):
        raise ParamError(f"{where}.{key} is not a list")
    try:
        a = np.array(x, dtype=float)
    except (TypeError, ValueError):
        raise ParamError(f"{where}.{key} holds something that is not a number")
    if a.ndim != 1 or a.size < 2:
        raise ParamError(f"{where}.{key} must be a list of at least two numbers")
    if length is not None and a.size != length:
        raise ParamError(f"{where}.{key} has {a.size} values, expected {length}")
    if not np.all(np.isfinite(a)):
        raise ParamError(f"{where}.{key} holds NaN or infinity")
    if sign == "+" and not np.all(a > 0):
        raise ParamError(f"{where}.{key} must be positive everywhere")
    if sign == "0+" and not np.all(a >= 0):
        raise ParamError(f"{where}.{key} must not be negative")
    return a


def _increasing(a, where):
    if not np.all(np.diff(a) > 0):
        raise ParamError(f"{where} must be strictly increasing")
    return a


class Curve:
    """A monotone cubic (PCHIP) through tabled points, fast for one value at a time.

    Outside the table the curve is held at its end value, because the model never runs
    a curve past the range that the benches measured.
    """

    def __init__(self, x, y):
        self.spline = PchipInterpolator(x, y, extrapolate=False)
        self.slope = self.spline.derivative()
        self.x = [float(v) for v in x]
        self.lo, self.hi = self.x[0], self.x[-1]
        self.coef = [[float(c) for c in self.spline.c[:, i]] for i in range(len(x) - 1)]

    def __call__(self, v):
        if v <= self.lo:
            v = self.lo
        elif v >= self.hi:
            v = self.hi
        i = min(bisect.bisect_right(self.x, v) - 1, len(self.coef) - 1)
        c3, c2, c1, c0 = self.coef[i]
        u = v - self.x[i]
        return ((c3 * u + c2) * u + c1) * u + c0

    def many(self, v):
        return self.spline(np.clip(np.asarray(v, dtype=float), self.lo, self.hi))

    def derivative(self, v):
        return self.slope(np.clip(np.asarray(v, dtype=float), self.lo, self.hi))


class Linear:
    """Piecewise-linear table, fast for one value at a time and flat outside."""

    def __init__(self, x, y):
        self.x = [float(v) for v in x]
        self.y = [float(v) for v in y]

    def __call__(self, v):
        x, y = self.x, self.y
        if v <= x[0]:
            return y[0]
        if v >= x[-1]:
            return y[-1]
        i = bisect.bisect_right(x, v) - 1
        return y[i] + (y[i + 1] - y[i]) * (v - x[i]) / (x[i + 1] - x[i])


class Segments:
    """Piecewise-linear table that goes on along its end segments outside its range."""

    def __init__(self, x, y):
        self.x = [float(v) for v in x]
        self.y = [float(v) for v in y]

    def __call__(self, v):
        x, y = self.x, self.y
        i = min(max(bisect.bisect_right(x, v) - 1, 0), len(x) - 2)
        return y[i] + (y[i + 1] - y[i]) * (v - x[i]) / (x[i + 1] - x[i])


def slope_about_zero(error, charge, span=SLOPE_SPAN_S):
    """Least-squares slope (C/s = A) of the window charge through the points within span
    of zero error."""
    error, charge = np.asarray(error, dtype=float), np.asarray(charge, dtype=float)
    near = np.abs(error) <= span
    if np.count_nonzero(near) < 3:
        raise ParamError(f"fewer than three charge points within {span * 1e12:.0f} ps of zero")
    return float(np.polyfit(error[near], charge[near], 1)[0])


class Params:
    """A checked parameter dict with its interpolation helpers."""

    def __init__(self, raw, partial=False):
        self.raw = raw
        check(raw, self, partial)

    def curve(self, band):
        curve = self.tuning[_code(band)]
        if curve is None:
            raise ParamError(f"band {band} has no tuning curve in these parameters")
        return curve

    def f(self, band, v):
        """Oscillator frequency (Hz) of a band at control voltage v."""
        return self.curve(band).many(v)

    def kvco(self, band, v):
        """dF/dv of a band's tuning curve (Hz/V)."""
        return self.curve(band).derivative(v)

    def icp(self, code, v):
        """Pump (up, dn) currents (A) at a band code and control voltage."""
        code = _code(code)
        if self.i_up[code] is None:
            raise ParamError(f"code {code} has no pump table in these parameters")
        return self.i_up[code](float(v)), self.i_dn[code](float(v))

    def icp_mean(self, code, v):
        up, dn = self.icp(code, v)
        return 0.5 * (up + dn)

    def window_scale(self, code, v):
        """The pump's charge at a band code and control voltage over that of the charge
        table's point, as the ratio of their mean DC currents."""
        return self.icp_mean(code, v) / self.charge_icp

    def window_charge(self, code, v, error):
        """(direct, fast tail, slow tail) charge (C) of one reference window at a time
        error t(fb) - t(ref), at a band code and control voltage. Past the table the direct
        charge goes on along its end segments and the tails stay at their end values."""
        scale = self.window_scale(code, v)
        return scale * self.direct(error), scale * self.fast(error), scale * self.slow(error)

    def tail_share(self, error):
        """The share of a tail's release that a window of this error carries: the time dn
        is on over that of a zero-error window, counted no further than the table reaches."""
        return (self.reset_delay + min(max(0.0, -error), self.dn_reach)) / self.reset_delay

    def pump_gain(self, code, v):
        """The pump's gain (A) about zero error at a band code and control voltage: the
        charge table's slope, direct and tails together, scaled by the DC currents."""
        return self.charge_gain * self.window_scale(code, v)


def _code(band):
    if isinstance(band, bool) or band not in range(BAND_COUNT):
        raise ParamError(f"band code {band!r} is not 0..{BAND_COUNT - 1}")
    return int(band)


def load(source, partial=False):
    """A Params from a dict, a JSON file's path, or a Params (returned as is).

    partial=True takes parameters for one operating point: any bands and pump codes, and
    no timing or noise tables (the loop bench's own fit for its phase step)."""
    if isinstance(source, Params):
        return source
    if isinstance(source, (str, os.PathLike)):
        if not os.path.exists(source):
            raise ParamError(f"no parameter file {source}")
        with open(source) as f:
            try:
                raw = json.load(f)
            except json.JSONDecodeError as e:
                raise ParamError(f"{source}: not JSON ({e})")
        return Params(raw, partial)
    if isinstance(source, dict):
        return Params(source, partial)
    raise ParamError(f"parameters must be a dict or a JSON file, not {type(source).__name__}")


def check(raw, into, partial=False):
    """Check every key of a parameter dict and build the curves on `into`."""
    if _get(raw, "schema", "params") != 1:
        raise ParamError(f"params.schema must be 1, is {raw['schema']!r}")
    source = _get(raw, "source", "params")
    if not isinstance(source, str) or not source.strip():
        raise ParamError("params.source must name what made the parameters")
    corner = _get(raw, "corner", "params")
    if not isinstance(corner, str) or not corner:
        raise ParamError("params.corner must be a corner's name")
    into.source, into.corner = source, corner

    # check supply, temperature and division
    into.vdd = _number(raw, "vdd", "params", "+")
    into.temp = _number(raw, "temp", "params")
    if not -273.15 < into.temp < 400:
        raise ParamError(f"params.temp {into.temp:g} C is not a die temperature")
    into.n_div = _integer(raw, "n_div")
    into.tap_div = _integer(raw, "tap_div")
    if into.n_div % 2 or into.tap_div % into.n_div:
        raise ParamError("n_div must be even and tap_div a multiple of n_div")

    # check the control window
    into.vmid = _number(raw, "vmid", "params", "+")
    window = _get(raw, "window", "params")
    into.vlo = _number(window, "vlo", "params.window", "+")
    into.vhi = _number(window, "vhi", "params.window", "+")
    if not 0 < into.vlo < into.vmid < into.vhi < into.vdd:
        raise ParamError("need 0 < window.vlo < vmid < window.vhi < vdd")

    # build the tuning curves
    bands = _get(raw, "bands", "params")
    if not isinstance(bands, list) or not bands or (len(bands) != BAND_COUNT and not partial):
        raise ParamError(f"params.bands must list {BAND_COUNT} bands")
    by_code = {}
    for i, b in enumerate(bands):
        where = f"params.bands[{i}]"
        code = _get(b, "code", where)
        if code not in range(BAND_COUNT) or isinstance(code, bool) or code in by_code:
            raise ParamError(f"{where}.code {code!r} is not a new code 0..{BAND_COUNT - 1}")
        v = _increasing(_array(b, "v", where), f"{where}.v")
        f = _array(b, "f_hz", where, len(v), "+")
        if not np.all(np.diff(f) > 0):
            raise ParamError(f"{where}.f_hz must rise with v (higher control, higher frequency)")
        by_code[code] = Curve(v, f)
    into.tuning = [by_code.get(k) for k in range(BAND_COUNT)]
    at_mid = [c(into.vmid) for c in into.tuning if c is not None]
    if not all(a > b for a, b in zip(at_mid, at_mid[1:])):
        raise ParamError("band frequency at vmid must fall as the code rises")

    # build the pump tables
    pump = _get(raw, "pump", "params")
    pv = _increasing(_array(pump, "v", "params.pump"), "params.pump.v")
    codes = _get(pump, "codes", "params.pump")
    into.i_up, into.i_dn = [], []
    if partial and not codes:
        raise ParamError("params.pump.codes lists no code")
    for k in range(BAND_COUNT):
        if partial and str(k) not in codes:
            into.i_up.append(None)
            into.i_dn.append(None)
            continue
        entry = _get(codes, str(k), "params.pump.codes")
        where = f"params.pump.codes.{k}"
        up = _array(entry, "i_up", where, len(pv), "0+")
        dn = _array(entry, "i_dn", where, len(pv), "0+")
        into.i_up.append(Linear(pv, up))
        into.i_dn.append(Linear(pv, dn))
        if not (into.i_up[k](into.vmid) > 0 and into.i_dn[k](into.vmid) > 0):
            raise ParamError(f"{where}: no pump current at vmid")

    # check the pfd and the charge table
    pfd = _get(raw, "pfd", "params")
    into.reset_delay = _number(pfd, "reset_delay_s", "params.pfd", "+")
    into.offset = _number(pfd, "offset_s", "params.pfd")
    into.blind = {"up": _number(pfd, "blind_ref_s", "params.pfd", "+"),
                  "dn": _number(pfd, "blind_fb_s", "params.pfd", "+")}
    _check_charge(raw, into)
    lpf = _get(raw, "lpf", "params")
    into.r = _number(lpf, "r_ohm", "params.lpf", "+")
    into.c1 = _number(lpf, "c1_f", "params.lpf", "+")
    into.c2 = _number(lpf, "c2_f", "params.lpf", "+")
    control = _get(raw, "control_input", "params")
    into.rg = _number(control, "r_ohm", "params.control_input", "+")
    into.cg = _number(control, "c_f", "params.control_input", "+")
    if partial and "timing" not in raw and "noise" not in raw:
        into.bias_settle = into.vco_start = into.hold_tau = into.ref_floor = into.noise = None
        return into
    timing = _get(raw, "timing", "params")
    into.bias_settle = _number(timing, "bias_settle_s", "params.timing", "+")
    into.vco_start = _number(timing, "vco_start_s", "params.timing", "+")
    into.hold_tau = _number(timing, "hold_tau_s", "params.timing", "+")

    # check the noise tables
    noise = _get(raw, "noise", "params")
    into.ref_floor = _number(noise, "ref_floor_dbc_hz", "params.noise", "-")
    into.noise = {}
    for name in NOISE_TABLES + ("vco_pn_dbc_hz",):
        where = f"params.noise.{name}"
        table = _get(noise, name, "params.noise")
        fx = _increasing(_array(table, "f_hz", where, sign="+"), f"{where}.f_hz")
        if name == "vco_pn_dbc_hz":
            into.noise[name] = (fx, _array(table, "l", where, len(fx)))
        else:
            into.noise[name] = (fx, _array(table, "psd", where, len(fx), "0+"))
    if not np.all(into.noise["vco_pn_dbc_hz"][1] < 0):
        raise ParamError("params.noise.vco_pn_dbc_hz.l must be negative (dBc/Hz)")
    return into


def _check_charge(raw, into):
    """The pump's charge per window against the time error, at one code and control."""
    charge = _get(raw, "charge", "params")
    where = "params.charge"
    code = _get(charge, "code", where)
    if isinstance(code, bool) or code not in range(BAND_COUNT) or into.i_up[code] is None:
        raise ParamError(f"{where}.code {code!r} is not a code of the pump table")
    vctrl = _number(charge, "vctrl", where, "+")
    if not vctrl < into.vdd:
        raise ParamError(f"{where}.vctrl {vctrl:g} V is not inside the supply")
    error = _increasing(_array(charge, "error_s", where), f"{where}.error_s")
    if error.size < CHARGE_POINTS or not error[0] < 0 < error[-1]:
        raise ParamError(f"{where}.error_s must hold {CHARGE_POINTS} errors at least, of both signs")
    parts = [_array(charge, k, where, error.size) for k in ("direct_c", "fast_c", "slow_c")]
    total = sum(parts)
    if not np.all(np.diff(total) > 0):
        raise ParamError(f"{where}: the window's charge must rise with the error (a later fb, more up)")
    into.fast_tau = _number(charge, "fast_tau_s", where, "+")
    into.slow_tau = _number(charge, "slow_tau_s", where, "+")
    into.direct = Segments(error, parts[0])
    into.fast, into.slow = Linear(error, parts[1]), Linear(error, parts[2])
    into.dn_reach = -float(error[0])
    into.charge_code, into.charge_vctrl = int(code), vctrl
    into.charge_icp = into.icp_mean(code, vctrl)

    # the gain about zero, and the zero against the pfd's offset
    into.charge_gain = slope_about_zero(error, total)
    if not into.charge_gain > 0:
        raise ParamError(f"{where}: no positive slope about zero error")
    zero = float(np.interp(0.0, total, error))
    if not total[0] < 0 < total[-1] or abs(zero - into.offset) > OFFSET_AGREE_S:
        raise ParamError(f"params.pfd.offset_s {into.offset * 1e12:.3f} ps is not the charge table's zero "
                         f"({zero * 1e12:.3f} ps)")


def _integer(raw, key):
    x = _get(raw, key, "params")
    number = isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
    if not number or x != int(x) or x <= 0:
        raise ParamError(f"params.{key} must be a positive integer, is {x!r}")
    return int(x)
