"""Bench measurement tests."""
import cmath
import math
import os
import re
import shutil

import numpy as np
import pytest

from standin import IREF_NOM, KIT, ROOT, VDD, VDDIO
from standin import deck as standin_deck, run as run_standin

# Build each deck from the bench as it stands, with circuit/algem.spice replaced by a stand-in
# from tests/cases/benchmeas/ whose figure is known in closed form; the figures are its
# name = number lines.
CASES = os.path.join(ROOT, "tests", "cases", "benchmeas")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not found")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)\s*$",
                    re.I)


def build_deck(bench, standin, params=None):
    """The bench's text with the stand-in in place of the macro and a tt header after its title."""
    return standin_deck(f"benches/{bench}.sp",
                        {".include circuit/algem.spice": os.path.join(CASES, standin)}, params)


def run_deck(deck, tmp_path, timeout=60):
    """Run a deck; returns (figures, full output)."""
    stdout, stderr = run_standin(deck, tmp_path, timeout)
    figs = {}
    for line in stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs, stdout + stderr


def run_bench(bench, standin, tmp_path, **params):
    return run_deck(build_deck(bench, standin, params), tmp_path)


def finite(figs, name):
    """The figure if the deck printed it as a finite number, else None."""
    v = figs.get(name)
    return v if v is not None and math.isfinite(v) else None


# ---------------------------------------------------------------------------------------------
# function: gain_db, the fundamental at 135 GHz by correlation over 100 periods

def test_function_pad_loss_and_doubling(tmp_path):
    """A matched 50 ohm T pad of voltage ratio 0.5 reads gain_db = -6.021 dB and one of 0.25
    reads -12.041 dB (each to 0.05 dB); their difference is 6.02 dB (to 0.02 dB), so a factor of
    2 in amplitude or power is caught."""
    g = []
    for k in (0.5, 0.25):
        d = tmp_path / str(k)
        d.mkdir()
        figs, out = run_bench("function", "function_pad.spice", d, sb_k=k)
        assert finite(figs, "gain_db") is not None, out[-2000:]
        assert figs["gain_db"] == pytest.approx(20 * math.log10(k), abs=0.05)
        g.append(figs["gain_db"])
    assert g[0] - g[1] == pytest.approx(20 * math.log10(2), abs=0.02)


