#!/usr/bin/env python3
"""Fit of Algem's Verilog-A model (model/algem.va, module algem_model) to the transistor runs.

Input: a blocks file (format "algem-blocks-1", one corner) with the macro's S-parameters, a
reference-current sweep, a 135 GHz compression sweep, the wake-up after EN and the bias
currents. Output: the model card algem_fit.spice, one `.model algem_fit algem_model (...)`.

    python3 model/fit.py BLOCKS.json CARD.spice        (exit 1 on any failure)

The parameters, and the blocks-file entry each is fitted to (names as in model/algem.va):

  gin, cin, gamin     sparam.s11 at 135 GHz: the input port, G || C (cin, when its
                      susceptance is capacitive) or G || L (gamin = 1/L, inductive), exact at
                      135 GHz; its rms error over 125-145 GHz is reported, not fitted
  gout, cout, gamout  sparam.s22 at 135 GHz: the output port, the same form
  g0                  sparam.s21: the cascade's signed gain (the sections peak at unity)
  f1, q1 .. f3, q3    sparam.s21: three band-pass sections' centres [Hz] and quality factors
  fa1, qa1, fa2, qa2  sparam.s21: two all-pass sections, the chain's delay
  bg                  current_sweep.s21_135 against current_sweep.iref_a: each stage's gain
                      factor a(x) = x (1 + bg) / (x + bg) of its current over nominal, x; the
                      sweep moves the three stages together, so the law is shared equally
                      (|S21| scales as a(x)^3 there)
  vsat, pknee         compression.pout_dbm against pin_dbm: the saturation voltage at RFOUT
                      and the knee p of vsat sgn(v) tanh(|v/vsat|^p)^(1/p), through the
                      data's OP1dB and its output at the top level (output-referred: the
                      model's OP1dB is the transistors', its input P1dB moves with its gain
                      error). No AM-PM: compression.phase_deg is not fitted
  kdc                 compression.pdc_w: VCC current per squared output volt (DC power with
                      drive: VCC times kdc times the mean of vout^2)
  ic1, ic2, ic3       current_sweep.ic_a: each stage's Ic at the nominal reference current
                      (least-squares slope through the origin times iref_nom)
  iref_nom            the file's iref_a, the bench's reference current
  ivcc_off, ivddio_on, ivddio_off   bias.off.i_vcc_a, bias.on.i_vddio_a, bias.off.i_vddio_a
  ivcc_aux            bias.on.i_vcc_a - ivcc_off - (ic1 + ic2 + ic3): the rest of VCC's current
  viref0_on/_off      bias.on/off: v_iref_v - riref * i_iref_a (the pin's Thevenin voltage)
  td1..td3, tau1..tau3  wake.ic_a: each stage's delay and time constant after EN's edge,
                      normalised by its settled current, current_sweep's operating point
                      at the nominal reference current (settled_currents)
  taus1..3, ws1..3    wake.ic_a: a stage's slow time constant and its weight, where one
                      lag leaves too much and the data identify a second (fit_wake);
                      elsewhere ws = 0 and taus = tau (one lag)
Fixed (not fitted, the model's defaults): z0 = 50 ohm, riref = 100 ohm, wdel = 0.005,
ven_th = 0.6 V, ven_w = 0.05 V, gleak = 1 pS. Not modelled: S12 (0), AM-PM, the gain's phase
against current, supply currents against the rails' voltages, noise.

S21 is fitted at nine frequencies, 115 to 155 GHz in 5 GHz steps: the three band-pass and two
all-pass sections have 11 real parameters, more than the 10 real numbers of five complex
points. The fit points are a fixed grid, never chosen at the data's peak: the peak over
125-145 GHz is a prediction of the fitted sections (peak_gain_db).

Every parameter has bounds; a fit that ends at a bound, or whose residual is over the limit
stated at its step, raises RuntimeError (a wake's second lag that ends at a bound is not
identified: the stage keeps one lag). A malformed blocks file raises ValueError.
"""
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

