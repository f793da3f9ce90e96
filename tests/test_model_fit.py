"""Model fit tests"""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.dirname(__file__))
import fit  # noqa: E402
import blocks_case  # noqa: E402

EXAMPLE = os.path.join(ROOT, "tests", "cases", "blocks_example.json")
FINE = np.arange(100e9, 170.001e9, 0.1e9)

# State the sections: three staggered band-passes, two all-passes, a 20 dB peak near 135 GHz
# (3 dB bandwidth about 30 GHz: checked below)
SECTIONS = {"f1": 124e9, "q1": 4.0, "f2": 135e9, "q2": 2.5, "f3": 146e9, "q3": 4.0,
            "fa1": 135e9, "qa1": 1.0, "fa2": 150e9, "qa2": 2.0}


def figures(p):
    """Peak [dB], its frequency and the 3 dB bandwidth on a 0.1 GHz grid, 100-170 GHz."""
    g = 20 * np.log10(np.abs(fit.h_sections(p, FINE)))
    i = int(np.argmax(g))
    above = np.where(g >= g[i] - 3)[0]
    return g[i], FINE[i], FINE[above[-1]] - FINE[above[0]]


def known_bandpass(peak_db=20.0, sign=1.0):
    p = dict(SECTIONS, g0=1.0)
    p["g0"] = sign * 10 ** ((peak_db - figures(p)[0]) / 20)
    return p


def test_bandpass_known_sections_are_what_the_test_says():
    pk, fpk, bw = figures(known_bandpass())
    assert abs(pk - 20) < 1e-9
    assert abs(fpk - 135e9) < 3e9 and 25e9 < bw < 35e9


def test_bandpass_recovered_from_the_fit_points():
    p = known_bandpass()
    q, rms = fit.fit_s21(FINE, fit.h_sections(p, FINE))
    pk, fpk, bw = figures(p)
    pk2, fpk2, bw2 = figures(q)
    assert rms < 0.01
    assert abs(pk2 - pk) < 0.2
    assert abs(fpk2 - fpk) < 2e9
    assert abs(bw2 / bw - 1) < 0.1
    assert abs(fit.peak_gain_db(q) - fit.peak_gain_db(p)) < 0.2


def test_bandpass_halved_peak_is_told_apart():
    p = known_bandpass()
    q, _ = fit.fit_s21(FINE, 0.5 * fit.h_sections(p, FINE))
    assert abs(fit.peak_gain_db(q) - (fit.peak_gain_db(p) - 6.02)) < 0.2


def test_bandpass_sign_flip_is_told_apart():
    p = known_bandpass()
    a, _ = fit.fit_s21(FINE, fit.h_sections(p, FINE))
    b, _ = fit.fit_s21(FINE, -fit.h_sections(p, FINE))
    ha, hb = fit.h_sections(a, [135e9])[0], fit.h_sections(b, [135e9])[0]
    # Expect the same magnitude and the opposite phasor
    assert abs(abs(ha) / abs(hb) - 1) < 0.02
    assert abs(ha + hb) < 0.02 * abs(ha)
    assert abs(ha - hb) > 1.9 * abs(ha)


# ------------------------------------------------------------------ compression

_TH = (np.arange(1024) + 0.5) * 2 * np.pi / 1024


def tanh_curve(pin, gain_db, vs):
    """Pout [dBm] of vs tanh(v/vs) at a linear output amplitude from pin and gain_db."""
    a = np.sqrt(2 * 50 * 1e-3 * 10 ** ((np.asarray(pin) + gain_db) / 10))
    f = 2 * np.mean(vs * np.tanh(np.outer(a, np.sin(_TH)) / vs) * np.sin(_TH), axis=1)
    return 10 * np.log10(f ** 2 / 100 / 1e-3)


def tanh_figures(gain_db, vs):
    pin = np.arange(-40, 30, 0.005)
    po = tanh_curve(pin, gain_db, vs)
    i = int(np.argmax(pin + gain_db - po >= 1))
    return po[i], 10 * math.log10((4 * vs / math.pi) ** 2 / 100 / 1e-3)


PIN = np.concatenate([[-40.0], np.arange(-25.0, 10.5, 1.0)])


def comp_block(vs, gain_db=20.0):
    return {"pin_dbm": PIN, "pout_dbm": tanh_curve(PIN, gain_db, vs),
            "pdc_w": np.full(len(PIN), 0.03)}