def test_function_fundamental_only(tmp_path):
    """A source o = 8 v(rfin) + 30 v(rfin)^2 + 0.3 V behind 50 ohm and a 20 ps matched line:
    the gain of the fundamental is (8 / 2)^2, 12.041 dB (to 0.05 dB), whatever the DC
    offset, the second harmonic (35 % of the fundamental here) or the phase."""
    figs, out = run_bench("function", "function_amp.spice", tmp_path,
                          sb_a=8.0, sb_h2=30.0, sb_dc=0.3, sb_td=20e-12)
    assert finite(figs, "gain_db") is not None, out[-2000:]
    assert figs["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.05)


def test_function_dead_output_gives_no_figure(tmp_path):
    """A macro whose RFOUT is driven by nothing (gain 0): the deck must print no finite
    gain_db (it prints -inf, or nothing)."""
    figs, out = run_bench("function", "function_amp.spice", tmp_path,
                          sb_a=0.0, sb_h2=0.0, sb_dc=0.0, sb_td=20e-12)
    assert finite(figs, "gain_db") is None, out[-2000:]


# ---------------------------------------------------------------------------------------------
# wake: settle_ns, the last time on a 0.1 ns grid that a stage's current is 5 % off its end

WAKE_LN20 = math.log(20)


def wake_params(slow):
    """Three stages; the one numbered `slow` (1-3) has delay 2 ns and tau 3 ns (enters the
    band at 2 + 3 ln 20 = 10.99 ns), the others 1 ns / 1 ns (4.0 ns) and 0.5 / 0.5 ns (2.0 ns)."""
    others = [(1e-9, 1e-9), (0.5e-9, 0.5e-9)]
    p = {}
    for k in (1, 2, 3):
        d, t = (2e-9, 3e-9) if k == slow else others.pop(0)
        p.update({"sb_i%d" % k: 5e-3 * k, "sb_d%d" % k: d, "sb_t%d" % k: t})
    return p


@pytest.mark.parametrize("slow", [1, 2, 3])
def test_wake_slowest_stage_sets_the_time(tmp_path, slow):
    """Stage currents i = I0 (1 - exp(-(t - 200 ns - d) / tau)); the slowest stage (d = 2 ns,
    tau = 3 ns) stays within 5 % from d + tau ln 20 = 10.99 ns: settle_ns is that time to the
    0.1 ns grid (within 0.15 ns), whichever of the three stages is the slow one."""
    figs, out = run_bench("wake", "wake_stages.spice", tmp_path, **wake_params(slow))
    assert finite(figs, "settle_ns") is not None, out[-2000:]
    assert figs["settle_ns"] == pytest.approx(2 + 3 * WAKE_LN20, abs=0.15)


def test_wake_dead_stage_counts_as_the_whole_run(tmp_path):
    """Stage 2 ends at 50 uA (under the bench's 0.1 mA): settle_ns = 400."""
    p = wake_params(1)
    p["sb_i2"] = 50e-6
    figs, out = run_bench("wake", "wake_stages.spice", tmp_path, **p)
    assert figs.get("settle_ns") == pytest.approx(400, abs=0.01), out[-2000:]


# ---------------------------------------------------------------------------------------------
# sparam (and supply): S21 min, 3 dB bandwidth, S11 max, K min, |Delta| max

Z0 = 50.0
W0 = 2 * math.pi * 135e9
FREQS = np.arange(1, 301) * 1e9                      # sp lin 300 1g 300g
FEEDS = [(0.2, 0.2e-9), (0.1, 0.05e-9), (0.1, 0.5e-9), (1.0, 0.05e-9), (1.0, 0.5e-9)]


def sparam_net(k, l, c, r, rv, rf, lf, gain_v=None):
    """S11, S12, S21, S22 on FREQS of tests/cases/benchmeas/sparam_net.spice, by ABCD."""
    kk = 1 / k
    ra, rsh = 50 * (kk - 1) / (kk + 1), 100 * kk / (kk * kk - 1)
    out = []
    for f in FREQS:
        w = 2 * math.pi * f
        mats = [[[1, ra], [0, 1]], [[1, 0], [1 / rsh, 1]], [[1, ra], [0, 1]],
                [[1, r + 1j * w * l + 1 / (1j * w * c)], [0, 1]],
                [[1, 0], [1 / (rv + rf + 1j * w * lf), 1]]]
        m = np.eye(2, dtype=complex)
        for x in mats:
            m = m @ np.array(x, dtype=complex)
        a, b, cc, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
        den = a + b / Z0 + cc * Z0 + d
        out.append(((a + b / Z0 - cc * Z0 - d) / den, 2 * (a * d - b * cc) / den, 2 / den,
                    (-a + b / Z0 - cc * Z0 + d) / den))
    return [np.array(x) for x in zip(*out)]


def kd(s11, s12, s21, s22):
    dl = s11 * s22 - s12 * s21
    kk = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(dl) ** 2) / (2 * abs(s12 * s21))
    return kk.min(), abs(dl).max()


def bw3db(s21db):
    """The span around the peak within 3 dB, edges linear in dB between grid points (GHz)."""
    ipk = int(np.flatnonzero(s21db >= s21db.max())[-1])
    thr = s21db[ipk] - 3
    ih = ipk
    while ih < len(s21db) - 1 and s21db[ih + 1] >= thr:
        ih += 1
    il = ipk
    while il > 0 and s21db[il - 1] >= thr:
        il -= 1
    f = FREQS / 1e9
    fhi = f[ih] if ih == len(f) - 1 else f[ih] + (s21db[ih] - thr) / (s21db[ih] - s21db[ih + 1])
    flo = f[il] if il == 0 else f[il] - (s21db[il] - thr) / (s21db[il] - s21db[il - 1])
    return fhi - flo


def sparam_expected(**p):
    s11, s12, s21, s22 = sparam_net(rf=0.2, lf=0.2e-9, **p)
    s21db, s11db = 20 * np.log10(abs(s21)), 20 * np.log10(abs(s11))
    per_feed = [kd(*sparam_net(rf=rf, lf=lf, **p)) for rf, lf in FEEDS]
    return {"s21_min_db": s21db[124:145].min(), "s11_max_db": s11db[124:145].max(),
            "bw3db_ghz": bw3db(s21db), "k_min": min(x[0] for x in per_feed),
            "delta_max": max(x[1] for x in per_feed)}, per_feed


def bandpass(q_l):
    """L and C resonant at 135 GHz with w0 L = q_l ohm."""
    l = q_l / W0
    return {"sb_l": l, "sb_c": 1 / (W0 * W0 * l)}