# source of each card parameter, written above it in the card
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
    """Read and check a blocks file; return it with lists as numpy arrays (complex where
    given as [re, im]). Raises ValueError on a garbled file, a wrong format, a missing key, a
    wrong length or a non-finite number."""
    try:
        with open(path) as fh:
            raw = json.load(fh)
    except (OSError, json.JSONDecodeError) as e:
        raise ValueError("%s: cannot read: %s" % (path, e))
    if not isinstance(raw, dict):
        raise ValueError("%s: not a JSON object" % path)
    if _get(raw, "format", path) != FORMAT:
        raise ValueError("%s: format %r, expected %r" % (path, raw.get("format"), FORMAT))
    b = {"format": FORMAT}
    corner = _get(raw, "corner", path)
    if not isinstance(corner, str):
        raise ValueError("corner: not a string")
    b["corner"] = corner
    for k in ("temp_c", "vdd", "vddio", "iref_a"):
        b[k] = _num(_get(raw, k, path), k)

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
    """The model's compression: vsat sgn(v) tanh(|v/vsat|^p)^(1/p) (tanh itself at p = 1,
    a harder knee above), written as in model/algem.va."""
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
    """The mean of vout^2 at RFOUT for a linear output amplitude a (array): the model's VCC
    current with drive is kdc times it."""
    a = np.atleast_1d(np.asarray(a, dtype=float))
    return np.mean(saturate(a[:, None] * _SIN[None, :], vsat, pknee) ** 2, axis=1)


def pout_dbm(pin_dbm, gain_db, vsat, pknee):
    """The model's output power [dBm] into 50 ohm at 135 GHz for available input power,
    with its small-signal gain gain_db (|S21| at 135 GHz times the current law)."""
    plin = 1e-3 * 10 ** ((np.asarray(pin_dbm, dtype=float) + gain_db) / 10)
    a = np.sqrt(2 * Z0 * plin)
    return 10 * np.log10(fundamental(a, vsat, pknee) ** 2 / (2 * Z0) / 1e-3)


def _u1db(pknee):
    """The linear output amplitude over vsat at which the law compresses by 1 dB."""
    def comp(u):
        return 20 * math.log10(u / fundamental([u], 1.0, pknee)[0]) - 1.0
    return brentq(comp, 1e-3, 1e3, xtol=1e-9)


def compression_figures(p, gain_db=None):
    """(OP1dB [dBm], Psat [dBm]) of the model's compression law: OP1dB is the output power
    where the fundamental is 1 dB under the linear output (output-referred, so the gain does
    not enter; gain_db is accepted for the callers' symmetry), Psat the limit of the
    fundamental, (4 vsat / pi)^2 / (2 z0)."""
    a1 = _u1db(p["pknee"]) * p["vsat"]
    f1 = fundamental([a1], p["vsat"], p["pknee"])[0]
    op1 = 10 * math.log10(f1 ** 2 / (2 * Z0) / 1e-3)
    psat = 10 * math.log10((4 * p["vsat"] / np.pi) ** 2 / (2 * Z0) / 1e-3)
    return float(op1), float(psat)


def data_op1db(pin_dbm, pout_dbm):
    """OP1dB [dBm] of stepped levels (the first small-signal): the output where the gain is
    1 dB under the first level's, interpolated linearly in input dB between the two levels
    around it (as benches/p1db.sp). RuntimeError when no level reaches 1 dB or the first
    level after the small-signal one already does."""
    pin, po = np.asarray(pin_dbm, float), np.asarray(pout_dbm, float)
    g0 = po[0] - pin[0]
    comp = g0 - (po - pin)
    over = np.where(comp[1:] >= 1.0)[0]
    if len(over) == 0:
        raise RuntimeError("compression: no level reaches 1 dB of compression")
    k = int(over[0]) + 1
    if k < 2:
        raise RuntimeError("compression: 1 dB of compression at the first level already")
    x = (1.0 - comp[k - 1]) / (comp[k] - comp[k - 1])
    return float(pin[k - 1] + x * (pin[k] - pin[k - 1]) + g0 - 1.0)


def gain_factor(x, bg):
    """Each stage's gain factor of its current over nominal, a(x) = x (1 + bg) / (x + bg)."""
    return x * (1 + bg) / (x + bg)


