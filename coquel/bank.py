"""Band bank: differential capacitance of each code and the evenness of its steps."""
import math

import numpy as np

from coquel.measure import MeasureError, read_wrdata

CODES = 16
F_TEST = 7.84e9


def capacitance(path, f_test=F_TEST):
    """Differential capacitance (F) at f_test from a wrdata file of Y's real and imaginary parts."""
    data = read_wrdata(path, names=["frequency", "yr", "yi"])
    freq, yi = data["frequency"], data["yi"]
    hit = np.nonzero(np.abs(freq - f_test) <= 1e-6 * f_test)[0]
    if hit.size != 1:
        raise MeasureError(f"{path}: no single point at {f_test / 1e9:g} GHz")
    c = yi[hit[0]] / (2 * math.pi * f_test)
    if not c > 0:
        raise MeasureError(f"{path}: the bank is not capacitive at {f_test / 1e9:g} GHz (C = {c:g} F)")
    return float(c)


def _by_code(caps):
    if isinstance(caps, dict):
        if sorted(caps) != list(range(CODES)):
            missing = sorted(set(range(CODES)) - set(caps))
            raise MeasureError(f"codes {missing or sorted(caps)} missing or out of 0..{CODES - 1}")
        values = [caps[k] for k in range(CODES)]
    else:
        values = list(caps)
        if len(values) != CODES:
            raise MeasureError(f"{len(values)} capacitances for {CODES} codes")
    try:
        values = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("a capacitance is not a number")
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN or infinite capacitance")
    return values


def steps(caps):
    """The 15 steps C(k+1) - C(k). The bank's capacitance must rise at every step."""
    c = _by_code(caps)
    s = np.diff(c)
    if np.all(s < 0):
        raise MeasureError("capacitance falls with code at every step: the bits are inverted")
    bad = [k for k in range(CODES - 1) if not s[k] > 0]
    if bad:
        raise MeasureError("not monotonic: the step from code " + ", ".join(f"{k} to {k + 1}" for k in bad)
                           + " does not rise")
    return s


def step_ratio_max(caps):
    """Largest step over the mean of the 15 steps, and the code where that step starts."""
    s = steps(caps)
    k = int(np.argmax(s))
    return float(s[k] / s.mean()), k