@pytest.mark.parametrize("k,rv,q_l,worst_k,worst_d", [
    (0.7, 3.0, 100.0, 2, 2),      # K and |Delta| worst at rf 0.1 ohm, lf 0.5 nH (third run)
    (0.7, -30.0, 100.0, 3, 1),    # K worst at 1 ohm / 0.05 nH, |Delta| at 0.1 ohm / 0.05 nH
    (0.5, 20.0, 200.0, None, None),
])
def test_sparam_known_two_port(tmp_path, k, rv, q_l, worst_k, worst_d):
    """A pad, a series RLC band-pass at 135 GHz and a shunt to the VCC pin (so through the
    bench's feed): every figure equals its value from ABCD matrices on the same 1 GHz grid
    (S21, S11 to 0.01 dB; bandwidth to 0.05 GHz; K, |Delta| to 0.1 %), and K and |Delta| are
    the worst over the five feeds when the worst lies in different runs (for the first two
    cases, in a run other than the nominal, as the comment gives)."""
    p = dict(k=k, r=1.0, rv=rv, l=bandpass(q_l)["sb_l"], c=bandpass(q_l)["sb_c"])
    exp, per_feed = sparam_expected(**p)
    if worst_k is not None:
        assert int(np.argmin([x[0] for x in per_feed])) == worst_k
        assert int(np.argmax([x[1] for x in per_feed])) == worst_d
    figs, out = run_bench("sparam", "sparam_net.spice", tmp_path, sb_k=k, sb_r=1.0, sb_rv=rv,
                          **bandpass(q_l))
    for name in ("s21_min_db", "s11_max_db"):
        assert figs.get(name) == pytest.approx(exp[name], abs=0.01), (name, out[-2000:])
    assert figs.get("bw3db_ghz") == pytest.approx(exp["bw3db_ghz"], abs=0.05)
    assert figs.get("k_min") == pytest.approx(exp["k_min"], rel=1e-3)
    assert figs.get("delta_max") == pytest.approx(exp["delta_max"], rel=1e-3)


# ---------------------------------------------------------------------------------------------
# loop: pm_deg from Blackman's relation at the IREF pin, the least over the VCC feeds

# the bench's feeds in its order: the nominal, then the stated range's four ends (ohm, H)
LOOP_FEEDS = ((0.2, 0.2e-9), (0.1, 0.05e-9), (0.1, 0.5e-9), (1.0, 0.05e-9), (1.0, 0.5e-9))


def loop_t(f, t0, p1, p2, fi=0.0, fv=0.0, rs=1.0, zr=1.0, rf=0.2, lf=0.2e-9):
    """T(f) of tests/cases/benchmeas/loop_poles.spice with the VCC feed rf + j w lf."""
    zf = rf + 2j * math.pi * f * lf
    w = (fv + 1 / rs) / (1 / zf + 1 / 120 + 1 / rs)
    h = (1 - fi - fv) + fi * (1 - w) + fv * w / zr
    return t0 * h / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def loop_expected(t0, p1, p2, **feed):
    """Unity-gain frequency and phase margin of loop_t, at the last crossing of 1 on a fine
    sweep from 100 kHz to 10 GHz."""
    f = np.logspace(5, 10, 200001)
    t = loop_t(f, t0, p1, p2, **feed)
    i = np.nonzero(abs(t) >= 1)[0][-1]
    return f[i], 180 + math.degrees(cmath.phase(t[i]))


def loop_margins(t0, p1, p2, **h):
    """The margin at each of the bench's feeds, in its order."""
    return [loop_expected(t0, p1, p2, rf=rf, lf=lf, **h)[1] for rf, lf in LOOP_FEEDS]


def run_loop(tmp_path, fi=0.0, fv=0.0, rs=1.0, zr=1.0, **params):
    return run_bench("loop", "loop_poles.spice", tmp_path, sb_rx=10.0, sb_a=1.0, sb_fi=fi,
                     sb_fv=fv, sb_rs=rs, sb_zr=zr, **params)


@pytest.mark.parametrize("t0,p1,p2", [(100.0, 1e6, 1e13), (100.0, 1e6, 50e6), (1000.0, 1e5, 20e6)])
def test_loop_known_margin(tmp_path, t0, p1, p2):
    """T = T0 / ((1 + jf/p1)(1 + jf/p2)) at every feed: one pole (T0 100, 1 MHz: 90.57 deg) and
    two (100, 1 MHz, 50 MHz: 48.2 deg; 1000, 100 kHz, 20 MHz: 33.0 deg); pm_deg equals
    180 - atan(fu/p1) - atan(fu/p2) at |T(fu)| = 1, to 0.3 deg."""
    _, pm = loop_expected(t0, p1, p2)
    figs, out = run_loop(tmp_path, sb_gm=t0 / 10.0, sb_p1=p1, sb_p2=p2)
    assert finite(figs, "pm_deg") is not None, out[-2000:]
    assert figs["pm_deg"] == pytest.approx(pm, abs=0.3)