def test_tanh_compression_recovered():
    op1, psat = tanh_figures(20.0, 0.5)
    assert 0 < op1 < 1 and 5.5 < psat < 6.5           # the stated law's own figures
    q, rms = fit.fit_compression(comp_block(0.5), 1.2)
    op1f, psatf = fit.compression_figures(q, 20.0)
    assert abs(op1f - op1) < 0.3
    assert abs(psatf - psat) < 0.3
    assert abs(q["kdc"]) < 1e-9                        # flat DC power


def test_compression_moved_3db_told_apart():
    q0, _ = fit.fit_compression(comp_block(0.5), 1.2)
    q1, _ = fit.fit_compression(comp_block(0.5 * 10 ** (3 / 20)), 1.2)
    d = fit.compression_figures(q1, 20.0)[0] - fit.compression_figures(q0, 20.0)[0]
    assert abs(d - 3) < 0.3


def test_dc_power_with_drive():
    # Raise the DC power as VCC times 0.05 A/V2 times the mean square
    cp = comp_block(0.5)
    a = np.sqrt(2 * 50 * 1e-3 * 10 ** ((PIN + 20.0) / 10))
    ms = np.mean((0.5 * np.tanh(np.outer(a, np.sin(_TH)) / 0.5)) ** 2, axis=1)
    cp["pdc_w"] = 0.03 + 1.2 * 0.05 * ms
    q, _ = fit.fit_compression(cp, 1.2)
    assert abs(q["kdc"] / 0.05 - 1) < 0.02
    cp["pdc_w"] = 0.03 - 1.2 * 0.05 * ms
    q, _ = fit.fit_compression(cp, 1.2)
    assert abs(q["kdc"] / -0.05 - 1) < 0.02


# ------------------------------------------------------------------ wake

T = np.arange(-10e-9, 400.05e-9, 0.1e-9)
# Take the model bench's grid: 1.5 us after EN in 0.1 ns steps
T_LONG = np.arange(-100, 15001) * 0.1e-9
I_ON = 5e-3


def delayed_step(td, tau, i_on=I_ON, t=T):
    """An independent law: zero until td after EN's edge, then 1 - exp(-(t - td)/tau)."""
    return i_on * np.where(t > td, 1 - np.exp(-np.clip(t - td, 0, None) / tau), 0.0)


def delayed_two_lags(td, tau, taus, ws, i_on=I_ON, t=T_LONG):
    """An independent law: zero until td, then 1 - (1 - ws) exp(-u/tau) - ws exp(-u/taus)."""
    u = np.clip(t - td, 0, None)
    y = 1 - (1 - ws) * np.exp(-u / tau) - ws * np.exp(-u / taus)
    return i_on * np.where(t > td, y, 0.0)


def wake_block(ics, t=T):
    return {"t_s": t, "ic_a": np.array(ics)}


SETTLED = [I_ON] * 3


def test_wake_known_delay_and_tau_recovered():
    known = [(6e-9, 3e-9), (12e-9, 1.5e-9), (3e-9, 20e-9)]
    q, rms, nslow = fit.fit_wake(wake_block([delayed_step(td, tau) for td, tau in known]),
                                 SETTLED)
    assert nslow == 0
    for k, (td, tau) in enumerate(known, 1):
        assert abs(q["td%d" % k] / td - 1) < 0.1, (k, q)
        assert abs(q["tau%d" % k] / tau - 1) < 0.1, (k, q)
        assert q["ws%d" % k] == 0 and q["taus%d" % k] == q["tau%d" % k]


def test_wake_stages_told_apart_in_both_orders():
    a, b = delayed_step(6e-9, 3e-9), delayed_step(6e-9, 9e-9)
    q1, _, _ = fit.fit_wake(wake_block([a, b, a]), SETTLED)
    q2, _, _ = fit.fit_wake(wake_block([b, a, b]), SETTLED)
    assert q1["tau2"] > 2.5 * q1["tau1"] and q2["tau1"] > 2.5 * q2["tau2"]


