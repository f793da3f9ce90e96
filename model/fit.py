#!/usr/bin/env python3
"""Model fit"""
import itertools
import json
import math
import sys

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.signal import lfilter

FORMAT = "algem-blocks-1"
Z0 = 50.0
F_REF = 135e9                      # the integrators' scaling and the port fit's centre
FIT_F_HZ = np.arange(115e9, 155.5e9, 5e9)     # S21 fit points
BAND_F_HZ = np.arange(125e9, 145.5e9, 1e9)    # peak gain grid
RIREF = 100.0                      # the model's fixed IREF pin resistance
WDEL = 0.005                       # the model's fixed delay-threshold width
T_EN = 50e-12                      # EN crosses its threshold half-way up its 100 ps edge
NBP, NAP = 3, 2

# Name each card parameter's source
SOURCES = {
    "gin": "sparam: S11 at 135 GHz (input conductance) [S]",
    "cin": "sparam: S11 at 135 GHz (input capacitance, when capacitive) [F]",
    "gamin": "sparam: S11 at 135 GHz (input 1/L, when inductive) [1/H]",
    "gout": "sparam: S22 at 135 GHz (output conductance) [S]",
    "cout": "sparam: S22 at 135 GHz (output capacitance, when capacitive) [F]",
    "gamout": "sparam: S22 at 135 GHz (output 1/L, when inductive) [1/H]",
    "g0": "sparam: S21 at 115-155 GHz (signed gain of the unity-peak sections)",
    "f1": "sparam: S21 at 115-155 GHz (band-pass 1 centre) [Hz]",
    "q1": "sparam: S21 at 115-155 GHz (band-pass 1 Q)",
    "f2": "sparam: S21 at 115-155 GHz (band-pass 2 centre) [Hz]",
    "q2": "sparam: S21 at 115-155 GHz (band-pass 2 Q)",
    "f3": "sparam: S21 at 115-155 GHz (band-pass 3 centre) [Hz]",
    "q3": "sparam: S21 at 115-155 GHz (band-pass 3 Q)",
    "fa1": "sparam: S21 at 115-155 GHz (all-pass 1 centre) [Hz]",
    "qa1": "sparam: S21 at 115-155 GHz (all-pass 1 Q)",
    "fa2": "sparam: S21 at 115-155 GHz (all-pass 2 centre) [Hz]",
    "qa2": "sparam: S21 at 115-155 GHz (all-pass 2 Q)",
    "bg": "current_sweep: S21 at 135 GHz against IREF (each stage's gain law)",
    "vsat": "compression: Pout against Pin at 135 GHz (saturation voltage at RFOUT) [V]",
    "pknee": "compression: Pout against Pin at 135 GHz (knee of the tanh law, 1 = tanh)",
    "kdc": "compression: DC power against drive (VCC current per output volt squared) [A/V2]",
    "ic1": "current_sweep: stage 1's Ic against IREF, at the nominal IREF [A]",
    "ic2": "current_sweep: stage 2's Ic against IREF, at the nominal IREF [A]",
    "ic3": "current_sweep: stage 3's Ic against IREF, at the nominal IREF [A]",
    "iref_nom": "the blocks file's iref_a: the bench's reference current [A]",
    "ivcc_aux": "bias.on: VCC current less the three stages' Ic [A]",
    "ivcc_off": "bias.off: VCC current [A]",
    "ivddio_on": "bias.on: VDDIO current [A]",
    "ivddio_off": "bias.off: VDDIO current [A]",
    "viref0_on": "bias.on: IREF pin voltage less riref times its current [V]",
    "viref0_off": "bias.off: IREF pin voltage less riref times its current [V]",
    "riref": "fixed: IREF pin series resistance [ohm]",
    "td1": "wake: stage 1's Ic after EN, delay [s]",
    "tau1": "wake: stage 1's Ic after EN, time constant [s]",
    "td2": "wake: stage 2's Ic after EN, delay [s]",
    "tau2": "wake: stage 2's Ic after EN, time constant [s]",
    "td3": "wake: stage 3's Ic after EN, delay [s]",
    "tau3": "wake: stage 3's Ic after EN, time constant [s]",
    "taus1": "wake: stage 1's Ic after EN, slow time constant (tau1 where none is fitted) [s]",
    "ws1": "wake: stage 1's Ic after EN, weight of the slow lag (0: one lag)",
    "taus2": "wake: stage 2's Ic after EN, slow time constant (tau2 where none is fitted) [s]",
    "ws2": "wake: stage 2's Ic after EN, weight of the slow lag (0: one lag)",
    "taus3": "wake: stage 3's Ic after EN, slow time constant (tau3 where none is fitted) [s]",
    "ws3": "wake: stage 3's Ic after EN, weight of the slow lag (0: one lag)",
}