@pytest.mark.parametrize("h,worst", [(dict(fi=1.0, rs=1.0), 2), (dict(fv=1.0, rs=1e6, zr=0.2), 3)])
def test_loop_least_margin_over_the_feeds(tmp_path, h, worst):
    """T0 100, poles at 1 MHz and 50 MHz, with the loop through the feed's current (fi: the
    least margin, 32.1 deg, at 0.1 ohm, 0.5 nH, the third feed; the nominal 39.7 deg) and, poles
    at 1 and 100 MHz, through its voltage (fv: the least, 29.3 deg, at 1 ohm, 0.05 nH, the
    fourth; the nominal 78.3 deg): pm_deg is the least of the five, to 0.3 deg, a worse feed
    found after a better one and kept before better ones."""
    p2 = 50e6 if "fi" in h else 100e6
    pms = loop_margins(100.0, 1e6, p2, **h)
    assert int(np.argmin(pms)) == worst and pms[0] - min(pms) > 7
    figs, out = run_loop(tmp_path, sb_gm=10.0, sb_p1=1e6, sb_p2=p2, **h)
    assert finite(figs, "pm_deg") is not None, out[-2000:]
    assert figs["pm_deg"] == pytest.approx(min(pms), abs=0.3)


def test_loop_no_gain_gives_no_figure(tmp_path):
    """|T| = 0.5 at DC: no crossing, no pm_deg."""
    figs, out = run_loop(tmp_path, sb_gm=0.05, sb_p1=1e6, sb_p2=1e13)
    assert "pm_deg" not in figs, out[-2000:]


def test_loop_one_feed_without_gain_gives_no_figure(tmp_path):
    """Through the feed's voltage with T0 1.5 and sb_zr 0.2, |T| at DC is about 7.5 at 1 ohm and
    1.5 at the nominal, but 0.75 at 0.1 ohm: two feeds give no margin, so the bench prints no
    pm_deg although three of them give one."""
    t = [abs(loop_t(1e5, 1.5, 1e6, 1e13, fv=1.0, rs=1e6, zr=0.2, rf=rf, lf=lf))
         for rf, lf in LOOP_FEEDS]
    assert t[1] < 1 and t[2] < 1 and min(t[0], t[3], t[4]) > 1
    figs, out = run_loop(tmp_path, fv=1.0, rs=1e6, zr=0.2, sb_gm=0.15, sb_p1=1e6, sb_p2=1e13)
    assert "pm_deg" not in figs, out[-2000:]
    assert len(re.findall(r"; margin [-+.\deE]+ deg", out)) == 3, out[-3000:]


def test_loop_positive_feedback_fails(tmp_path):
    """T = -100 / (1 + jf/1 MHz): positive feedback with |T| > 1 at DC, an unstable loop (a
    real pole at -(1 - 100) 1 MHz in the right half-plane). The deck must not print a margin
    that passes (45 deg or more)."""
    figs, out = run_loop(tmp_path, sb_gm=-10.0, sb_p1=1e6, sb_p2=1e13)
    pm = finite(figs, "pm_deg")
    assert pm is None or pm < 45, out[-2000:]


def test_loop_crossing_beyond_the_sweep_gives_no_figure(tmp_path):
    """T0 = 1e5 with a 1 MHz pole crosses 1 at 100 GHz, beyond the 10 GHz sweep: the margin
    cannot be read, and the deck must print no pm_deg (not an extrapolated one)."""
    figs, out = run_loop(tmp_path, sb_gm=1e4, sb_p1=1e6, sb_p2=1e13)
    assert "pm_deg" not in figs, out[-2000:]


# ---------------------------------------------------------------------------------------------
# ripple: rejection_db, the least of the three stages

def ripple_expected(a, b):
    """Pin voltage V = vdd - 0.2 ohm (sum of i), i_k = a_k + b_k V; rejection_k."""
    v = (VDD - 0.2 * sum(a)) / (1 + 0.2 * sum(b))
    return [20 * math.log10((ak + bk * v) / abs(bk * v)) for ak, bk in zip(a, b)]


def ripple_params(a, b):
    """The stand-ins' parameters sb_aN and sb_bN for stages 1 to len(a)."""
    return {"sb_%s%d" % (n, k + 1): v[k] for n, v in (("a", a), ("b", b)) for k in range(len(a))}


