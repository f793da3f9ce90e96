"""Model bench tests"""
import cmath
import importlib.util
import json
import math
import os
import shutil

import numpy as np
import pytest

from standin import KIT, ROOT, VDD, VDDIO

CASES = os.path.join(ROOT, "tests", "cases", "model_bench")
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches",
                                                                              "model.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

F = 135e9
W = 2 * math.pi * F


# ---------------------------------------------------------------- tables
def test_wrdata_known_complex_table():
    """The hand-written table: S21 = 5 exp(-j 60 deg) at 100 GHz, S12 = 0.01 j; complex columns
    are paired by name, and S21 is not read as S12 (unequal values)."""
    d = mb.read_wrdata(os.path.join(CASES, "sparam_known.dat"), ["S_1_1", "S_2_1", "S_1_2", "S_2_2"])
    assert d["scale"][0] == 100e9 and len(d["scale"]) == 3
    assert d["S_2_1"][0] == pytest.approx(5 * cmath.exp(-1j * math.radians(60)), abs=1e-9)
    assert d["S_1_2"][0] == pytest.approx(0.01j, abs=1e-12)
    assert d["S_1_1"][2] == pytest.approx(-0.2 + 0.1j, abs=1e-12)
    assert abs(d["S_2_1"][1]) == pytest.approx(4.0, abs=1e-9)


def test_wrdata_real_columns():
    d = mb.read_wrdata(os.path.join(CASES, "wake_short.dat"), ["ic1", "ivcc"])
    assert d["ic1"].dtype.kind == "f"
    assert d["ivcc"][1] == pytest.approx(2e-3)


@pytest.mark.parametrize("case, names", [
    ("missing.dat", ["S_2_1"]),
    ("garbled_text.dat", ["S_2_1"]),
    ("garbled_columns.dat", ["S_2_1"]),
    ("garbled_nan.dat", ["S_2_1"]),
    ("sparam_known.dat", ["S_3_1"]),
    ("empty.dat", ["S_2_1"]),
])
def test_wrdata_missing_or_garbled_fails(case, names):
    with pytest.raises(mb.BenchError):
        mb.read_wrdata(os.path.join(CASES, case), names)


def test_sparam_block_wants_the_whole_sweep(tmp_path):
    """71 points from 100 to 170 GHz: a table with 70 fails."""
    f = np.linspace(100e9, 170e9, 71)
    write_sp(tmp_path / "tr_sparam.dat", f, 0.5 * np.exp(-1j * f / 1e11))
    b = mb.sparam_block(str(tmp_path))
    assert len(b["s21"]) == 71 and b["freq_hz"][35] == pytest.approx(135e9)
    assert b["s21"][0] == pytest.approx([0.5 * math.cos(1.0), -0.5 * math.sin(1.0)], abs=1e-9)
    write_sp(tmp_path / "tr_sparam.dat", f[:70], 0.5 * np.exp(-1j * f[:70] / 1e11))
    with pytest.raises(mb.BenchError):
        mb.sparam_block(str(tmp_path))


def write_sp(path, f, s21):
    """A wrdata table of the sparam deck: S11 = 0.1, S21 given, S12 = 0.01, S22 = -0.1."""
    with open(path, "w") as out:
        out.write(" frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n")
        for fk, sk in zip(f, s21):
            out.write(" %.10e 0.1 0 %.10e %.10e 0.01 0 -0.1 0\n" % (fk, sk.real, sk.imag))