def test_wake_two_lags_recovered():
    # Give stage 1 a 2 ns and a 150 ns lag (weight 0.4) after 6 ns; the others one lag
    slow = delayed_two_lags(6e-9, 2e-9, 150e-9, 0.4)
    quick = delayed_step(6e-9, 2e-9, t=T_LONG)
    q, rms, nslow = fit.fit_wake(wake_block([slow, quick, quick], T_LONG), SETTLED)
    assert nslow == 1 and rms < 0.01
    assert abs(q["td1"] / 6e-9 - 1) < 0.05, q
    assert abs(q["tau1"] / 2e-9 - 1) < 0.05, q
    assert abs(q["taus1"] / 150e-9 - 1) < 0.03, q
    assert abs(q["ws1"] / 0.4 - 1) < 0.03, q
    assert q["ws2"] == 0 and q["ws3"] == 0
    # Hold the state 100 ns after EN to the law's within 1%
    s = fit.wake_state(np.array([fit.T_EN + 100e-9]), q["td1"], q["tau1"], taus=q["taus1"],
                       ws=q["ws1"])[0]
    assert abs(s - slow[np.argmin(np.abs(T_LONG - 100e-9))] / I_ON) < 0.01


def test_wake_two_lags_told_apart_in_both_orders():
    slow = delayed_two_lags(6e-9, 2e-9, 150e-9, 0.4)
    quick = delayed_step(6e-9, 2e-9, t=T_LONG)
    for order, k in (([slow, quick, quick], 1), ([quick, quick, slow], 3)):
        q, _, nslow = fit.fit_wake(wake_block(order, T_LONG), SETTLED)
        assert nslow == 1
        assert abs(q["ws%d" % k] / 0.4 - 1) < 0.03 and abs(q["taus%d" % k] / 150e-9 - 1) < 0.03
        assert all(q["ws%d" % j] == 0 for j in (1, 2, 3) if j != k)


@pytest.mark.parametrize("tau, taus, ws", [
    (2e-9, 150e-9, 0.03),      # the slow part's weight under 5%
    (10e-9, 25e-9, 0.5),       # its time constant under 3 times the quick one's
])
def test_wake_unidentified_slow_part_fits_one_lag(tau, taus, ws):
    y = delayed_two_lags(6e-9, tau, taus, ws)
    q, _, nslow = fit.fit_wake(wake_block([y, y, y], T_LONG), SETTLED)
    assert nslow == 0
    assert all(q["ws%d" % k] == 0 and q["taus%d" % k] == q["tau%d" % k] for k in (1, 2, 3))


def test_wake_slow_part_longer_than_a_third_of_the_run_is_not_fitted():
    # Refuse an unidentified slow lag: 300 ns in a 400 ns run
    y = delayed_two_lags(6e-9, 2e-9, 300e-9, 0.4, t=T)
    with pytest.raises(RuntimeError):
        fit.fit_wake(wake_block([y, y, y]), SETTLED)


def test_wake_normalised_by_the_settled_current():
    # Fail a wake that ends at 90% of the settled current; fit it against its own end
    y = delayed_step(6e-9, 3e-9, i_on=0.9 * I_ON)
    with pytest.raises(RuntimeError):
        fit.fit_wake(wake_block([y, y, y]), SETTLED)
    q, rms, nslow = fit.fit_wake(wake_block([y, y, y]), [0.9 * I_ON] * 3)
    assert nslow == 0 and rms < 0.02 and abs(q["tau2"] / 3e-9 - 1) < 0.1


def test_wake_falling_edge_fails():
    rise = delayed_step(6e-9, 3e-9)
    fall = I_ON - rise
    with pytest.raises(ValueError):
        fit.fit_wake(wake_block([rise, fall, rise]), SETTLED)


@pytest.mark.parametrize("settled", [[I_ON, I_ON], [I_ON, float("nan"), I_ON], "5e-3"])
def test_wake_garbled_settled_currents_fail(settled):
    y = delayed_step(6e-9, 3e-9)
    with pytest.raises(ValueError):
        fit.fit_wake(wake_block([y, y, y]), settled)


def test_settled_currents_from_the_nominal_operating_point():
    cs = {"iref_a": np.array([0.9e-3, 1.0e-3, 0.5e-3]),
          "ic_a": np.array([[1, 2, 3], [4, 5, 6], [7, 8, 9]]) * 1e-3}
    assert np.allclose(fit.settled_currents(cs, 1.0e-3), [4e-3, 5e-3, 6e-3])
    assert np.allclose(fit.settled_currents(cs, 0.9e-3), [1e-3, 2e-3, 3e-3])
    with pytest.raises(ValueError):
        fit.settled_currents(cs, 0.8e-3)
    cs["ic_a"][1][2] = -1e-3
    with pytest.raises(ValueError):
        fit.settled_currents(cs, 1.0e-3)