def wake_state(t, td, tau, dt=10e-12, taus=None, ws=0.0):
    """The stage state s(t) of the model after EN crosses its threshold at T_EN (s = 0
    before), from its equations: the delay state d = 1 - exp(-(t - T_EN) ln2 / td), the
    threshold g = (1 + tanh((d - 1/2)/wdel))/2, then two lags driven by g, tau dsf/dt + sf = g
    and taus dss/dt + ss = g, and s = (1 - ws) sf + ws ss (one lag where ws = 0). Each lag is
    integrated on a fine grid while g moves (exactly for g piecewise linear) and in closed
    form once g is 1 to within 1e-12 (d - 1/2 > 14 wdel, from 1.25 td on)."""
    t = np.asarray(t, dtype=float)
    t_end = max(float(t[-1]) - T_EN, 0.0)
    tf = np.arange(0.0, min(t_end, 1.25 * td + 1e-9) + 2 * dt, dt)
    d = 1 - np.exp(-tf * math.log(2) / td)
    g = 0.5 * (1 + np.tanh((d - 0.5) / WDEL))
    g0 = 0.5 * (1 + math.tanh(-0.5 / WDEL))
    u = t - T_EN
    late = u > tf[-1]

    # follow each lag on the fine grid, then relax it toward g's end value in closed form
    def lag(tc):
        s = _lag(g - g0, tc, dt) + g0
        out = np.interp(u, tf, s)
        out[late] = g[-1] + (s[-1] - g[-1]) * np.exp(-(u[late] - tf[-1]) / tc)
        return out

    s = lag(tau)
    if ws:
        s = (1 - ws) * s + ws * lag(taus)
    return np.where(t < T_EN, g0, s)


def _lag(u, tau, dt):
    """First-order lag tau ds/dt + s = u of a piecewise-linear input u on a grid of step dt,
    from rest: s[n] = a s[n-1] + b0 u[n] + b1 u[n-1]."""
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
    """A port G || C or G || L that reflects exactly the transistors' s at 135 GHz: (g, c,
    gam, rms). Its susceptance b there decides: C = b / w0 when b > 0, 1/L = -b w0 when
    b < 0. Across the band the transistors' reflection loops (its match's lines rotate it),
    which one lumped element does not follow: rms is |s - port| over 125-145 GHz, reported,
    not a limit (the model's S21 into 50 ohm does not depend on it). Bounds: 0.1 mS < g < 1 S.
    """
    w0 = 2 * np.pi * F_REF
    i = int(np.argmin(np.abs(f_hz - F_REF)))
    if abs(f_hz[i] - F_REF) > 1e6:
        raise ValueError("%s port: no point at 135 GHz" % what)
    gam0 = s[i]
    if not abs(gam0) < 1:
        raise RuntimeError("%s port: |S| = %.3f at 135 GHz, not a passive port" % (what, abs(gam0)))
    y = (1 - gam0) / (1 + gam0) / Z0
    g, b = float(y.real), float(y.imag)
    if not 1e-4 < g < 1.0:
        raise RuntimeError("%s port: conductance %.3g S outside 0.1 mS to 1 S" % (what, g))
    c, gam = (b / w0, 0.0) if b > 0 else (0.0, -b * w0)
    m = (f_hz >= 125e9 - 1e6) & (f_hz <= 145e9 + 1e6)
    rms = float(np.sqrt(np.mean(np.abs(port_reflection(g, c, gam, f_hz[m]) - s[m]) ** 2)))
    return g, c, gam, rms