# ---------------------------------------------------------------- the tone
def uneven_grid(t_end, seed=3):
    """Simulator-like time points: steps of 0.05-0.2 ps, fixed seed."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05e-12, 0.2e-12, int(t_end / 0.05e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end - 0.01e-12], t_end)


@pytest.mark.parametrize("pout_dbm, phase_deg", [(0.0, 40.0), (0.0, -40.0), (-20.0, 170.0)])
def test_fundamental_known_power_and_phase(pout_dbm, phase_deg):
    """Pout within 0.05 dB and phase within 1 deg of B sin(wt + phi) with a harmonic and DC."""
    # Make v = B sin(wt + phi) + 0.3 B sin(3wt) + 0.2 V, B^2 / (2 x 50 ohm) = Pout
    t = uneven_grid(0.2e-9)
    b = math.sqrt(2 * 50 * 1e-3 * 10 ** (pout_dbm / 10))
    phi = math.radians(phase_deg)
    vout = b * np.sin(W * t + phi) + 0.3 * b * np.sin(3 * W * t) + 0.2
    vemf = 0.6 * np.sin(W * t)
    pdc = 0.03 + 0.01 * np.cos(2 * W * t)
    sched = [(-30.0, 0.0, 0.2e-9)]
    pout, ph, pw = mb.tone_measure(t, vemf, vout, pdc, sched)
    assert pout[0] == pytest.approx(pout_dbm, abs=0.05)
    assert ph[0] == pytest.approx(phase_deg, abs=1.0)
    assert pw[0] == pytest.approx(0.03, rel=1e-3)


def test_tone_levels_read_in_their_own_windows():
    """Two levels, the second 6 dB up with 20 deg more lag: each read in its own last 20
    periods, in order; the phase is unwrapped across the levels (-170 then -190, not +170)."""
    t = uneven_grid(0.8e-9)
    b0 = 0.1
    amp = np.where(t < 0.4e-9, b0, 2 * b0)
    ph = np.where(t < 0.4e-9, math.radians(-170), math.radians(-190))
    vout = amp * np.sin(W * t + ph)
    vemf = np.sin(W * t)
    pout, phase, _ = mb.tone_measure(t, vemf, vout, np.zeros_like(t),
                                     [(-40, 0.0, 0.4e-9), (-34, 0.4e-9, 0.8e-9)])
    p0 = 10 * math.log10(b0 ** 2 / 100 / 1e-3)
    assert pout[0] == pytest.approx(p0, abs=0.05)
    assert pout[1] - pout[0] == pytest.approx(6.02, abs=0.05)
    assert phase == pytest.approx([-170, -190], abs=1.0)


def test_emf_amplitude_of_available_power():
    """0 dBm available from 50 ohm: EMF amplitude sqrt(8 x 50 x 1 mW) = 0.632 V."""
    assert mb.emf_amplitude(0.0) == pytest.approx(0.63246, rel=1e-4)
    assert mb.emf_amplitude(-40.0) == pytest.approx(0.0063246, rel=1e-4)


def test_op1db_interpolated_between_levels():
    """Gain 20 dB; compression 0, 0.5, 2 dB at -30, -20, -10 dBm in: 1 dB lies a third of the
    way from -20 to -10 dBm, at -16.67 dBm in, 2.33 dBm out."""
    pin = [-40, -30, -20, -10]
    pout = [-20, -10, -0.5, 8]
    assert mb.op1db(pin, pout) == pytest.approx(-16.667 + 19, abs=1e-3)
    assert mb.op1db(pin, [-20, -10, 0, 10]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_peak_db_in_band_either_order(order):
    """The greater of two unequal in-band peaks, in either order; a larger value out of the
    band (150 GHz) is not read."""
    f = np.arange(120e9, 151e9, 1e9)
    s = np.full(f.size, 1.0 + 0j)
    s[f == 128e9] = 4.0 if order > 0 else 2.0
    s[f == 140e9] = 2.0 if order > 0 else 4.0
    s[f == 150e9] = 10.0
    assert mb.peak_db(f, s) == pytest.approx(20 * math.log10(4.0), abs=1e-9)
    pairs = [[z.real, z.imag] for z in s]
    assert mb.peak_db(f, pairs) == pytest.approx(20 * math.log10(4.0), abs=1e-9)


# ---------------------------------------------------------------- wake and bias
def test_window_mean_and_resample():
    """Resampling within 0.5 % (a 0.1 ns shift is 1 %), a ramp's mean, a window outside fails."""
    t = np.sort(np.concatenate(([0.0, 1700e-9], np.random.default_rng(1).uniform(0, 1700e-9, 20000))))
    y = 1e-3 * (1 - np.exp(-np.clip(t - 200e-9, 0, None) / 10e-9))
    g = mb.wake_grid() + mb.T_EN
    r = mb.resample(t, y, g)
    assert len(g) == 15101 and g[0] == pytest.approx(190e-9) and g[-1] == pytest.approx(1700e-9)
    want = 1e-3 * (1 - np.exp(-np.clip(g - 200e-9, 0, None) / 10e-9))
    assert np.max(np.abs(r - want)) < 5e-6
    assert mb.window_mean(t, t * 1e6, 1650e-9, 1700e-9) == pytest.approx(1675e-9 * 1e6, rel=1e-6)
    with pytest.raises(mb.BenchError):
        mb.window_mean(t, y, 1650e-9, 1800e-9)
    with pytest.raises(mb.BenchError):
        mb.resample(t, y, g + 1e-9)


