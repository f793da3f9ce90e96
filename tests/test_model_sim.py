"""Model run tests"""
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
import sim  # noqa: E402
import blocks_case  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "algem.osdi")


@pytest.fixture(scope="module")
def osdi():
    if not os.path.exists(OSDI):
        r = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
        assert r.returncode == 0, "make model failed:\n" + r.stdout + r.stderr
    assert os.path.exists(OSDI), "make model did not write " + OSDI
    return OSDI


def card(tmp_path, **over):
    """The known card, its reference current the nominal IREF that sim's runs drive by default
    (design/bias.py), so the model runs at x = 1 as the card was fitted."""
    p = dict(blocks_case.KNOWN, iref_nom=sim.IREF)
    p.update(over)
    path = tmp_path / "algem_fit.spice"
    fit.write_card(p, str(path))
    return str(path), p


def test_sp_peak_and_ports(tmp_path, osdi):
    c, p = card(tmp_path)
    r = sim.run_sp(c, str(tmp_path / "run"), 100e9, 170e9, 1e9, osdi=osdi)
    f = r["freq_hz"]
    assert len(f) == 71 and abs(f[35] - 135e9) < 1
    band = (f >= 125e9 - 1) & (f <= 145e9 + 1)
    peak = np.max(20 * np.log10(np.abs(r["s21"][band])))
    assert abs(peak - fit.peak_gain_db(p)) < 0.1
    assert np.max(np.abs(r["s21"] - fit.h_sections(p, f))) < 1e-3 * np.max(np.abs(r["s21"]))
    assert np.max(np.abs(r["s11"] - fit.port_reflection(p["gin"], p["cin"], p["gamin"], f))) < 1e-3
    s22 = fit.port_reflection(p["gout"], p["cout"], p["gamout"], f)
    assert np.max(np.abs(r["s22"] - s22)) < 1e-3
    assert np.max(np.abs(r["s12"])) < 1e-6
    assert "cpu_s = " in (tmp_path / "run" / "sp.log").read_text()


def test_sp_sign_flip_seen(tmp_path, osdi):
    c, p = card(tmp_path, g0=-blocks_case.KNOWN["g0"])
    r = sim.run_sp(c, str(tmp_path / "run"), 135e9, 135e9, 1e9, osdi=osdi)
    h = fit.h_sections(blocks_case.KNOWN, [135e9])[0]
    assert abs(r["s21"][0] + h) < 1e-3 * abs(h)


def test_tone_gain_and_compression(tmp_path, osdi):
    c, p = card(tmp_path)
    g = 20 * math.log10(abs(fit.h_sections(p, [135e9])[0]))
    r = sim.run_tone(c, str(tmp_path / "run"), 135e9, [-40.0, -10.0, 0.0], osdi=osdi)
    assert abs(r["pout_dbm"][0] - r["pin_dbm"][0] - g) < 0.2
    # Follow the law's fundamental in compression
    po = fit.pout_dbm(r["pin_dbm"], g, p["vsat"], p["pknee"])
    assert np.max(np.abs(r["pout_dbm"] - po)) < 0.2
    assert fit.pout_dbm([0.0], g, p["vsat"], p["pknee"])[0] < g - 1   # it is compressed there
    # Check the phase against S21's and the DC power against kdc
    ph = math.degrees(np.angle(fit.h_sections(p, [135e9])[0]))
    assert abs((r["phase_deg"][0] - ph + 180) % 360 - 180) < 3
    # Add VDDIO's 1 mA (ivddio_on's default) and the nominal IREF, both from 3.3 V
    pdc0 = 1.2 * (p["ic1"] + p["ic2"] + p["ic3"]) + 3.3 * 1e-3 + 3.3 * sim.IREF
    assert abs(r["pdc_w"][0] - pdc0) < 0.02 * pdc0
    ms = fit.mean_square(np.sqrt(2 * 50 * 1e-3 * 10 ** ((r["pin_dbm"] + g) / 10)),
                         p["vsat"], p["pknee"])
    assert np.allclose(r["pdc_w"] - r["pdc_w"][0], 1.2 * p["kdc"] * (ms - ms[0]),
                       rtol=0.03, atol=1e-5)