# The all-pass sections' Q reaches up to 30, as the band-pass sections', and a band-pass section
# may sit from 10 GHz with a Q from 0.01 (a broad tilt under the band): at 1.5 mA per unit the
# macro's S21 at tt (14.7 dB at 115 GHz, 20.3 dB at 140 GHz, 14.3 dB at 155 GHz) is fitted with an
# all-pass Q of 21 near 162 GHz (rms 0.011), and at fast_hot with one band-pass section at
# 20 GHz, Q 0.21 (rms 0.013); with the earlier bounds (all-pass Q <= 10, band-pass from 80 GHz
# and Q 0.5) every start ended at a bound or at rms 0.32.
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
    """Three band-pass and two all-pass sections and a signed gain fitted to the complex
    S21 at FIT_F_HZ (log-magnitude and wrapped phase residuals). Limit: rms residual <= 0.05
    (0.43 dB / 2.9 degrees); no parameter at a bound. Returns (params, rms)."""
    idx = [int(np.argmin(np.abs(f_hz - fx))) for fx in FIT_F_HZ]
    ff, y = f_hz[idx], s21[idx]
    if np.any(np.abs(y) <= 0):
        raise RuntimeError("S21 is zero at a fit point")
    # frequencies in GHz inside the solver, for scaling
    sc = np.array([1.0] + [1e9, 1.0] * (NBP + NAP))

    def res(x):
        q = np.log(h_sections(_s21_params(x * sc), ff) / y)
        return np.concatenate([q.real, np.angle(np.exp(1j * q.imag))])

    lo, hi = np.array(_S21_LO) / sc, np.array(_S21_HI) / sc
    g_start = 10 ** (np.log10(np.mean(np.abs(y))) + 0.3)
    # fixed starts, in order; the first whose rms is under 0.03 and inside the bounds ends
    # the search, else the best inside the bounds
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
    r = best
    rms = math.sqrt(2 * r.cost / (2 * len(ff)))
    if rms > 0.05:
        raise RuntimeError("S21 fit: rms residual %.3f over 0.05" % rms)
    return _s21_params(r.x * sc), rms


def fit_current(cs, iref_nom):
    """Each stage's Ic at iref_nom (slope through the origin; limit: rms relative error
    <= 10%) and bg from |S21(135 GHz)| against x = IREF / iref_nom, |S21| ~ a(x)^3 (limit:
    rms <= 0.5 dB). Returns ({ic1, ic2, ic3, bg}, rms_ic, rms_db)."""
    ir, ic, s = cs["iref_a"], cs["ic_a"], cs["s21_135"]
    out = {}
    worst = 0.0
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
    x = ir / iref_nom
    i0 = int(np.argmin(np.abs(x - 1)))
    if abs(x[i0] - 1) > 1e-3:
        raise RuntimeError("current sweep: no point at the nominal reference current")
    gdb = 20 * np.log10(np.abs(s) / abs(s[i0]))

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
    """vsat and pknee through the data's OP1dB (data_op1db) and its output at the top level,
    output-referred: the data's linear output (its first level's gain times Pin) through the
    law's fundamental. The law has these two parameters, so both points are met (limit: 0.05
    dB each); the rms over every level is the fit's residual (limit: 0.5 dB). No bound may be
    reached. kdc: the DC power's rise with drive against the first level, least squares on
    VCC times kdc times the mean of vout^2 at each level (the model's VCC current is kdc
    vout^2; limit: rms <= half the largest rise, when that is over 1 mW).
    Returns ({vsat, pknee, kdc}, rms_db)."""
    pin, po = cp["pin_dbm"], cp["pout_dbm"]
    g0 = po[0] - pin[0]
    op1 = data_op1db(pin, po)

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
    vsat, pknee = math.exp(r.x[0]), math.exp(r.x[1])
    rms = float(np.sqrt(np.mean((pout_dbm(pin, g0, vsat, pknee) - po) ** 2)))
    if rms > 0.5:
        raise RuntimeError("compression fit: rms error %.2f dB over 0.5" % rms)
    vsat, pknee = math.exp(r.x[0]), math.exp(r.x[1])
    ms = mean_square(np.sqrt(2 * Z0 * 1e-3 * 10 ** ((pin + g0) / 10)), vsat, pknee)
    u = vdd * (ms - ms[0])                        # against the first (small-signal) level
    dp = cp["pdc_w"] - cp["pdc_w"][0]
    kdc = float(np.dot(u, dp) / np.dot(u, u))
    if not -10 < kdc < 10:
        raise RuntimeError("compression: kdc %.3g A/V2 out of +-10" % kdc)
    big = float(np.max(np.abs(dp)))
    if big > 1e-3 and math.sqrt(np.mean((kdc * u - dp) ** 2)) > 0.5 * big:
        raise RuntimeError("compression: DC power against drive is not kdc * Vout^2")
    return {"vsat": vsat, "pknee": pknee, "kdc": kdc}, rms


