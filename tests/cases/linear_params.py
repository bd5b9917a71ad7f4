"""Linear loop parameters for tests

The synthetic case with straight tuning curves (a constant Kvco a band) and a flat,
matched pump, so that the event loop can be held to the linear discrete-time response.
Test inputs only, from no fit.
"""
import numpy as np

from cases import synthetic_params as syn

KVCO = 400e6
ICP = 360e-6


def params(kvco=KVCO, icp=ICP, offset_s=0.0):
    d = syn.params()
    v = np.array(d["bands"][0]["v"])
    for band in d["bands"]:
        f_mid = syn.F_CENTRE * (1 + syn.STEP) ** (7.5 - band["code"])
        band["f_hz"] = (f_mid + kvco * (v - syn.VDD / 2)).tolist()
    for entry in d["pump"]["codes"].values():
        entry["i_up"] = [icp] * v.size
        entry["i_dn"] = [icp] * v.size
    d["pfd"]["offset_s"] = offset_s
    d["charge"] = syn.charge(icp, offset=offset_s)
    d["source"] = "linear: straight tuning curves and a flat matched pump, test figures from no fit"
    return d