@pytest.mark.parametrize("worst", [1, 2, 3])
def test_ripple_least_stage(tmp_path, worst):
    """Stage currents i = a + b v(vcc): rejection 20 log10(i / |b V|). The worst stage
    (a 1 mA, b 1 mA/V: 5.3 dB) is each of the three in turn against 20.6 dB and 26.5 dB
    (one with b < 0); rejection_db is the least, to 0.01 dB."""
    a, b = [2e-3, 5e-3], [0.2e-3, -0.2e-3]
    a.insert(worst - 1, 1e-3)
    b.insert(worst - 1, 1e-3)
    exp = ripple_expected(a, b)
    figs, out = run_bench("ripple", "ripple_stages.spice", tmp_path, **ripple_params(a, b))
    assert finite(figs, "rejection_db") is not None, out[-2000:]
    assert figs["rejection_db"] == pytest.approx(min(exp), abs=0.01)


def test_ripple_resistor_reads_zero(tmp_path):
    """A resistor on the pin (i = V / 1 kohm: a = 0) follows the pin's relative ripple
    exactly: 0 dB, to 0.01 dB, against 19.4 dB and 26.5 dB at the other stages."""
    a, b = [0.0, 2e-3, 5e-3], [1e-3, 0.2e-3, -0.2e-3]
    figs, out = run_bench("ripple", "ripple_stages.spice", tmp_path, **ripple_params(a, b))
    assert finite(figs, "rejection_db") is not None, out[-2000:]
    assert figs["rejection_db"] == pytest.approx(0.0, abs=0.01)


def test_ripple_lagging_current_reads_magnitude(tmp_path):
    """Stage 1's current follows the pin through a one-pole lag at 10 MHz (as a thermal path
    would, 45 degrees late): the bench takes the ripple's magnitude, 1/sqrt(2) of the unlagged
    one, so the rejection is 5.268 + 3.010 dB, to 0.02 dB (only the in-phase part would read
    6.02 dB more, a swapped ratio a negative figure)."""
    a, b = [1e-3, 2e-3, 5e-3], [1e-3, 0.2e-3, -0.2e-3]
    exp = ripple_expected(a, b)
    figs, out = run_bench("ripple", "ripple_lag.spice", tmp_path, **ripple_params(a, b))
    assert finite(figs, "rejection_db") is not None, out[-2000:]
    assert figs["rejection_db"] == pytest.approx(exp[0] + 10 * math.log10(2), abs=0.02)


def test_ripple_stage_without_current_gives_no_figure(tmp_path):
    """Stage 3 drawing no DC current has no relative ripple: the deck prints no rejection_db
    (not the least of the other two)."""
    a, b = [1e-3, 2e-3, 0.0], [1e-3, 0.2e-3, 0.0]
    figs, out = run_bench("ripple", "ripple_stages.spice", tmp_path, **ripple_params(a, b))
    assert "rejection_db" not in figs, out[-2000:]


def test_ripple_missing_stage_gives_no_figure(tmp_path):
    """A macro whose stage 3 branch is missing (ripple_two.spice): no rejection_db."""
    a, b = [1e-3, 2e-3], [1e-3, 0.2e-3]
    figs, out = run_bench("ripple", "ripple_two.spice", tmp_path, **ripple_params(a, b))
    assert "rejection_db" not in figs, out[-2000:]


# ---------------------------------------------------------------------------------------------
# off: i_off_ua, |mean I(VCC)| + |mean I(VDDIO)| over 1.5-2 us

@pytest.mark.parametrize("rc,rio,rx,expect_ua", [
    # 1.2 V / 1.2 Mohm + 3.3 V / 3.3 Mohm: 1 + 1 uA
    (1.2e6, 3.3e6, 1e15, 1.0 + 1.0),
    # 2.1 uA from VDDIO into VCC through 1 Mohm, VCC's own load 1 uA: VCC returns 1.1 uA,
    # VDDIO gives 2.1 uA; each rail counted on its own, 3.2 uA (not their sum's 1.0)
    (1.2e6, 1e15, 1e6, 1.1 + 2.1),
])
def test_off_rails_counted_each(tmp_path, rc, rio, rx, expect_ua):
    """Resistive rails with EN low: i_off_ua is the magnitude of each rail's current, summed
    (the 0.2 ohm feeds change it by under 1e-6), to 0.1 %: 2.0 uA, and 3.2 uA where a
    current runs from VDDIO into VCC and VCC's source sinks it."""
    figs, out = run_bench("off", "rails.spice", tmp_path, sb_rc=rc, sb_rio=rio, sb_rx=rx,
                          sb_ri=1e3)
    assert figs.get("i_off_ua") == pytest.approx(expect_ua, rel=1e-3), out[-2000:]


# ---------------------------------------------------------------------------------------------
# power: pdc_mw, VCC and VDDIO at their sources plus VDDIO times the IREF pin's current