# The wake fit's limits. One lag a stage unless its rms error over the first LAG1_SPAN after
# EN exceeds LAG1_RMS of the step (the span fixed, so that a longer run does not dilute it);
# a second, slow lag is then kept only where the data identify it: its weight at least
# SLOW_W_MIN, its time constant at least SLOW_TAU_RATIO times the quick one's, and the run
# after the delay at least SLOW_RUNS of it. The law kept must hold WAKE_RMS_MAX (rms, over the
# whole run). One lag leaves 0.005-0.018 over 400 ns on the unfaulted macro at the five
# corners, a stage that creeps for hundreds of ns 0.09-0.17 (doc/failures.rst).
LAG1_SPAN = 400e-9
LAG1_RMS = 0.03
SLOW_W_MIN = 0.05
SLOW_TAU_RATIO = 3.0
SLOW_RUNS = 3.0
WAKE_RMS_MAX = 0.05


def settled_currents(cs, iref_nom):
    """Each stage's settled Ic: the operating point of the current sweep at the nominal
    reference current (its point at x = 1). ValueError when the sweep has no such point or a
    current is not positive."""
    x = np.asarray(cs["iref_a"], float) / iref_nom
    i = int(np.argmin(np.abs(x - 1)))
    if abs(x[i] - 1) > 1e-3:
        raise ValueError("current sweep: no operating point at the nominal reference current")
    ic = np.asarray(cs["ic_a"][i], float)
    if not np.all(ic > 0):
        raise ValueError("current sweep: a stage's settled Ic is not positive: %s" % ic)
    return ic


def _one_lag(tt, y):
    """Delay and one lag fitted to y (least squares, two fixed-rule starts): (td, tau, cost,
    at_bound)."""
    def res(v):
        return wake_state(tt, math.exp(v[0]), math.exp(v[1])) - y

    lo, hi = [math.log(1e-11), math.log(1e-11)], [math.log(1e-6), math.log(1e-6)]
    # start from the delay at 10% and the time constant from 10% to 63%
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
    """Delay and two lags, s = (1 - ws) quick + ws slow, fitted to y from the one-lag fit's
    (td, tau): (td, tau, taus, ws, cost) with taus >= tau, or None when every start ends at a
    bound (nothing to fit)."""
    def res(v):
        return wake_state(tt, math.exp(v[0]), math.exp(v[1]), taus=math.exp(v[2]),
                          ws=v[3]) - y

    lo = [math.log(1e-11), math.log(1e-11), math.log(1e-11), 0.0]
    hi = [math.log(1e-6), math.log(1e-6), math.log(1e-5), 1.0]
    # start from the level the quick lag leaves (5 tau after the delay) and the time the rest
    # takes to fall to 1/e
    tp = td + 5 * tau
    yp = float(np.interp(tp, tt, y))
    w0 = min(max(1 - yp, 0.05), 0.95)
    above = np.nonzero((tt > tp) & (y >= 1 - math.exp(-1) * (1 - yp)))[0]
    t37 = float(tt[above[0]]) if len(above) else float(tt[-1])
    ts0 = max(t37 - tp, 3 * tau)
    # and from the first time the data reach 5% (the delay), with a 1 ns quick lag
    t05 = float(tt[np.argmax(y >= 0.05)])
    quick = [(td, tau), (max(t05, 2e-11), min(1e-9, ts0 / 10))]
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
    if t2 < t1:
        t1, t2, ws = t2, t1, 1 - ws
    return td2, t1, t2, ws, best.cost


