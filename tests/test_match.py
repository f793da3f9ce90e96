"""Match sizing tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))

import match                                                    # noqa: E402


def s2(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


# ---- Rollett K and |Delta| --------------------------------------------------------------------

def test_rollett_known_answer_and_sign():
    # Work S = [[0.5, 0.1], [3, 0.4]] by hand: Delta = 0.2 - 0.3 = -0.1,
    # K = (1 - 0.25 - 0.16 + 0.01) / (2 * 0.3) = 1.0 exactly
    k, d = match.rollett(s2(0.5, 0.1, 3.0, 0.4))
    assert k[0] == pytest.approx(1.0, abs=1e-12)
    assert d[0] == pytest.approx(0.1, abs=1e-12)
    # Flip S12's sign: Delta = 0.5, K = (0.59 + 0.25) / 0.6 = 1.4
    k, d = match.rollett(s2(0.5, -0.1, 3.0, 0.4))
    assert k[0] == pytest.approx(1.4, abs=1e-12)
    assert d[0] == pytest.approx(0.5, abs=1e-12)


def test_rollett_matched_attenuator():
    # Take a matched 6 dB pad: K = (1 + 0.0625) / (2 * 0.25) = 2.125, |Delta| = 0.25
    k, d = match.rollett(s2(0, 0.5, 0.5, 0))
    assert k[0] == pytest.approx(2.125)
    assert d[0] == pytest.approx(0.25)


# ---- two-port forms -----------------------------------------------------------------------------

def test_abcd_round_trip_and_ideal_line():
    rng = np.random.default_rng(3)
    s = rng.normal(size=(5, 2, 2)) * 0.4 + 1j * rng.normal(size=(5, 2, 2)) * 0.4
    assert np.allclose(match.abcd_to_s(match.s_to_abcd(s)), s)
    # Take a lossless 50 ohm line of 90 deg: S11 = 0, S21 = -j
    t = np.array([[[0, 50j], [1j / 50, 0]]])
    s = match.abcd_to_s(t)
    assert abs(s[0, 0, 0]) < 1e-12 and s[0, 1, 0] == pytest.approx(-1j)


def test_transducer_gain():
    through = np.eye(2, dtype=complex)[None]
    z50, z12 = np.array([50 + 0j]), np.array([12.5 + 0j])
    assert match.transducer_gain(through, z50, z50)[0] == pytest.approx(1.0)
    # Join 50 to 12.5 ohm directly: 4 * 50 * 12.5 / 62.5^2 = 0.64
    assert match.transducer_gain(through, z50, z12)[0] == pytest.approx(0.64)
    # Match them by a 25 ohm quarter-wave transformer: 1
    qw = np.array([[[0, 25j], [1j / 25, 0]]])
    assert match.transducer_gain(qw, z50, z12)[0] == pytest.approx(1.0)


def test_conjugate_terminations_unilateral():
    # Take a nearly unilateral two-port: conj(S11) and conj(S22),
    # Gs = 0.5 -> Zs = 50 * 1.5 / 0.5 = 150 ohm; Gl = -0.3 -> Zl = 50 * 0.7 / 1.3 = 26.92 ohm
    zs, zl = match.conjugate_terminations(s2(0.5, 1e-9, 2.0, -0.3))
    assert zs[0] == pytest.approx(150, rel=1e-6)
    assert zl[0] == pytest.approx(50 * 0.7 / 1.3, rel=1e-6)
    # Expect none with K < 1
    zs, zl = match.conjugate_terminations(s2(0.9, 0.5, 3.0, 0.9))
    assert np.isnan(zs[0]) and np.isnan(zl[0])


# ---- the figures: worst picks in both orders ------------------------------------------------------

def _chain_like(s21_db):
    f = np.array([120e9, 125e9, 135e9, 145e9, 150e9])
    s = np.zeros((5, 2, 2), complex)
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20)
    s[:, 0, 1] = 0.01
    s[:, 0, 0] = [0.1, 0.2, 0.3, 0.25, 0.9]
    s[:, 1, 1] = 0.05
    return f, s


def test_figures_pick_worst_in_both_orders():
    f, s = _chain_like([30, 20, 18, 22, 5])
    g = match.figures(f, s)
    assert g["s21_min"] == pytest.approx(18) and g["s21_max"] == pytest.approx(22)
    assert g["s11_max"] == pytest.approx(20 * np.log10(0.3))      # 150 GHz is out of band
    f, s = _chain_like([5, 22, 18, 20, 30])
    g = match.figures(f, s)
    assert g["s21_min"] == pytest.approx(18) and g["s21_max"] == pytest.approx(22)


# ---- the stage files --------------------------------------------------------------------------------

def test_read_good_file():
    corner, f, s = match.read_sfile(CASES / "match_stages_good.s")
    assert corner == "tt" and len(f) == 3 and s.shape == (3, 3, 2, 2)
    assert s[2, 1, 1, 0] == 3.0 and s[0, 0, 0, 1] == 0.1 and s[1, 2, 1, 1] == 0.4


@pytest.mark.parametrize("name", ["match_stages_garbled.s", "match_stages_short_row.s",
                                  "match_stages_no_corner.s", "no_such_file.s"])
def test_bad_files_raise(name):
    with pytest.raises(match.SFileError):
        match.read_sfile(CASES / name)


def test_values_round_trip(tmp_path):
    x = np.array([lo + 0.37 * (hi - lo) for lo, hi in match.bounds()])
    p = tmp_path / "match_values.spice"
    p.write_text(match.values_text(x, "test"))
    y = match.read_values(p)
    assert np.allclose(x, y, rtol=1e-3)


# ---- the model against the netlists in ngspice ------------------------------------------------------

def _netlist_s(mname, port_nodes, params):
    """S of one match netlist between 50 ohm ports, vccd an AC ground, at typ / 27 C."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    m = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this check and is not installed"
    freqs = (10e9, 60e9, 125e9, 135e9, 145e9, 250e9)
    deck = [f"match model check {mname}",
            f".lib {m}/cornerRES.lib res_typ", f".lib {m}/cornerCAP.lib cap_typ",
            ".temp 27", f".include {ROOT}/models/tline.spice",
            ".param " + " ".join(f"{k}={v:.6g}" for k, v in params.items()),
            f".include {ROOT}/circuit/match_{mname}.spice",
            "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50", "vp2 p2 0 dc 0 ac 1 portnum 2 z0 50",
            f"x1 p1 p2 {port_nodes} match_{mname}",
            ".control", "set wr_singlescale", "set wr_vecnames"]
    for i, fq in enumerate(freqs):
        deck += [f"sp lin 1 {fq:.6e} {fq:.6e}",
                 f"wrdata s{i}.txt S_1_1 S_1_2 S_2_1 S_2_2"]
    deck += [".endc", ".end"]
    return freqs, "\n".join(deck) + "\n"