def mirror_current(tmp_path, r_pin):
    """The bench's irefsrc at sup = VDDIO into r_pin to ground, by a plain operating point."""
    deck = "\n".join([
        "irefsrc into a resistor", ".lib " + os.path.join(KIT, "models", "cornerMOShv.lib") + " mos_tt",
        ".temp 27", ".param iref_nom=%g" % IREF_NOM,
        ".include " + os.path.join(ROOT, "benches", "lib", "sources.spice"), "vs refs 0 %g" % VDDIO, "xiref pin refs 0 irefsrc", "vm pin p2 0", "rp p2 0 %g" % r_pin,
        ".control", "op", "let ipin = i(vm)", 'echo "ipin = $&ipin"', ".endc", ".end", ""])
    figs, out = run_deck(deck, tmp_path)
    assert "ipin" in figs, out[-2000:]
    return figs["ipin"]


def test_power_known_loads(tmp_path):
    """120 ohm on VCC, 3.3 kohm on VDDIO, 1 kohm at the IREF pin: pdc_mw =
    1.2^2 / 120.2 + 3.3^2 / 3300.2 + 3.3 I_pin (I_pin from the same irefsrc, asked for 1 mA,
    into 1 kohm: about 1.00 mA), about 18.6 mW, to 0.1 %."""
    ref = tmp_path / "ref"
    ref.mkdir()
    ipin = mirror_current(ref, 1e3)
    expect = (VDD ** 2 / 120.2 + VDDIO ** 2 / 3300.2 + VDDIO * ipin) * 1e3
    figs, out = run_bench("power", "rails.spice", tmp_path, sb_rc=120.0, sb_rio=3.3e3, sb_rx=1e15,
                          sb_ri=1e3)
    assert figs.get("pdc_mw") == pytest.approx(expect, rel=1e-3), out[-2000:]


# ---------------------------------------------------------------------------------------------
# supply: gain_change_db, the largest |S21(1.3 V) - S21(1.1 V)| in dB, 125-145 GHz

def supply_expected(g, fc):
    f = FREQS[124:145]
    h = 1 / (1 + 1j * f / fc)
    return np.max(abs(20 * np.log10(abs(g * 1.3 + h)) - 20 * np.log10(abs(g * 1.1 + h))))


@pytest.mark.parametrize("g,fc", [(1.0, 1e15), (-0.8, 135e9)])
def test_supply_known_change(tmp_path, g, fc):
    """S21 = (g V + 1 / (1 + jf/fc)) / 2 with V the rail: for g = 1 and no pole, 20 log10
    (2.3 / 2.1) = 0.790 dB; for g = -0.8 and a pole at 135 GHz the change varies across the
    band (and is larger below it, outside the window), and the figure is its largest in
    125-145 GHz from the same formula, to 0.005 dB."""
    figs, out = run_bench("supply", "supply_net.spice", tmp_path, sb_g=g, sb_fc=fc)
    assert figs.get("gain_change_db") == pytest.approx(supply_expected(g, fc), abs=0.005), \
        out[-2000:]


# ---------------------------------------------------------------------------------------------
# p1db: op1db_dbm, vce_peak_v and pae_sat_pct of a memoryless limiter o = vsat tanh(g v / vsat)

P1_G, P1_VSAT = 10.0, 0.6                            # gain (g / 2)^2 = 13.98 dB; IP1dB -17.4 dBm
P1_VC, P1_VE, P1_KC = 1.6, 0.15, 2.0                 # vce = 1.45 V - 2 o(t)
P1_COARSE = [-40] + list(range(-25, 6, 3))           # the bench's coarse levels, dBm available
P1_THETA = (np.arange(4096) + 0.5) / 4096 * 2 * math.pi


def tanh_fundamental(x):
    """Fundamental amplitude of tanh(x sin(theta)) (exact to rounding on 4096 points)."""
    return 2 * float(np.mean(np.tanh(x * np.sin(P1_THETA)) * np.sin(P1_THETA)))


def p1db_amp_in(p_dbm):
    """Amplitude at rfin (matched by 50 ohm): half the EMF sqrt(8 * 50 ohm * P)."""
    return math.sqrt(0.4 * 10 ** (p_dbm / 10)) / 2


def p1db_pout(p_dbm, vsat, g=P1_G):
    """Output fundamental in dBm into 50 ohm: v(rfout) = o / 2."""
    return 10 * math.log10((vsat * tanh_fundamental(g * p1db_amp_in(p_dbm) / vsat) / 2) ** 2 / 0.1)