def fit_wake(wk, settled):
    """Each stage's delay td, quick lag tau and, where identified, slow lag taus with its
    weight ws, from its Ic after EN, normalised by its mean before the edge and its settled
    current `settled` (the operating point, settled_currents), fitted from the edge to the
    run's end. One lag unless its rms error over the first LAG1_SPAN exceeds LAG1_RMS (or
    it ends at a bound); then two lags, kept only when identified (weight >= SLOW_W_MIN, taus >= SLOW_TAU_RATIO tau, a run after
    the delay of >= SLOW_RUNS taus, inside the bounds) and better; otherwise one lag (ws = 0,
    taus = tau). A stage whose current does not rise after EN raises ValueError. Limit: the
    law kept holds an rms error <= WAKE_RMS_MAX of the step and its one-lag fit ends inside
    the bounds. Returns ({td1, tau1, taus1, ws1, ...}, worst rms, slow-lag count)."""
    t = wk["t_s"]
    settled = np.asarray(settled, dtype=float)
    if settled.shape != (3,) or not np.all(np.isfinite(settled)):
        raise ValueError("wake: not three settled currents: %r" % (settled,))
    out, worst, nslow = {}, 0.0, 0
    for k in range(3):
        ic = wk["ic_a"][k]
        i0 = float(np.mean(ic[t < 0]))
        i1 = float(settled[k])
        if not i1 - i0 > 0.5 * abs(i1):
            raise ValueError("wake: stage %d's Ic does not rise after EN (%.3g A to %.3g A)"
                             % (k + 1, i0, i1))
        m = t >= 0
        tt, y = t[m], (ic[m] - i0) / (i1 - i0)
        n = len(tt)
        td, tau, cost, bound = _one_lag(tt, y)
        taus, ws = tau, 0.0
        span = tt <= LAG1_SPAN
        rms1 = math.sqrt(np.mean((wake_state(tt[span], td, tau) - y[span]) ** 2))
        # try a second lag where one leaves too much, and keep it only where it is identified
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
    """All the model's parameters from a checked blocks file (load_blocks). Raises
    ValueError or RuntimeError when a fit fails or ends out of bounds. The residual of each
    step is in the returned dict's "_fit" entry (not a card parameter)."""
    b = blocks
    sp = b["sparam"]
    p = {}
    gi, ci, li, rin = fit_port(sp["freq_hz"], sp["s11"], "input")
    go, co, lo_, rout = fit_port(sp["freq_hz"], sp["s22"], "output")
    p.update(gin=gi, cin=ci, gamin=li, gout=go, cout=co, gamout=lo_)
    s21p, r21 = fit_s21(sp["freq_hz"], sp["s21"])
    p.update(s21p)
    p["iref_nom"] = b["iref_a"]
    cur, ric, rbg = fit_current(b["current_sweep"], b["iref_a"])
    p.update(cur)
    comp, rcp = fit_compression(b["compression"], b["vdd"])
    p.update(comp)
    on, off = b["bias"]["on"], b["bias"]["off"]
    p["ivcc_off"] = off["i_vcc_a"]
    p["ivcc_aux"] = on["i_vcc_a"] - off["i_vcc_a"] - (p["ic1"] + p["ic2"] + p["ic3"])
    p["ivddio_on"] = on["i_vddio_a"]
    p["ivddio_off"] = off["i_vddio_a"]
    p["riref"] = RIREF
    p["viref0_on"] = on["v_iref_v"] - RIREF * on["i_iref_a"]
    p["viref0_off"] = off["v_iref_v"] - RIREF * off["i_iref_a"]
    wk, rwk, nslow = fit_wake(b["wake"], settled_currents(b["current_sweep"], b["iref_a"]))
    p.update(wk)
    # bounds of the parameters taken over from the bias entries
    if not 0 < p["iref_nom"] < 0.1:
        raise RuntimeError("iref_a %.3g A outside 0 to 100 mA" % p["iref_nom"])
    for k in ("ivcc_aux", "ivcc_off", "ivddio_on", "ivddio_off"):
        if not -1.0 < p[k] < 1.0:
            raise RuntimeError("%s = %.3g A outside +-1 A" % (k, p[k]))
    for k in ("viref0_on", "viref0_off"):
        if not -10.0 < p[k] < 10.0:
            raise RuntimeError("%s = %.3g V outside +-10 V" % (k, p[k]))
    for k, v in p.items():
        if not math.isfinite(v):
            raise RuntimeError("parameter %s is not finite" % k)
    p["_fit"] = {"s11_rms": rin, "s22_rms": rout, "s21_rms": r21, "ic_rms_rel": ric,
                 "gain_law_rms_db": rbg, "compression_rms_db": rcp, "wake_rms": rwk,
                 "wake_slow_lags": nslow}
    return p


def write_card(params, path, blocks=None):
    """Write the model card: one `.model algem_fit algem_model (...)`, each parameter on a
    continuation line with a `*` comment above it naming its source."""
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
        b = load_blocks(argv[1])
        p = fit_model(b)
        write_card(p, argv[2], b)
    except (ValueError, RuntimeError, OSError) as e:
        print("fit: %s" % e, file=sys.stderr)
        return 1
    print("fit: wrote %s; peak gain %.2f dB (model, 125-145 GHz); residuals %s"
          % (argv[2], peak_gain_db(p), p["_fit"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