def test_wake_slow_tau_gives_the_hand_computed_gain(tmp_path, osdi):
    # Slow stage 1 (tau 60 ns); td 1 ns each
    c, p = card(tmp_path, td1=1e-9, tau1=60e-9, td2=1e-9, tau2=1e-9, td3=1e-9, tau3=1e-9)
    r = sim.run_wake(c, str(tmp_path / "run"), osdi=osdi)
    g = 20 * math.log10(abs(fit.h_sections(p, [135e9])[0]))
    # Work the gain by hand: the window's centre is 100 ns - 74 ps after EN's edge, its
    # threshold 50 ps after it; stage 1's state 1 - exp(-(t - 50 ps - td)/tau), the others 1;
    # |S21| scales as a(s1) a(1) a(1)
    t = 100e-9 - 10 / 135e9 - 50e-12 - 1e-9
    s1 = 1 - math.exp(-t / 60e-9)
    bg = p["bg"]
    g100 = g + 20 * math.log10(s1 * (1 + bg) / (s1 + bg))
    assert abs(r["gsettled_db"] - g) < 0.05
    assert abs(r["g100_db"] - g100) < 0.05
    assert r["g100_db"] < r["gsettled_db"] - 0.5
    # Expect no gain before the wake, then a rise to the end
    assert r["gain_db"][0] < -100
    assert len(r["t_s"]) == len(r["gain_db"]) and abs(r["t_s"][-1] - 100e-9) < 1e-12
    assert "cpu_s = " in (tmp_path / "run" / "settled.log").read_text()


def test_wake_slow_lag_gives_the_hand_computed_gain(tmp_path, osdi):
    # Give stage 3 a 1 ns and a 200 ns lag (weight 0.5); td 1 ns each
    c, p = card(tmp_path, td1=1e-9, tau1=1e-9, td2=1e-9, tau2=1e-9, td3=1e-9, tau3=1e-9,
                taus3=200e-9, ws3=0.5)
    r = sim.run_wake(c, str(tmp_path / "run"), osdi=osdi)
    g = 20 * math.log10(abs(fit.h_sections(p, [135e9])[0]))
    # Work stage 3's state by hand: 1 - 0.5 exp(-t / 1 ns) - 0.5 exp(-t / 200 ns),
    # t = 100 ns - 74 ps - 50 ps - 1 ns
    t = 100e-9 - 10 / 135e9 - 50e-12 - 1e-9
    s3 = 1 - 0.5 * math.exp(-t / 1e-9) - 0.5 * math.exp(-t / 200e-9)
    bg = p["bg"]
    g100 = g + 20 * math.log10(s3 * (1 + bg) / (s3 + bg))
    assert abs(r["gsettled_db"] - g) < 0.05
    assert abs(r["g100_db"] - g100) < 0.05
    # Check it against model/fit.py's equations
    s_eq = fit.wake_state(np.array([fit.T_EN + 1e-9 + t]), 1e-9, 1e-9,
                          taus=200e-9, ws=0.5)[0]
    assert abs(s_eq - s3) < 2e-3
    # Treat a weight of 0 as one lag
    c0, _ = card(tmp_path, td1=1e-9, tau1=1e-9, td2=1e-9, tau2=1e-9, td3=1e-9, tau3=1e-9,
                 taus3=200e-9, ws3=0.0)
    r0 = sim.run_wake(c0, str(tmp_path / "run0"), osdi=osdi)
    assert abs(r0["g100_db"] - r0["gsettled_db"]) < 0.01
    assert r["g100_db"] < r0["g100_db"] - 0.5


def test_wake_delay_past_the_windows_floors_the_gain(tmp_path, osdi):
    """Stage 1's delay (150 ns) outlasts the windows, which end 100 ns after EN: the gain at
    100 ns is the silent window's floor (1 fV, -250 dB), the settled gain the card's; no
    error."""
    c, p = card(tmp_path, td1=150e-9, tau1=1e-9, td2=1e-9, tau2=1e-9, td3=1e-9, tau3=1e-9)
    r = sim.run_wake(c, str(tmp_path / "run"), osdi=osdi)
    g = 20 * math.log10(abs(fit.h_sections(p, [135e9])[0]))
    assert abs(r["gsettled_db"] - g) < 0.05
    assert r["g100_db"] < -100


def test_missing_card_fails(tmp_path, osdi):
    with pytest.raises(RuntimeError):
        sim.run_sp(str(tmp_path / "absent.spice"), str(tmp_path / "run"), 100e9, 170e9, 1e9,
                   osdi=osdi)


def test_spiceinit_loads_the_model(tmp_path, osdi):
    # Load the model from the run's .spiceinit (osdi=None), as signoff does
    c, p = card(tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\nosdi '%s'\n" % osdi)
    r = sim.run_sp(c, str(run), 135e9, 135e9, 1e9)
    assert abs(r["s21"][0] - fit.h_sections(p, [135e9])[0]) < 1e-3 * abs(r["s21"][0])
    assert "pre_osdi" not in (run / "sp.sp").read_text()


def test_port_fit_refuses_an_active_port():
    f = np.arange(100e9, 170.5e9, 1e9)
    s = np.full(len(f), 1.2 + 0j)
    with pytest.raises(RuntimeError):
        fit.fit_port(f, s, "input")