@pytest.mark.parametrize("mname,mkey,nodes", [("12", "m12", "vccd 0"), ("in", "mi", "0")])
def test_model_matches_netlist(tmp_path, mname, mkey, nodes):
    lo, hi = np.array(match.bounds()).T
    x = lo + np.linspace(0.2, 0.8, len(lo)) * (hi - lo)
    p = dict(zip(match.NAMES, x))
    freqs, deck = _netlist_s(mname, nodes, p)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(f"{pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(deck.replace("vccd 0 match_12", "0 0 match_12"))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    f = np.array(freqs)
    sim = np.empty((len(f), 2, 2), complex)
    for i in range(len(f)):
        a = np.loadtxt(tmp_path / f"s{i}.txt", skiprows=1, ndmin=2)[0]
        sim[i] = [[a[1] + 1j * a[2], a[3] + 1j * a[4]], [a[5] + 1j * a[6], a[7] + 1j * a[8]]]
    mod = match.abcd_to_s(match.match_abcd(f, mkey, p))
    err = np.max(np.abs(sim - mod))
    print(f"match_{mname}: largest |S| difference, model against ngspice: {err:.4f}")
    assert err < 0.02, (sim, mod)


# ---- the corners --------------------------------------------------------------------------------

def test_corners_hold_the_crossing_from_its_configuration():
    """The fit's corners are the locked three and the crossing of signoff/crossings.toml, with
    the passives fast against slow transistors at 85 C and the low supplies."""
    c = match.load_corners()
    assert list(c) == list(match.DESIGN_CORNERS)
    x = c["x_rc_fast_dev_slow_hot"]
    assert (x["process"], x["hbt"], x["res"], x["cap"]) == ("ss", "wcs", "bcs", "bcs")
    assert (x["temp"], x["vdd"], x["vddio"]) == (85.0, 1.1, 3.0)
    assert c["slow_hot"]["cap"] == "wcs"


def test_corners_fail_without_the_crossings_file(tmp_path):
    with pytest.raises(SystemExit):
        match.load_corners(more=tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = ")
    with pytest.raises(SystemExit):
        match.load_corners(more=tmp_path / "garbled.toml")


def test_cost_raises_the_lower_of_the_least_corners_in_either_order():
    """Stages of S21 1.5 at every corner; one least corner's stages at 1.2 instead (the chain
    about 5.8 dB lower there) costs more than none, whichever of the two it is, and both
    lowered cost as much as the lower alone within the other terms' change."""
    n = len(match.F)
    corners = match.load_corners()
    x0 = match.read_values(ROOT / "design" / "match_values.spice")

    def sets(low=(), s21=1.5, s21low=1.2):
        out = {}
        for name in corners:
            g = s21low if name in low else s21
            out[name] = np.array([[[[0.3, 0.01], [g, 0.3]]] * n] * 3, dtype=complex)
        return out

    c0 = match.cost(x0, match.F, sets(), corners)
    a, b = match.LEAST_CORNERS
    ca = match.cost(x0, match.F, sets((a,)), corners)
    cb = match.cost(x0, match.F, sets((b,)), corners)
    assert ca > c0 + 5 and cb > c0 + 5
    cab = match.cost(x0, match.F, sets((a, b)), corners)
    assert abs(cab - max(ca, cb)) < 0.2 * (max(ca, cb) - c0)


# ---- the floor: each corner's nominal S21 -------------------------------------------------------

FLOORS = {"tt": 18.40, "fast_cold": 26.90, "slow_hot": 10.29}


def _reversed(d):
    return dict(reversed(list(d.items())))


@pytest.mark.parametrize("order", [lambda d: d, _reversed])
def test_floor_accepts_a_fit_above_in_either_order(order):
    fitted = {"tt": 18.60, "fast_cold": 26.95, "slow_hot": 10.30}
    match.check_floor(order(fitted), order(FLOORS))
    match.check_floor(order(fitted), _reversed(order(FLOORS)))
    # Accept the floor itself and less than the tolerance under it
    match.check_floor(dict(FLOORS), FLOORS)
    match.check_floor({k: v - 0.5 * match.FLOOR_TOL_DB for k, v in FLOORS.items()}, FLOORS)


@pytest.mark.parametrize("order", [lambda d: d, _reversed])
@pytest.mark.parametrize("low", ["tt", "slow_hot"])
def test_floor_refuses_a_fit_under_at_any_corner_in_either_order(order, low):
    # Refuse one corner 0.05 dB under its floor, naming it
    fitted = {k: v + 0.5 for k, v in FLOORS.items()}
    fitted[low] = FLOORS[low] - 0.05
    for fl in (order(FLOORS), _reversed(order(FLOORS))):
        with pytest.raises(match.FloorError) as err:
            match.check_floor(order(fitted), fl)
        assert low in str(err.value)
        assert all(k not in str(err.value) for k in FLOORS if k != low)


def test_floor_refuses_a_fit_missing_a_corner():
    with pytest.raises(match.FloorError):
        match.check_floor({"tt": 20.0, "slow_hot": 11.0}, FLOORS)


def _stage_files(tmp_path):
    """Stage files of three equal unilateral-ish stages (S21 = 3, S11 = S22 = 0.3, S12 =
    0.01) at each design corner, on the script's 1-300 GHz grid."""
    n = len(match.F)
    one = [0.3, 0.01, 3.0, 0.3]
    s = np.array([one * 3] * n, dtype=complex)
    for name in match.load_corners():
        match.write_sfile(tmp_path / f"stages_{name}.s", name, match.F, s)
    return tmp_path


def test_main_writes_a_fit_above_the_floor_and_refuses_one_under(tmp_path, monkeypatch):
    sdir = _stage_files(tmp_path)
    values = ROOT / "design" / "match_values.spice"
    x0 = match.read_values(values)
    sets = {n: match.read_sfile(sdir / f"stages_{n}.s")[2] for n in match.load_corners()}
    floors = match.s21_floors(sets, match.load_corners(), x0)
    # Write a fit that returns the start (its S21 is its floor)
    monkeypatch.setattr(match, "fit", lambda sets, corners, x0: x0.copy())
    out1 = tmp_path / "above"
    assert match.main(["--sdir", str(sdir), "--values", str(values), "--out", str(out1)]) == 0
    assert np.allclose(match.read_values(out1 / "match_values.spice"), x0, rtol=1e-3, atol=1e-8)
    # Refuse a fit with every DC block at its smallest side
    lo, hi = np.array(match.bounds()).T
    x1 = x0.copy()
    for i, n in enumerate(match.NAMES):
        if n.endswith("_cb"):
            x1[i] = lo[i]
    f1 = match.s21_floors(sets, match.load_corners(), x1)
    assert any(f1[n] < floors[n] - 0.1 for n in floors), (f1, floors)
    monkeypatch.setattr(match, "fit", lambda sets, corners, x0: x1.copy())
    out2 = tmp_path / "under"
    assert match.main(["--sdir", str(sdir), "--values", str(values), "--out", str(out2)]) == 1
    assert not (out2 / "match_values.spice").exists()
