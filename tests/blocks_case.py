"""Model blocks test cases."""
import json
import math
import os
import sys

import numpy as np

# Write blocks files (algem-blocks-1, model/fit.py's input) from the model's own equations
# with stated parameters, not transistor data: python3 tests/blocks_case.py writes
# tests/cases/blocks_example.json (1 ns wake grid).
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402

# stated parameters: a band-pass of about 20 dB peak near 135 GHz, a knee harder than tanh,
# stage wake-ups of 5-7 ns delay and 2-4 ns time constants (the order of the transistors')
KNOWN = {
    "gin": 0.012, "cin": 30e-15, "gamin": 0.0, "gout": 0.02, "cout": 0.0, "gamout": 2e9,
    "g0": -25.0, "f1": 120e9, "q1": 5.0, "f2": 135e9, "q2": 4.0, "f3": 150e9, "q3": 6.0,
    "fa1": 130e9, "qa1": 1.5, "fa2": 160e9, "qa2": 3.0,
    "bg": 0.5, "vsat": 0.6, "pknee": 1.5, "kdc": 0.02,
    "ic1": 4e-3, "ic2": 6e-3, "ic3": 10e-3, "iref_nom": 1e-3,
    "td1": 6e-9, "tau1": 3.5e-9, "td2": 6.5e-9, "tau2": 2e-9, "td3": 7e-9, "tau3": 1.5e-9,
}


def cl(z):
    return [[float(np.real(v)), float(np.imag(v))] for v in np.atleast_1d(z)]


def make_blocks(p=KNOWN, wake_step=1e-9, pin=None, s21=None):
    """A blocks dict (JSON-ready lists) from parameters p through the model's equations."""
    f = np.arange(100e9, 170.5e9, 1e9)
    s21 = fit.h_sections(p, f) if s21 is None else s21
    s11 = fit.port_reflection(p["gin"], p["cin"], p["gamin"], f)
    s22 = fit.port_reflection(p["gout"], p["cout"], p["gamout"], f)
    ir = np.array([1.0e-3, 0.9e-3, 0.8e-3, 0.7e-3, 0.5e-3])
    x = ir / p["iref_nom"]
    h135 = fit.h_sections(p, [135e9])[0]
    pin = np.concatenate([[-40.0], np.arange(-25.0, 8.0, 1.0)]) if pin is None else pin
    g = 20 * math.log10(abs(h135))
    po = fit.pout_dbm(pin, g, p["vsat"], p["pknee"])
    ms = fit.mean_square(np.sqrt(2 * 50 * 1e-3 * 10 ** ((pin + g) / 10)), p["vsat"], p["pknee"])
    pdc0 = 1.2 * (p["ic1"] + p["ic2"] + p["ic3"]) + 3.3 * 0.4e-3 + 3.3 * 1e-3
    t = np.arange(-10e-9, 400e-9 + wake_step / 2, wake_step)
    st = [fit.wake_state(t, p["td%d" % k], p["tau%d" % k]) for k in (1, 2, 3)]
    ic = [p["ic%d" % k] * st[k - 1] for k in (1, 2, 3)]
    return {
        "format": "algem-blocks-1", "corner": "tt", "temp_c": 27.0, "vdd": 1.2,
        "vddio": 3.3, "iref_a": p["iref_nom"],
        "sparam": {"freq_hz": f.tolist(), "s11": cl(s11), "s21": cl(s21),
                   "s12": cl(np.full(len(f), 1e-4)), "s22": cl(s22)},
        "current_sweep": {
            "iref_a": ir.tolist(),
            "ic_a": [[p["ic%d" % k] * xx for k in (1, 2, 3)] for xx in x],
            "s21_135": cl(h135 * fit.gain_factor(x, p["bg"]) ** 3)},
        "compression": {"freq_hz": 135e9, "pin_dbm": [float(v) for v in pin],
                        "pout_dbm": po.tolist(), "phase_deg": [-90.0] * len(pin),
                        "pdc_w": (pdc0 + 1.2 * p["kdc"] * ms).tolist()},
        "wake": {"t_s": t.tolist(), "ic_a": [v.tolist() for v in ic],
                 "i_vcc_a": (sum(ic) + 1e-4).tolist(),
                 "i_vddio_a": np.where(t > 0, 0.4e-3, 1e-9).tolist()},
        "bias": {"on": {"i_vcc_a": p["ic1"] + p["ic2"] + p["ic3"] + 1e-4, "i_vddio_a": 0.4e-3,
                        "i_iref_a": 1e-3, "v_iref_v": 1.85},
                 "off": {"i_vcc_a": 2e-9, "i_vddio_a": 1e-9, "i_iref_a": 1e-3,
                         "v_iref_v": 3.1}},
    }


if __name__ == "__main__":
    out = os.path.join(ROOT, "tests", "cases", "blocks_example.json")
    with open(out, "w") as fh:
        json.dump(make_blocks(), fh)
    print("wrote", out)