def p1db_expected(vsat, g=P1_G):
    """OP1dB (dBm) and the peak vce at that drive: the drive where the gain is 1 dB under its
    value at -40 dBm (the bench's small-signal reference), by bisection on the fundamental."""
    g0 = p1db_pout(-40, vsat, g) + 40
    lo, hi = -40.0, 20.0
    for _ in range(60):
        p = 0.5 * (lo + hi)
        if g0 - (p1db_pout(p, vsat, g) - p) < 1:
            lo = p
        else:
            hi = p
    return p1db_pout(p, vsat, g), P1_VC - P1_VE + P1_KC * vsat * math.tanh(g * p1db_amp_in(p) / vsat)


P1_IC = (4.4e-3, 9.0e-3, 21.0e-3)                   # idle Ic of stages 1-3 in the stand-in
P1_NX = (4, 6, 10)                                   # the bench's unit counts


def p1db_params(vsat, g=P1_G):
    return dict(sb_g=g, sb_vsat=vsat, sb_vc=P1_VC, sb_ve=P1_VE, sb_kc=P1_KC,
                sb_ic1=P1_IC[0], sb_ic2=P1_IC[1], sb_ic3=P1_IC[2])


@pytest.fixture(scope="module")
def p1db_run(tmp_path_factory):
    """run(vsat, g): the bench on p1db_amp.spice, each stand-in run once for the module."""
    done = {}

    def run(vsat, g=P1_G):
        if (vsat, g) not in done:
            done[(vsat, g)] = run_bench("p1db", "p1db_amp.spice", tmp_path_factory.mktemp("p1db"),
                                        **p1db_params(vsat, g))
        return done[(vsat, g)]
    return run


def test_p1db_op1db_closed_form(p1db_run):
    """g = 10, vsat = 0.6 V: the gain is 1 dB under its value at -40 dBm at -17.35 dBm
    available, where the output is -4.378 dBm (-4.399 dBm against the gain at zero drive, the
    reference being 0.006 dB compressed); op1db_dbm reads it to 0.1 dB (the fine run's 1 dB
    steps, interpolated, leave 0.022 dB on this curve)."""
    figs, out = p1db_run(P1_VSAT)
    assert finite(figs, "op1db_dbm") is not None, out[-2000:]
    assert figs["op1db_dbm"] == pytest.approx(p1db_expected(P1_VSAT)[0], abs=0.1)


def test_p1db_six_db_more_saturation(p1db_run):
    """vsat 1.2 V against 0.6 V: every power point 6.02 dB higher (OP1dB +1.627 dBm, to 0.1 dB),
    and the two readings 6.02 dB apart (to 0.1 dB), so a factor of 2 in power or voltage shows."""
    lo, out_lo = p1db_run(P1_VSAT)
    hi, out_hi = p1db_run(2 * P1_VSAT)
    assert finite(lo, "op1db_dbm") is not None, out_lo[-2000:]
    assert finite(hi, "op1db_dbm") is not None, out_hi[-2000:]
    assert hi["op1db_dbm"] == pytest.approx(p1db_expected(2 * P1_VSAT)[0], abs=0.1)
    assert hi["op1db_dbm"] - lo["op1db_dbm"] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_p1db_vce_peak_at_1db(p1db_run):
    """vce = 1.45 V - 2 o(t) with o odd: its peak at the 1 dB drive (-17.35 dBm, amplitude A
    at rfin) is 1.45 V + 2 vsat tanh(g A / vsat) = 2.187 V, to 5 mV (the interpolation between
    1 dB levels leaves 1.2 mV); e3 - c would read -0.71 V, a doubled swing 2.92 V."""
    figs, out = p1db_run(P1_VSAT)
    assert finite(figs, "vce_peak_v") is not None, out[-2000:]
    assert figs["vce_peak_v"] == pytest.approx(p1db_expected(P1_VSAT)[1], abs=5e-3)


def test_p1db_pae_at_saturation(p1db_run, tmp_path):
    """DC: 1.2^2 / 120.2 ohm (VCC), 3.3^2 / 3300.2 ohm (VDDIO), 3.3 V times the IREF pin's
    current from irefsrc into 1 kohm (about 1.03 mA, by an operating point): 18.68 mW, whatever
    the drive. PAE at each coarse level is (Pout - Pavail) / Pdc from the closed-form Pout; the
    peak over the levels (at -7 dBm, 5.44 %) is pae_sat_pct, to 1 % of itself."""
    ipin = mirror_current(tmp_path, 1e3)
    pdc = VDD ** 2 / 120.2 + VDDIO ** 2 / 3300.2 + VDDIO * ipin
    pae = max(100 * (10 ** (p1db_pout(p, P1_VSAT) / 10) - 10 ** (p / 10)) * 1e-3 / pdc
              for p in P1_COARSE)
    figs, out = p1db_run(P1_VSAT)
    assert finite(figs, "pae_sat_pct") is not None, out[-2000:]
    assert figs["pae_sat_pct"] == pytest.approx(pae, rel=0.01)