def test_check_log():
    mb.check_log("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 71\n", "x")
    for bad in ("Transient op started\n", "Error: no such vector ic1\n",
                "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"):
        with pytest.raises(mb.BenchError):
            mb.check_log(bad, "x")


# ---------------------------------------------------------------- the decks, on a stand-in
STANDIN = {"sb_rin": 100.0, "sb_g": 8.0, "sb_vsat": 0.5, "sb_td": 2.0577e-12,
           "sb_n1": 4, "sb_n2": 6, "sb_n3": 10,
           "sb_d1": 1e-9, "sb_t1": 2e-9, "sb_d2": 2e-9, "sb_t2": 4e-9, "sb_d3": 0.5e-9, "sb_t3": 8e-9}


@pytest.fixture(scope="module")
def standin_blocks(tmp_path_factory):
    """The five decks as the bench writes them, on the stand-in, at tt (one thread)."""
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not found")
    folder = tmp_path_factory.mktemp("model_bench")
    header = folder / "header.spice"
    header.write_text("\n".join(
        ["* tt (test header)", ".lib " + os.path.join(KIT, "models", "cornerMOShv.lib") + " mos_tt",
         ".temp 27", ".param vdd=%g" % VDD, ".param vddio=%g" % VDDIO,
         # Give irefsrc's default, as the sign-off header does
         ".param iref_nom=%g" % mb.IREF] +
        [".param %s=%r" % kv for kv in STANDIN.items()]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells: the stand-in is the circuit\n")
    osdi = os.path.join(KIT, "osdi")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        "osdi '%s'\n" % os.path.join(osdi, f) for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": str(VDD),
           "SIGNOFF_VDDIO": str(VDDIO)}
    old_env = {k: os.environ.get(k) for k in list(env) + ["SPICE_USERINIT_DIR", "HOME"]}
    old_circuit = mb.CIRCUIT
    os.environ.update(env)
    os.environ.pop("SPICE_USERINIT_DIR", None)
    os.environ["HOME"] = str(folder)
    mb.CIRCUIT = os.path.join(CASES, "standin_algem.spice")
    try:
        blocks = mb.transistor_blocks(str(folder), str(header), str(netlist), ROOT)
    finally:
        mb.CIRCUIT = old_circuit
        for k, v in old_env.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
    json.dumps(blocks)  # plain JSON types only
    return blocks, folder


def standin_s21(g, f):
    r = STANDIN["sb_rin"]
    return g * r / (r + 50) * np.exp(-1j * 2 * np.pi * f * STANDIN["sb_td"])


def test_standin_sparam(standin_blocks):
    b, _ = standin_blocks
    sp = b["sparam"]
    f = np.array(sp["freq_hz"])
    assert len(f) == 71 and f[0] == 100e9 and f[-1] == 170e9
    iref = b["bias"]["on"]["i_iref_a"]
    s21 = np.array([complex(*z) for z in sp["s21"]])
    want = standin_s21(STANDIN["sb_g"] * iref / 1e-3, f)
    assert np.max(np.abs(s21 - want)) < 0.01 * np.max(np.abs(want))
    assert np.max(np.abs([complex(*z) - 1 / 3 for z in sp["s11"]])) < 1e-3
    assert np.max(np.abs([complex(*z) for z in sp["s12"]])) < 1e-3
    assert np.max(np.abs([complex(*z) for z in sp["s22"]])) < 1e-3


def test_standin_current_sweep(standin_blocks):
    """Ic_k = N_k x the IREF pin's current, in the order of the sweep; S21 at 135 GHz scales
    with it (the stand-in's gain does)."""
    b, _ = standin_blocks
    cs = b["current_sweep"]
    # Step fractions of the nominal IREF, the nominal first
    assert cs["iref_a"] == pytest.approx([f * mb.IREF for f in (1.0, 0.9, 0.8, 0.7, 0.5)])
    assert cs["iref_a"][0] == pytest.approx(1.5e-3)
    ic = np.array(cs["ic_a"])
    assert ic.shape == (5, 3)
    assert ic[:, 1] / ic[:, 0] == pytest.approx(np.full(5, 1.5), rel=1e-3)
    assert ic[:, 2] / ic[:, 0] == pytest.approx(np.full(5, 2.5), rel=1e-3)
    # Allow irefsrc's mirror up to 1 % over the bench current (its output 1.8-2.55 V)
    assert ic[:, 0] / 4 == pytest.approx(np.array(cs["iref_a"]), rel=0.015)
    s = np.array([complex(*z) for z in cs["s21_135"]])
    want = standin_s21(STANDIN["sb_g"] * ic[:, 0] / 4 / 1e-3, F)
    assert np.max(np.abs(s - want) / np.abs(want)) < 0.01


def tanh_fundamental(a_in, g, vsat, n=4096):
    """Amplitude of the fundamental of vsat tanh(g a_in sin(x) / vsat)."""
    x = (np.arange(n) + 0.5) * 2 * np.pi / n
    return 2 * np.mean(vsat * np.tanh(g * a_in * np.sin(x) / vsat) * np.sin(x))


def test_standin_compression(standin_blocks):
    """Pout the tanh limiter's within 0.05 dB, phase -w td within 1 deg, Pdc the stand-in's."""
    # Halve the fundamental by the 50 ohm source; add VDDIO's 33 kohm and IREF x its supply
    b, _ = standin_blocks
    c = b["compression"]
    on = b["bias"]["on"]
    assert c["pin_dbm"] == mb.LEVELS_DBM and c["freq_hz"] == F
    g = STANDIN["sb_g"] * on["i_iref_a"] / 1e-3
    r = STANDIN["sb_rin"]
    for pin, pout, ph in zip(c["pin_dbm"], c["pout_dbm"], c["phase_deg"]):
        a_in = mb.emf_amplitude(pin) * r / (r + 50)
        v = tanh_fundamental(a_in, g, STANDIN["sb_vsat"]) / 2
        assert pout == pytest.approx(10 * math.log10(v ** 2 / 100 / 1e-3), abs=0.05)
        assert ph == pytest.approx(-360 * F * STANDIN["sb_td"], abs=1.0)
    ic_sum = on["i_iref_a"] * (STANDIN["sb_n1"] + STANDIN["sb_n2"] + STANDIN["sb_n3"])
    pdc = VDD * (ic_sum + VDD / 1e6) + VDDIO ** 2 / 33e3 + VDDIO * on["i_iref_a"]
    assert c["pdc_w"] == pytest.approx(np.full(len(c["pdc_w"]), pdc), rel=0.01)


def test_standin_wake_and_bias(standin_blocks):
    """Each stage's current follows EN after its delay and RC; the pin currents point into the
    macro (positive) and sleep to the 1 Mohm leak."""
    b, _ = standin_blocks
    w = b["wake"]
    t = np.array(w["t_s"])
    assert len(t) == 15101 and t[0] == pytest.approx(-10e-9) and t[-1] == pytest.approx(1500e-9)
    on = b["bias"]["on"]
    iref = on["i_iref_a"]
    # Hold the nominal IREF into the stand-in's 1 kohm within 1 %
    assert iref == pytest.approx(mb.IREF, rel=0.01) and on["v_iref_v"] == pytest.approx(iref * 1e3, rel=1e-3)
    for k in (1, 2, 3):
        d, tau, n = STANDIN["sb_d%d" % k], STANDIN["sb_t%d" % k], STANDIN["sb_n%d" % k]
        want = n * iref * (1 - np.exp(-np.clip(t - d, 0, None) / tau))
        # Allow EN's 1 kohm and 100 ps edge 3 % of the final value
        assert np.max(np.abs(np.array(w["ic_a"][k - 1]) - want)) < 0.03 * n * iref
    ivcc = np.array(w["i_vcc_a"])
    ic_sum = iref * (STANDIN["sb_n1"] + STANDIN["sb_n2"] + STANDIN["sb_n3"])
    assert ivcc[-1] == pytest.approx(ic_sum + VDD / 1e6, rel=0.01)
    assert np.array(w["i_vddio_a"])[-1] == pytest.approx(VDDIO / 33e3, rel=0.01)
    assert on["i_vcc_a"] == pytest.approx(ic_sum + VDD / 1e6, rel=0.01)
    off = b["bias"]["off"]
    assert off["i_vcc_a"] == pytest.approx(VDD / 1e6, rel=0.02)
    assert off["i_vddio_a"] == pytest.approx(VDDIO / 33e3, rel=0.01)
    assert off["i_iref_a"] == pytest.approx(iref, rel=0.01)


def test_standin_missing_table_fails(standin_blocks, tmp_path):
    """The bench's folder without the wake table: the blocks cannot be made."""
    _, folder = standin_blocks
    for f in os.listdir(folder):
        if f.endswith(".dat") and not f.startswith("tr_wake"):
            shutil.copy(os.path.join(folder, f), tmp_path / f)
    with pytest.raises(mb.BenchError):
        mb.wake_block(str(tmp_path))
    mb.sparam_block(str(tmp_path))


# ---------------------------------------------------------------- the figures (main)
class _Fit:
    """Stand-in for model.fit: load_blocks reads the JSON; fit_model gives fixed taus or fails."""
    def __init__(self, fail=False):
        self.fail = fail

    def load_blocks(self, path):
        return json.load(open(path))

    def fit_model(self, blocks):
        if self.fail:
            raise RuntimeError("wake fit of stage 1 ends at a bound")
        return {"tau1": 3e-9, "td1": 7e-9, "g0": -20.0}

    def write_card(self, params, path, blocks=None):
        open(path, "w").write("* card\n")


class _Sim:
    """Stand-in for model.sim: S21 a flat `peak_db` over 125-145 GHz; wake gains given."""
    def __init__(self, peak_db, g100, gset):
        self.peak_db, self.g100, self.gset = peak_db, g100, gset

    def run_sp(self, card, folder, f0, f1, df, osdi=None, **at):
        f = np.arange(f0, f1 + df / 2, df)
        s21 = np.full(f.size, 10 ** (self.peak_db / 20) + 0j)
        s21[0] = 0.5 * s21[0]
        return {"freq_hz": f, "s21": s21, "s11": 0 * s21, "s12": 0 * s21, "s22": 0 * s21}

    def run_wake(self, card, folder, freq_hz=135e9, osdi=None, **at):
        return {"t_s": np.array([0.0]), "gain_db": np.array([self.g100]),
                "g100_db": self.g100, "gsettled_db": self.gset}


def run_main(monkeypatch, tmp_path, capsys, fit, sim):
    blocks = json.load(open(os.path.join(ROOT, "tests", "cases", "blocks_example.json")))
    monkeypatch.setattr(mb, "transistor_blocks", lambda *a: blocks)
    monkeypatch.setattr(mb, "model_modules", lambda root: (fit, sim))
    for k, v in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                 "SIGNOFF_NETLIST": str(tmp_path / "c.spice")}.items():
        monkeypatch.setenv(k, v)
    rc = mb.main()
    out = capsys.readouterr().out
    figs = dict(l.split(" = ") for l in out.splitlines() if " = " in l)
    return rc, figs, blocks