# ---------------------------------------------------------------- the blocks file

def _num(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError("%s: not a finite number: %r" % (where, x))
    return float(x)


def _vec(x, where, n=None):
    if not isinstance(x, list) or not x:
        raise ValueError("%s: not a non-empty list" % where)
    v = np.array([_num(e, "%s[%d]" % (where, i)) for i, e in enumerate(x)])
    if n is not None and len(v) != n:
        raise ValueError("%s: length %d, expected %d" % (where, len(v), n))
    return v


def _cvec(x, where, n):
    if not isinstance(x, list) or len(x) != n:
        raise ValueError("%s: length %s, expected %d" % (
            where, len(x) if isinstance(x, list) else "-", n))
    out = []
    for i, e in enumerate(x):
        if not isinstance(e, list) or len(e) != 2:
            raise ValueError("%s[%d]: not [re, im]" % (where, i))
        out.append(complex(_num(e[0], "%s[%d]" % (where, i)), _num(e[1], "%s[%d]" % (where, i))))
    return np.array(out)


def _get(d, key, where):
    if not isinstance(d, dict) or key not in d:
        raise ValueError("%s: missing key '%s'" % (where, key))
    return d[key]


def load_blocks(path):
    """The checked blocks file, lists as numpy arrays; ValueError when malformed."""
    # Read the file
    try:
        with open(path) as fh:
            raw = json.load(fh)
    except (OSError, json.JSONDecodeError) as e:
        raise ValueError("%s: cannot read: %s" % (path, e))
    if not isinstance(raw, dict):
        raise ValueError("%s: not a JSON object" % path)
    # Check the header
    if _get(raw, "format", path) != FORMAT:
        raise ValueError("%s: format %r, expected %r" % (path, raw.get("format"), FORMAT))
    b = {"format": FORMAT}
    corner = _get(raw, "corner", path)
    if not isinstance(corner, str):
        raise ValueError("corner: not a string")
    b["corner"] = corner
    for k in ("temp_c", "vdd", "vddio", "iref_a"):
        b[k] = _num(_get(raw, k, path), k)

    # Read the S-parameters
    sp = _get(raw, "sparam", path)
    f = _vec(_get(sp, "freq_hz", "sparam"), "sparam.freq_hz")
    if np.any(np.diff(f) <= 0):
        raise ValueError("sparam.freq_hz: not ascending")
    for fx in np.concatenate([FIT_F_HZ, BAND_F_HZ]):
        if np.min(np.abs(f - fx)) > 1e6:
            raise ValueError("sparam.freq_hz: no point at %.0f GHz" % (fx / 1e9))
    b["sparam"] = {"freq_hz": f}
    for k in ("s11", "s21", "s12", "s22"):
        b["sparam"][k] = _cvec(_get(sp, k, "sparam"), "sparam." + k, len(f))

    # Read the current sweep
    cs = _get(raw, "current_sweep", path)
    ir = _vec(_get(cs, "iref_a", "current_sweep"), "current_sweep.iref_a")
    if len(ir) < 3:
        raise ValueError("current_sweep.iref_a: fewer than 3 points")
    ic = _get(cs, "ic_a", "current_sweep")
    if not isinstance(ic, list) or len(ic) != len(ir):
        raise ValueError("current_sweep.ic_a: length differs from iref_a")
    b["current_sweep"] = {
        "iref_a": ir,
        "ic_a": np.array([_vec(r, "current_sweep.ic_a[%d]" % i, 3) for i, r in enumerate(ic)]),
        "s21_135": _cvec(_get(cs, "s21_135", "current_sweep"), "current_sweep.s21_135", len(ir)),
    }

    # Read the compression levels
    cp = _get(raw, "compression", path)
    pin = _vec(_get(cp, "pin_dbm", "compression"), "compression.pin_dbm")
    if len(pin) < 4:
        raise ValueError("compression.pin_dbm: fewer than 4 levels")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("compression.pin_dbm: not ascending")
    b["compression"] = {"freq_hz": _num(_get(cp, "freq_hz", "compression"), "compression.freq_hz"),
                        "pin_dbm": pin}
    for k in ("pout_dbm", "phase_deg", "pdc_w"):
        b["compression"][k] = _vec(_get(cp, k, "compression"), "compression." + k, len(pin))

    # Read the wake run
    wk = _get(raw, "wake", path)
    t = _vec(_get(wk, "t_s", "wake"), "wake.t_s")
    dt = np.diff(t)
    if len(t) < 10 or np.any(dt <= 0) or np.max(dt) - np.min(dt) > 1e-3 * np.mean(dt):
        raise ValueError("wake.t_s: not a uniform ascending grid")
    if t[0] > -1e-9 or t[-1] < 399e-9:
        raise ValueError("wake.t_s: must run from before -1 ns to 400 ns")
    ic = _get(wk, "ic_a", "wake")
    if not isinstance(ic, list) or len(ic) != 3:
        raise ValueError("wake.ic_a: not three stages")
    b["wake"] = {"t_s": t,
                 "ic_a": np.array([_vec(r, "wake.ic_a[%d]" % i, len(t)) for i, r in enumerate(ic)])}
    for k in ("i_vcc_a", "i_vddio_a"):
        b["wake"][k] = _vec(_get(wk, k, "wake"), "wake." + k, len(t))

    # Read the bias states
    bi = _get(raw, "bias", path)
    b["bias"] = {}
    for st in ("on", "off"):
        d = _get(bi, st, "bias")
        b["bias"][st] = {k: _num(_get(d, k, "bias." + st), "bias.%s.%s" % (st, k))
                         for k in ("i_vcc_a", "i_vddio_a", "i_iref_a", "v_iref_v")}
    return b


# ---------------------------------------------------------------- the model's equations

def bp(s, w, q):
    """Unity-peak band-pass section (s w/q) / (s^2 + s w/q + w^2)."""
    return (s * w / q) / (s * s + s * w / q + w * w)


def h_sections(p, f_hz):
    """The model's transfer H(f), its S21 between 50 ohm ports: g0 * BP1 BP2 BP3 AP1 AP2."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    h = p["g0"] * np.ones_like(s)
    for k in (1, 2, 3):
        h = h * bp(s, 2 * np.pi * p["f%d" % k], p["q%d" % k])
    for k in (1, 2):
        h = h * (1 - 2 * bp(s, 2 * np.pi * p["fa%d" % k], p["qa%d" % k]))
    return h


def peak_gain_db(p):
    """The model's peak |S21| in dB over 125-145 GHz on a 1 GHz grid."""
    return float(np.max(20 * np.log10(np.abs(h_sections(p, BAND_F_HZ)))))


def port_reflection(g, c, gam, f_hz):
    """Reflection into 50 ohm of a port G || C || L (gam = 1/L)."""
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    y = g + 1j * w * c + gam / (1j * w)
    return (1 / Z0 - y) / (1 / Z0 + y)


def saturate(v, vsat, pknee):
    """vsat sgn(v) tanh(|v/vsat|^p)^(1/p), as model/algem.va."""
    w = v * v / (vsat * vsat) + 1e-20
    return v / np.sqrt(w) * np.tanh(w ** (0.5 * pknee)) ** (1 / pknee)


_TH = (np.arange(256) + 0.5) * 2 * np.pi / 256
_SIN = np.sin(_TH)


def fundamental(a, vsat, pknee):
    """The fundamental's amplitude at RFOUT for a linear output amplitude a (array)."""
    a = np.atleast_1d(np.asarray(a, dtype=float))
    out = saturate(a[:, None] * _SIN[None, :], vsat, pknee)
    return 2 * np.mean(out * _SIN[None, :], axis=1)


def mean_square(a, vsat, pknee):
    """Mean of vout^2 at RFOUT for a linear output amplitude a (array)."""
    a = np.atleast_1d(np.asarray(a, dtype=float))
    return np.mean(saturate(a[:, None] * _SIN[None, :], vsat, pknee) ** 2, axis=1)


def pout_dbm(pin_dbm, gain_db, vsat, pknee):
    """Output power [dBm] into 50 ohm for available input power and small-signal gain."""
    plin = 1e-3 * 10 ** ((np.asarray(pin_dbm, dtype=float) + gain_db) / 10)
    a = np.sqrt(2 * Z0 * plin)
    return 10 * np.log10(fundamental(a, vsat, pknee) ** 2 / (2 * Z0) / 1e-3)


def _u1db(pknee):
    """The linear output amplitude over vsat at which the law compresses by 1 dB."""
    def comp(u):
        return 20 * math.log10(u / fundamental([u], 1.0, pknee)[0]) - 1.0
    return brentq(comp, 1e-3, 1e3, xtol=1e-9)


def compression_figures(p, gain_db=None):
    """(OP1dB, Psat) [dBm] of the compression law, output-referred (gain_db unused)."""
    # Find the 1 dB point
    a1 = _u1db(p["pknee"]) * p["vsat"]
    f1 = fundamental([a1], p["vsat"], p["pknee"])[0]
    op1 = 10 * math.log10(f1 ** 2 / (2 * Z0) / 1e-3)
    # Take Psat from the square wave's fundamental, 4 vsat / pi
    psat = 10 * math.log10((4 * p["vsat"] / np.pi) ** 2 / (2 * Z0) / 1e-3)
    return float(op1), float(psat)


def data_op1db(pin_dbm, pout_dbm):
    """OP1dB [dBm] of stepped levels, as benches/p1db.sp; RuntimeError when not bracketed."""
    pin, po = np.asarray(pin_dbm, float), np.asarray(pout_dbm, float)
    g0 = po[0] - pin[0]
    comp = g0 - (po - pin)
    over = np.where(comp[1:] >= 1.0)[0]
    if len(over) == 0:
        raise RuntimeError("compression: no level reaches 1 dB of compression")
    k = int(over[0]) + 1
    if k < 2:
        raise RuntimeError("compression: 1 dB of compression at the first level already")
    # Interpolate in input dB
    x = (1.0 - comp[k - 1]) / (comp[k] - comp[k - 1])
    return float(pin[k - 1] + x * (pin[k] - pin[k - 1]) + g0 - 1.0)


def gain_factor(x, bg):
    """Each stage's gain factor of its current over nominal, a(x) = x (1 + bg) / (x + bg)."""
    return x * (1 + bg) / (x + bg)


def wake_state(t, td, tau, dt=10e-12, taus=None, ws=0.0):
    """The model's stage state s(t) after EN crosses its threshold at T_EN."""
    t = np.asarray(t, dtype=float)
    t_end = max(float(t[-1]) - T_EN, 0.0)
    # Take a fine grid up to 1.25 td, where g is 1 to within 1e-12
    tf = np.arange(0.0, min(t_end, 1.25 * td + 1e-9) + 2 * dt, dt)
    # Delay: d = 1 - exp(-t ln2 / td)
    d = 1 - np.exp(-tf * math.log(2) / td)
    # Threshold: g = (1 + tanh((d - 1/2) / wdel)) / 2
    g = 0.5 * (1 + np.tanh((d - 0.5) / WDEL))
    g0 = 0.5 * (1 + math.tanh(-0.5 / WDEL))
    u = t - T_EN
    late = u > tf[-1]

    # Follow a lag on the grid, then in closed form
    def lag(tc):
        s = _lag(g - g0, tc, dt) + g0
        out = np.interp(u, tf, s)
        out[late] = g[-1] + (s[-1] - g[-1]) * np.exp(-(u[late] - tf[-1]) / tc)
        return out

    # Weigh the quick and slow lags
    s = lag(tau)
    if ws:
        s = (1 - ws) * s + ws * lag(taus)
    return np.where(t < T_EN, g0, s)


def _lag(u, tau, dt):
    """Lag tau ds/dt + s = u of a piecewise-linear u on a grid of step dt, from rest."""
    # Step s[n] = a s[n-1] + b0 u[n] + b1 u[n-1]
    a = math.exp(-dt / tau)
    c = tau / dt * (1 - a)
    b0, b1 = 1 - c, c - a
    return lfilter([b0, b1], [1, -a], u)


# ---------------------------------------------------------------- the fits

def _at_bound(x, lo, hi):
    lo, hi = np.asarray(lo, float), np.asarray(hi, float)
    span = hi - lo
    return np.any((x - lo) <= 1e-6 * span) or np.any((hi - x) <= 1e-6 * span)


def _lsq(fun, x0, lo, hi, **kw):
    return least_squares(fun, x0, bounds=(lo, hi), x_scale="jac", **kw)


def fit_port(f_hz, s, what):
    """(g, c, gam, rms) of a port G || C or G || L exact at 135 GHz; rms is only reported."""
    w0 = 2 * np.pi * F_REF
    i = int(np.argmin(np.abs(f_hz - F_REF)))
    if abs(f_hz[i] - F_REF) > 1e6:
        raise ValueError("%s port: no point at 135 GHz" % what)
    gam0 = s[i]
    if not abs(gam0) < 1:
        raise RuntimeError("%s port: |S| = %.3f at 135 GHz, not a passive port" % (what, abs(gam0)))
    # Convert the reflection to an admittance
    y = (1 - gam0) / (1 + gam0) / Z0
    g, b = float(y.real), float(y.imag)
    if not 1e-4 < g < 1.0:
        raise RuntimeError("%s port: conductance %.3g S outside 0.1 mS to 1 S" % (what, g))
    # Choose C or L by the susceptance's sign
    c, gam = (b / w0, 0.0) if b > 0 else (0.0, -b * w0)
    # Report the rms over 125-145 GHz
    m = (f_hz >= 125e9 - 1e6) & (f_hz <= 145e9 + 1e6)
    rms = float(np.sqrt(np.mean(np.abs(port_reflection(g, c, gam, f_hz[m]) - s[m]) ** 2)))
    return g, c, gam, rms


# Bound the sections; a band-pass may sit under the band as a broad tilt
_S21_LO = [-1e4] + [10e9, 0.01] * NBP + [60e9, 0.2] * NAP
_S21_HI = [1e4] + [200e9, 30.0] * NBP + [300e9, 30.0] * NAP


def _s21_params(x):
    p = {"g0": x[0]}
    for k in range(NBP):
        p["f%d" % (k + 1)], p["q%d" % (k + 1)] = x[1 + 2 * k], x[2 + 2 * k]
    for k in range(NAP):
        p["fa%d" % (k + 1)], p["qa%d" % (k + 1)] = x[1 + 2 * NBP + 2 * k], x[2 + 2 * NBP + 2 * k]
    return p


def fit_s21(f_hz, s21):
    """(params, rms) of the sections fitted to S21 at FIT_F_HZ; RuntimeError past 0.05 rms."""
    idx = [int(np.argmin(np.abs(f_hz - fx))) for fx in FIT_F_HZ]
    ff, y = f_hz[idx], s21[idx]
    if np.any(np.abs(y) <= 0):
        raise RuntimeError("S21 is zero at a fit point")
    # Scale frequencies to GHz
    sc = np.array([1.0] + [1e9, 1.0] * (NBP + NAP))

    # Compare log-magnitude and wrapped phase
    def res(x):
        q = np.log(h_sections(_s21_params(x * sc), ff) / y)
        return np.concatenate([q.real, np.angle(np.exp(1j * q.imag))])

    lo, hi = np.array(_S21_LO) / sc, np.array(_S21_HI) / sc
    g_start = 10 ** (np.log10(np.mean(np.abs(y))) + 0.3)
    # Try fixed starts, stopping at rms 0.03
    best = None
    for q in (4.0, 2.0, 8.0):
        for cents in ((120, 135, 150), (125, 140, 150), (115, 135, 155)):
            for qa in (1.0, 2.0, 0.5):
                for sg in (1, -1):
                    x0 = [sg * g_start] + [v for c in cents for v in (c, q)] + [135, qa] * NAP
                    r = _lsq(res, x0, lo, hi)
                    if _at_bound(r.x, lo, hi):
                        continue
                    if best is None or r.cost < best.cost:
                        best = r
                if best is not None and math.sqrt(best.cost / len(ff)) < 0.03:
                    break
            else:
                continue
            break
        else:
            continue
        break
    if best is None:
        raise RuntimeError("S21 fit: every start ends at a bound")
    # Hold the residual to 0.05 (0.43 dB, 2.9 deg)
    r = best
    rms = math.sqrt(2 * r.cost / (2 * len(ff)))
    if rms > 0.05:
        raise RuntimeError("S21 fit: rms residual %.3f over 0.05" % rms)
    return _s21_params(r.x * sc), rms


def fit_current(cs, iref_nom):
    """({ic1, ic2, ic3, bg}, rms_ic, rms_db); RuntimeError past 10% or 0.5 dB rms."""
    ir, ic, s = cs["iref_a"], cs["ic_a"], cs["s21_135"]
    out = {}
    worst = 0.0
    # Fit each stage's Ic through the origin
    for k in range(3):
        m = float(np.dot(ir, ic[:, k]) / np.dot(ir, ir))
        if not 0 < m * iref_nom < 1.0:
            raise RuntimeError("current sweep: stage %d's Ic at the nominal IREF, %.3g A, "
                               "outside 0 to 1 A" % (k + 1, m * iref_nom))
        rel = math.sqrt(np.mean((m * ir / ic[:, k] - 1) ** 2))
        worst = max(worst, rel)
        out["ic%d" % (k + 1)] = m * iref_nom
    if worst > 0.1:
        raise RuntimeError("current sweep: Ic against IREF off a line by %.1f%% rms"
                           % (100 * worst))
    # Normalise S21 by its value at the nominal IREF
    x = ir / iref_nom
    i0 = int(np.argmin(np.abs(x - 1)))
    if abs(x[i0] - 1) > 1e-3:
        raise RuntimeError("current sweep: no point at the nominal reference current")
    gdb = 20 * np.log10(np.abs(s) / abs(s[i0]))

    # Fit bg: |S21| scales as a(x)^3
    def res(v):
        return 3 * 20 * np.log10(gain_factor(x, math.exp(v[0]))) - gdb

    lo, hi = [math.log(1e-3)], [math.log(1e3)]
    r = min((_lsq(res, [v], lo, hi) for v in (math.log(0.1), 0.0, math.log(10))),
            key=lambda r: r.cost)
    if _at_bound(r.x, lo, hi):
        raise RuntimeError("current sweep: the gain law's bg ends at a bound")
    rms = math.sqrt(2 * r.cost / len(x))
    if rms > 0.5:
        raise RuntimeError("current sweep: gain law rms error %.2f dB over 0.5" % rms)
    out["bg"] = math.exp(r.x[0])
    return out, worst, rms


def fit_compression(cp, vdd):
    """({vsat, pknee, kdc}, rms_db); RuntimeError past its limits or at a bound."""
    pin, po = cp["pin_dbm"], cp["pout_dbm"]
    g0 = po[0] - pin[0]
    op1 = data_op1db(pin, po)

    # Meet the data's OP1dB and top level
    def res(v):
        p = {"vsat": math.exp(v[0]), "pknee": math.exp(v[1])}
        return [compression_figures(p)[0] - op1,
                pout_dbm(pin[-1:], g0, p["vsat"], p["pknee"])[0] - po[-1]]

    lo, hi = [math.log(1e-3), math.log(0.3)], [math.log(10.0), math.log(20.0)]
    r = None
    for vs in (0.1, 0.5, 2.0):
        for pp in (0.7, 1.5, 4.0):
            c = _lsq(res, [math.log(vs), math.log(pp)], lo, hi)
            if r is None or c.cost < r.cost:
                r = c
        if r.cost < 1e-8:
            break
    if _at_bound(r.x, lo, hi):
        raise RuntimeError("compression fit ends at a bound: vsat %.3g V, p %.3g"
                           % (math.exp(r.x[0]), math.exp(r.x[1])))
    if np.max(np.abs(r.fun)) > 0.05:
        raise RuntimeError("compression fit misses OP1dB or the top level's output by %.2f dB"
                           % np.max(np.abs(r.fun)))
    # Hold the rms over every level to 0.5 dB
    vsat, pknee = math.exp(r.x[0]), math.exp(r.x[1])
    rms = float(np.sqrt(np.mean((pout_dbm(pin, g0, vsat, pknee) - po) ** 2)))
    if rms > 0.5:
        raise RuntimeError("compression fit: rms error %.2f dB over 0.5" % rms)
    # Fit kdc to the DC power's rise
    vsat, pknee = math.exp(r.x[0]), math.exp(r.x[1])
    ms = mean_square(np.sqrt(2 * Z0 * 1e-3 * 10 ** ((pin + g0) / 10)), vsat, pknee)
    u = vdd * (ms - ms[0])                        # against the small-signal level
    dp = cp["pdc_w"] - cp["pdc_w"][0]
    kdc = float(np.dot(u, dp) / np.dot(u, u))
    if not -10 < kdc < 10:
        raise RuntimeError("compression: kdc %.3g A/V2 out of +-10" % kdc)
    # Hold its rms to half the largest rise
    big = float(np.max(np.abs(dp)))
    if big > 1e-3 and math.sqrt(np.mean((kdc * u - dp) ** 2)) > 0.5 * big:
        raise RuntimeError("compression: DC power against drive is not kdc * Vout^2")
    return {"vsat": vsat, "pknee": pknee, "kdc": kdc}, rms


# Set the wake fit's limits
LAG1_SPAN = 400e-9          # one lag's span, fixed so a longer run does not dilute it
LAG1_RMS = 0.03             # one lag's rms over that span, above which two are tried
SLOW_W_MIN = 0.05           # least weight of an identified slow lag
SLOW_TAU_RATIO = 3.0        # least slow over quick time constant
SLOW_RUNS = 3.0             # least run after the delay, in slow time constants
WAKE_RMS_MAX = 0.05         # the law kept, rms over the whole run


def settled_currents(cs, iref_nom):
    """Each stage's Ic at the sweep's nominal IREF; ValueError when missing or not positive."""
    x = np.asarray(cs["iref_a"], float) / iref_nom
    i = int(np.argmin(np.abs(x - 1)))
    if abs(x[i] - 1) > 1e-3:
        raise ValueError("current sweep: no operating point at the nominal reference current")
    ic = np.asarray(cs["ic_a"][i], float)
    if not np.all(ic > 0):
        raise ValueError("current sweep: a stage's settled Ic is not positive: %s" % ic)
    return ic


def _one_lag(tt, y):
    """(td, tau, cost, at_bound) of a delay and one lag fitted to y."""
    def res(v):
        return wake_state(tt, math.exp(v[0]), math.exp(v[1])) - y

    lo, hi = [math.log(1e-11), math.log(1e-11)], [math.log(1e-6), math.log(1e-6)]
    # Start from the 10% and 63% times
    t10 = float(tt[np.argmax(y >= 0.1)])
    t63 = float(tt[np.argmax(y >= 0.63)])
    r = None
    for td0 in (max(t10, 2e-11), max(0.5 * t10, 2e-11)):
        for tau0 in (max(t63 - t10, 2e-11), max(2 * (t63 - t10), 4e-11)):
            c = _lsq(res, [math.log(td0), math.log(tau0)], lo, hi)
            if r is None or c.cost < r.cost:
                r = c
    return math.exp(r.x[0]), math.exp(r.x[1]), r.cost, _at_bound(r.x, lo, hi)


def _two_lags(tt, y, td, tau):
    """(td, tau, taus, ws, cost) of a delay and two lags, taus >= tau; None when all at a bound."""
    def res(v):
        return wake_state(tt, math.exp(v[0]), math.exp(v[1]), taus=math.exp(v[2]),
                          ws=v[3]) - y

    lo = [math.log(1e-11), math.log(1e-11), math.log(1e-11), 0.0]
    hi = [math.log(1e-6), math.log(1e-6), math.log(1e-5), 1.0]
    # Start from the level left 5 tau after the delay
    tp = td + 5 * tau
    yp = float(np.interp(tp, tt, y))
    w0 = min(max(1 - yp, 0.05), 0.95)
    above = np.nonzero((tt > tp) & (y >= 1 - math.exp(-1) * (1 - yp)))[0]
    t37 = float(tt[above[0]]) if len(above) else float(tt[-1])
    ts0 = max(t37 - tp, 3 * tau)
    # Start also from the 5% time, with a 1 ns quick lag
    t05 = float(tt[np.argmax(y >= 0.05)])
    quick = [(td, tau), (max(t05, 2e-11), min(1e-9, ts0 / 10))]
    # Keep the best start inside the bounds
    best = None
    for (d0, q0), ts, w in itertools.product(quick, (ts0, 2 * ts0, 0.5 * ts0), (w0, 0.5 * w0)):
        c = _lsq(res, [math.log(d0), math.log(q0), math.log(max(ts, 1.1e-11)), w], lo, hi)
        if _at_bound(c.x, lo, hi):
            continue
        if best is None or c.cost < best.cost:
            best = c
    if best is None:
        return None
    td2, t1, t2, ws = (math.exp(best.x[0]), math.exp(best.x[1]), math.exp(best.x[2]),
                       float(best.x[3]))
    # Order the lags quick then slow
    if t2 < t1:
        t1, t2, ws = t2, t1, 1 - ws
    return td2, t1, t2, ws, best.cost


def fit_wake(wk, settled):
    """({td1, tau1, taus1, ws1, ...}, worst rms, slow-lag count); ValueError on no rise."""
    t = wk["t_s"]
    settled = np.asarray(settled, dtype=float)
    if settled.shape != (3,) or not np.all(np.isfinite(settled)):
        raise ValueError("wake: not three settled currents: %r" % (settled,))
    out, worst, nslow = {}, 0.0, 0
    for k in range(3):
        # Normalise by the idle and the settled current
        ic = wk["ic_a"][k]
        i0 = float(np.mean(ic[t < 0]))
        i1 = float(settled[k])
        if not i1 - i0 > 0.5 * abs(i1):
            raise ValueError("wake: stage %d's Ic does not rise after EN (%.3g A to %.3g A)"
                             % (k + 1, i0, i1))
        m = t >= 0
        tt, y = t[m], (ic[m] - i0) / (i1 - i0)
        n = len(tt)
        # Fit one lag
        td, tau, cost, bound = _one_lag(tt, y)
        taus, ws = tau, 0.0
        span = tt <= LAG1_SPAN
        rms1 = math.sqrt(np.mean((wake_state(tt[span], td, tau) - y[span]) ** 2))
        # Try two lags; keep them only where identified
        if bound or rms1 > LAG1_RMS:
            two = _two_lags(tt, y, td, tau)
            if two is not None:
                td2, t1, t2, w2, cost2 = two
                if (w2 >= SLOW_W_MIN and t2 >= SLOW_TAU_RATIO * t1
                        and tt[-1] - td2 >= SLOW_RUNS * t2 and cost2 < cost):
                    td, tau, taus, ws, cost = td2, t1, t2, w2, cost2
                    nslow += 1
                    bound = False
        if bound:
            raise RuntimeError("wake fit of stage %d ends at a bound" % (k + 1))
        # Hold the kept law's rms
        rms = math.sqrt(2 * cost / n)
        worst = max(worst, rms)
        if rms > WAKE_RMS_MAX:
            raise RuntimeError("wake fit of stage %d: rms %.3f over %.2f"
                               % (k + 1, rms, WAKE_RMS_MAX))
        j = k + 1
        out["td%d" % j], out["tau%d" % j] = td, tau
        out["taus%d" % j], out["ws%d" % j] = taus, ws
    return out, worst, nslow


def fit_model(blocks):
    """The card's parameters, residuals under "_fit"; ValueError or RuntimeError on a failed fit."""
    b = blocks
    sp = b["sparam"]
    p = {}
    # Fit the ports
    gi, ci, li, rin = fit_port(sp["freq_hz"], sp["s11"], "input")
    go, co, lo_, rout = fit_port(sp["freq_hz"], sp["s22"], "output")
    p.update(gin=gi, cin=ci, gamin=li, gout=go, cout=co, gamout=lo_)
    # Fit the transfer
    s21p, r21 = fit_s21(sp["freq_hz"], sp["s21"])
    p.update(s21p)
    # Fit the current law
    p["iref_nom"] = b["iref_a"]
    cur, ric, rbg = fit_current(b["current_sweep"], b["iref_a"])
    p.update(cur)
    # Fit the compression
    comp, rcp = fit_compression(b["compression"], b["vdd"])
    p.update(comp)
    # Take the bias states
    on, off = b["bias"]["on"], b["bias"]["off"]
    p["ivcc_off"] = off["i_vcc_a"]
    p["ivcc_aux"] = on["i_vcc_a"] - off["i_vcc_a"] - (p["ic1"] + p["ic2"] + p["ic3"])
    p["ivddio_on"] = on["i_vddio_a"]
    p["ivddio_off"] = off["i_vddio_a"]
    p["riref"] = RIREF
    p["viref0_on"] = on["v_iref_v"] - RIREF * on["i_iref_a"]
    p["viref0_off"] = off["v_iref_v"] - RIREF * off["i_iref_a"]
    # Fit the wake
    wk, rwk, nslow = fit_wake(b["wake"], settled_currents(b["current_sweep"], b["iref_a"]))
    p.update(wk)
    # Bound the bias parameters
    if not 0 < p["iref_nom"] < 0.1:
        raise RuntimeError("iref_a %.3g A outside 0 to 100 mA" % p["iref_nom"])
    for k in ("ivcc_aux", "ivcc_off", "ivddio_on", "ivddio_off"):
        if not -1.0 < p[k] < 1.0:
            raise RuntimeError("%s = %.3g A outside +-1 A" % (k, p[k]))
    for k in ("viref0_on", "viref0_off"):
        if not -10.0 < p[k] < 10.0:
            raise RuntimeError("%s = %.3g V outside +-10 V" % (k, p[k]))
    # Refuse a parameter that is not finite
    for k, v in p.items():
        if not math.isfinite(v):
            raise RuntimeError("parameter %s is not finite" % k)
    p["_fit"] = {"s11_rms": rin, "s22_rms": rout, "s21_rms": r21, "ic_rms_rel": ric,
                 "gain_law_rms_db": rbg, "compression_rms_db": rcp, "wake_rms": rwk,
                 "wake_slow_lags": nslow}
    return p


def write_card(params, path, blocks=None):
    """Write the card `.model algem_fit algem_model`, each parameter under its source."""
    lines = ["* algem_fit: model card of algem_model (model/algem.va), written by model/fit.py"]
    if blocks is not None:
        lines.append("* fitted to the blocks file of corner %s, %g C, VCC %g V, VDDIO %g V, "
                     "IREF %g A" % (blocks["corner"], blocks["temp_c"], blocks["vdd"],
                                    blocks["vddio"], blocks["iref_a"]))
    fit = params.get("_fit")
    if fit:
        lines.append("* fit residuals: " + ", ".join("%s %.3g" % kv for kv in fit.items()))
    lines.append(".model algem_fit algem_model")
    for k, v in params.items():
        if k.startswith("_"):
            continue
        if k not in SOURCES:
            raise ValueError("unknown model parameter %s" % k)
        lines.append("* " + SOURCES[k])
        lines.append("+ %s=%.9g" % (k, v))
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 model/fit.py BLOCKS.json CARD.spice", file=sys.stderr)
        return 1
    try:
        # Read, fit and write the card
        print("fit: reading %s" % argv[1], file=sys.stderr)
        b = load_blocks(argv[1])
        print("fit: fitting corner %s" % b["corner"], file=sys.stderr)
        p = fit_model(b)
        print("fit: writing %s" % argv[2], file=sys.stderr)
        write_card(p, argv[2], b)
    except (ValueError, RuntimeError, OSError) as e:
        print("fit: %s" % e, file=sys.stderr)
        return 1
    print("fit: wrote %s; peak gain %.2f dB (model, 125-145 GHz); residuals %s"
          % (argv[2], peak_gain_db(p), p["_fit"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