def test_p1db_no_compression_gives_the_top_level(p1db_run):
    """vsat = 1000 V: linear over the sweep (under 0.001 dB of compression at +5 dBm). As the bench's
    header promises, op1db_dbm is the output at the top coarse level, 5 + 13.98 dBm (to 0.05 dB),
    and the log says that it is a lower bound."""
    figs, out = p1db_run(1000.0)
    assert finite(figs, "op1db_dbm") is not None, out[-2000:]
    assert figs["op1db_dbm"] == pytest.approx(5 + 20 * math.log10(P1_G / 2), abs=0.05)
    assert "op1db is a lower bound" in out


def test_p1db_dead_output_gives_no_passing_figure(p1db_run):
    """g = 0, RFOUT driven by nothing: no finite op1db_dbm, and no pae_sat_pct at or above the
    5 % of its row in signoff/algem.limits.toml."""
    figs, out = p1db_run(P1_VSAT, g=0.0)
    assert finite(figs, "op1db_dbm") is None, out[-2000:]
    pae = finite(figs, "pae_sat_pct")
    assert pae is None or pae < 5, out[-2000:]


def test_p1db_compression_below_the_coarse_sweep(p1db_run):
    """vsat = 0.6 V / 10^(9/20): the gain is 1 dB under its value at -40 dBm at -26.2 dBm
    available, under the coarse run's -25 dBm: op1db_dbm is -13.22 dBm (to 0.1 dB), or the deck
    prints no finite figure."""
    vsat = P1_VSAT / 10 ** (9 / 20)
    figs, out = p1db_run(vsat)
    op1 = finite(figs, "op1db_dbm")
    assert op1 is None or op1 == pytest.approx(p1db_expected(vsat)[0], abs=0.1), out[-2000:]


def test_p1db_ic_over_nx_iref(p1db_run, tmp_path):
    """Idle currents 4.4, 9.0 and 21.0 mA in the stages' X3 lines, IREF the pin's current from
    irefsrc into 1 kohm (about 1.03 mA, by an operating point): icK_over_nx_iref is
    Ic_K / (Nx_K IREF) with Nx = 4, 6, 10, to 0.5 % (1.07, 1.46 and 2.04 at 1.03 mA, so a
    stage swapped with another, a missing factor of Nx or 2, or a sign shows)."""
    ipin = mirror_current(tmp_path, 1e3)
    figs, out = p1db_run(P1_VSAT)
    for k in range(3):
        name = f"ic{k + 1}_over_nx_iref"
        assert finite(figs, name) is not None, out[-2000:]
        assert figs[name] == pytest.approx(P1_IC[k] / (P1_NX[k] * ipin), rel=0.005), out[-2000:]


# ---------------------------------------------------------------------------------------------
# pa_wake: settle_ns of stage 3 alone, from the enable inputs' fall

PA_WAKE_BLOCKS = [".include design/match_values.spice", ".include cells/core1.spice",
                  ".include cells/core2.spice", ".include circuit/match_23.spice",
                  ".include circuit/match_out.spice"]


def pa_wake_deck(**params):
    """benches/pa_wake.sp with its blocks replaced by tests/cases/benchmeas/pa_wake_cells.spice
    and a tt header; its sources, enable edges and .control section as they stand."""
    return standin_deck("benches/pa_wake.sp",
                        {".include circuit/stage3.spice": os.path.join(CASES, "pa_wake_cells.spice")},
                        params, drop=PA_WAKE_BLOCKS)


@pytest.mark.parametrize("d, tau", [(2e-9, 3e-9), (20e-9, 10e-9)])
def test_pa_wake_settle_time(tmp_path, d, tau):
    """i = I0 (1 - exp(-(t - 200 ns - d) / tau)) enters the 5 % band for good at d + tau ln 20
    after the enable inputs fall: 10.99 ns and 49.96 ns, to the 0.1 ns grid."""
    figs, out = run_deck(pa_wake_deck(sb_i=10e-3, sb_d=d, sb_t=tau), tmp_path)
    assert finite(figs, "settle_ns") is not None, out[-2000:]
    assert figs["settle_ns"] == pytest.approx((d + tau * WAKE_LN20) * 1e9, abs=0.15)


def test_pa_wake_dead_stage_counts_as_the_whole_run(tmp_path):
    """Stage 3 ends at 50 uA (under the bench's 0.1 mA): settle_ns = 400."""
    figs, out = run_deck(pa_wake_deck(sb_i=50e-6, sb_d=1e-9, sb_t=1e-9), tmp_path)
    assert figs.get("settle_ns") == pytest.approx(400, abs=0.01), out[-2000:]