def test_model_wake_state_is_the_delayed_step():
    s = fit.wake_state(T, 6e-9, 3e-9)
    ref = delayed_step(6e-9 + fit.T_EN, 3e-9, 1.0)
    assert np.max(np.abs(s - ref)) < 0.05
    assert s[T < 5e-9].max() < 1e-6 and abs(s[-1] - 1) < 1e-9


def test_model_wake_state_two_lags_is_the_law():
    s = fit.wake_state(T_LONG, 6e-9, 2e-9, taus=150e-9, ws=0.4)
    ref = delayed_two_lags(6e-9 + fit.T_EN, 2e-9, 150e-9, 0.4, 1.0)
    late = T_LONG > 20e-9
    assert np.max(np.abs(s[late] - ref[late])) < 2e-3
    # Expect the slow part missing 100 ns after EN: 0.4 exp(-94 ns / 150 ns) = 0.214
    i = np.argmin(np.abs(T_LONG - 100e-9))
    assert abs(s[i] - (1 - 0.4 * math.exp(-(100e-9 - 6e-9 - fit.T_EN) / 150e-9))) < 2e-3


# ------------------------------------------------------------------ the whole fit, the file

def test_example_fit_recovers_its_parameters(tmp_path):
    b = fit.load_blocks(EXAMPLE)
    p = fit.fit_model(b)
    k = blocks_case.KNOWN
    assert abs(fit.peak_gain_db(p) - fit.peak_gain_db(k)) < 0.05
    for name in ("gin", "cin", "gout", "gamout", "ic1", "ic2", "ic3", "bg", "vsat", "pknee",
                 "kdc", "td1", "tau1", "td2", "tau2", "td3", "tau3"):
        assert abs(p[name] - k[name]) <= 0.02 * abs(k[name]) + 1e-18, (name, p[name], k[name])
    card = tmp_path / "algem_fit.spice"
    fit.write_card(p, str(card), b)
    lines = card.read_text().split("\n")
    assert ".model algem_fit algem_model" in lines
    plines = [i for i, l in enumerate(lines) if l.startswith("+ ")]
    assert len(plines) == len(fit.SOURCES)
    for i in plines:
        assert lines[i - 1].startswith("* ")


def mutate(tmp_path, how):
    raw = json.load(open(EXAMPLE))
    how(raw)
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(raw))
    return str(path)


def _del(d, *keys):
    for k in keys[:-1]:
        d = d[k]
    del d[keys[-1]]


BAD = {
    "missing_key": lambda r: _del(r, "wake", "i_vcc_a"),
    "missing_top": lambda r: _del(r, "bias"),
    "wrong_length": lambda r: r["sparam"]["s21"].pop(),
    "wrong_length_sweep": lambda r: r["current_sweep"]["ic_a"][2].pop(),
    "nan": lambda r: r["compression"]["pout_dbm"].__setitem__(3, float("nan")),
    "wrong_format": lambda r: r.__setitem__("format", "algem-blocks-0"),
    "not_complex": lambda r: r["sparam"]["s11"].__setitem__(0, 0.5),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_blocks_raise(tmp_path, name):
    with pytest.raises(ValueError):
        fit.load_blocks(mutate(tmp_path, BAD[name]))


def test_garbled_and_absent_files_raise(tmp_path):
    g = tmp_path / "garbled.json"
    g.write_text(open(EXAMPLE).read()[:5000])
    with pytest.raises(ValueError):
        fit.load_blocks(str(g))
    with pytest.raises(ValueError):
        fit.load_blocks(str(tmp_path / "absent.json"))


def test_cli_exits_1_on_bad_input_and_0_on_good(tmp_path):
    cli = [sys.executable, os.path.join(ROOT, "model", "fit.py")]
    bad = mutate(tmp_path, BAD["nan"])
    r = subprocess.run(cli + [bad, str(tmp_path / "c.spice")], capture_output=True, text=True)
    assert r.returncode == 1 and "fit:" in r.stderr
    assert not (tmp_path / "c.spice").exists()
    r = subprocess.run(cli + [EXAMPLE, str(tmp_path / "c.spice")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "c.spice").exists()
    r = subprocess.run(cli + [EXAMPLE], capture_output=True, text=True)
    assert r.returncode == 1