@pytest.mark.parametrize("offset, g100, gset", [(+2.0, 10.0, 12.5), (-2.0, 12.5, 10.0)])
def test_main_figures_both_ways(monkeypatch, tmp_path, capsys, offset, g100, gset):
    """The model's peak 2 dB over or under the transistors', the gain 100 ns after EN 2.5 dB
    under or over the settled one: both figures are the magnitudes, 2 and 2.5 dB."""
    blocks = json.load(open(os.path.join(ROOT, "tests", "cases", "blocks_example.json")))
    pk = mb.peak_db(blocks["sparam"]["freq_hz"], blocks["sparam"]["s21"])
    rc, figs, _ = run_main(monkeypatch, tmp_path, capsys, _Fit(), _Sim(pk + offset, g100, gset))
    assert rc == 0
    assert float(figs["peak_gain_err_db"]) == pytest.approx(2.0, abs=1e-3)
    assert float(figs["wake_gain_err_db"]) == pytest.approx(2.5, abs=1e-3)
    assert float(figs["s21_peak_tr_db"]) == pytest.approx(pk, abs=1e-3)
    assert float(figs["tau1"]) == pytest.approx(3e-9) and "g0" not in figs
    assert (tmp_path / "blocks.json").is_file() and (tmp_path / "algem_fit.spice").is_file()


def test_main_failed_fit_prints_no_figure(monkeypatch, tmp_path, capsys):
    rc, figs, _ = run_main(monkeypatch, tmp_path, capsys, _Fit(fail=True), _Sim(20, 10, 10))
    assert rc == 1 and figs == {}


def test_main_without_signoff_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert mb.main() != 0
    assert " = " not in capsys.readouterr().out


def test_model_modules_are_the_model_folder():
    """benches/model.py is named like the model folder: model_modules finds model/fit.py."""
    fit, sim = mb.model_modules(ROOT)
    assert os.path.samefile(fit.__file__, os.path.join(ROOT, "model", "fit.py"))
    assert os.path.samefile(sim.__file__, os.path.join(ROOT, "model", "sim.py"))
