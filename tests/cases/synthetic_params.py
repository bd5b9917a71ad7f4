"""Synthetic model parameters for tests

Hand-written figures near the typical schematic's (band step ~1 %, Kvco ~394 MHz/V at
mid-rail, Icp0 360 uA, R 10 kOhm, C1 22 pF, C2 0.75 pF, the control input 2.2 kOhm and
0.39 pF). They are test inputs only and
come from no fit. The layout of the dictionary is the one that the model's parameter
loader reads (coquel.params).
"""
import numpy as np

VDD = 1.2
F_CENTRE = 7.84e9
STEP = 0.0100
TUNE_DEPTH = 0.0151
TUNE_WIDTH = 0.30
ICP0 = 360e-6
LEGS = (0.066, 0.135, 0.28)


def tuning_curve(code, v, vdd=VDD, shift=1.0):
    """Frequency of a band: binary steps down with code, a tanh-shaped varactor about mid-rail."""
    base = shift * F_CENTRE * (1 + STEP) ** (7.5 - code)
    return base * (1 + TUNE_DEPTH * np.tanh((np.asarray(v) - vdd / 2) / TUNE_WIDTH))


def pump_current(code, v, vdd=VDD):
    """Up and dn currents of the pump at one code, with a small droop at the window's ends."""
    scale = 1 + sum(w for k, w in enumerate(LEGS, start=1) if (code >> k) & 1)
    x = (np.asarray(v) - vdd / 2) / 0.3
    up = ICP0 * scale * (1 - 0.02 * np.clip(x, 0, None) ** 4)
    dn = ICP0 * scale * (1 - 0.02 * np.clip(-x, 0, None) ** 4)
    return up, dn


def charge(icp, code=7, vctrl=VDD / 2, offset=0.0, fast=0.0, slow=0.0, fast_tau=3e-9, slow_tau=10e-9):
    """A charge table of an ideal pump of current icp, its zero at offset, with tails of
    the given shares of the window's own charge."""
    error = np.array([-300, -200, -100, -50, -25, -10, 0, 10, 25, 50, 100, 200, 300]) * 1e-12
    direct = icp * (error - offset)
    return {"code": code, "vctrl": vctrl, "error_s": error.tolist(), "direct_c": direct.tolist(),
            "fast_c": (fast * direct).tolist(), "slow_c": (slow * direct).tolist(),
            "fast_tau_s": fast_tau, "slow_tau_s": slow_tau}


def params(corner="tt", vdd=VDD, shift=1.0):
    v = np.linspace(0.0, vdd, 25)
    f_noise = np.logspace(3, 9, 31)
    bands = [{"code": k, "v": v.tolist(), "f_hz": tuning_curve(k, v, vdd, shift).tolist()} for k in range(16)]
    pump = {"v": v.tolist(), "codes": {}}
    for k in range(16):
        up, dn = pump_current(k, v, vdd)
        pump["codes"][str(k)] = {"i_up": up.tolist(), "i_dn": dn.tolist()}
    vco_l = -112 - 20 * np.log10(f_noise / 1e6) + 10 * np.log10(1 + 1e5 / f_noise)
    return {
        "schema": 1,
        "source": "synthetic: hand-written test figures near the typical schematic's, from no fit",
        "corner": corner, "vdd": vdd, "temp": 27.0,
        "n_div": 32, "tap_div": 128,
        "vmid": vdd / 2,
        "window": {"vlo": 0.3, "vhi": vdd - 0.3},
        "bands": bands,
        "pump": pump,
        "pfd": {"reset_delay_s": 250e-12, "offset_s": 0.0, "blind_ref_s": 300e-12, "blind_fb_s": 300e-12},
        "charge": charge(float(np.mean(pump_current(7, vdd / 2, vdd)))),
        "lpf": {"r_ohm": 10e3, "c1_f": 22e-12, "c2_f": 0.75e-12},
        "control_input": {"r_ohm": 2.2e3, "c_f": 0.39e-12},
        "timing": {"bias_settle_s": 0.5e-6, "vco_start_s": 50e-9, "hold_tau_s": 0.25e-6},
        "noise": {
            "ref_floor_dbc_hz": -150.0,
            "pump_a2_hz": {"f_hz": f_noise.tolist(), "psd": (2e-24 * (1 + 1e5 / f_noise)).tolist()},
            "vco_pn_dbc_hz": {"f_hz": f_noise.tolist(), "l": vco_l.tolist()},
            "div_rad2_hz": {"f_hz": f_noise.tolist(), "psd": [2e-16] * f_noise.size},
            "refbuf_rad2_hz": {"f_hz": f_noise.tolist(), "psd": [2e-16] * f_noise.size},
        },
    }
