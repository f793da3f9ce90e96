"""Gmax script tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# Take known answers from tests/cases/gmax_twoport.y, a two-port typed in with its U, Gmax
# and K worked out apart from design/twoport.py. Only the last test needs ngspice.
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))

import gmax                                                     # noqa: E402
import twoport as tp                                            # noqa: E402
from yfile import YFileError, YSet, read_yfile, write_yfile     # noqa: E402

SCRIPT = ROOT / "design" / "gmax.py"
FB = np.array([[1, -1], [-1, 1]])


def typed():
    ys = read_yfile(CASES / "gmax_twoport.y")
    expect = {k: np.array([float(v) for v in ys.meta[k].split()])
              for k in ("expect_u", "expect_gmax", "expect_k")}
    return ys, expect


# ---- independent reference code (not design/twoport.py) ----------------------------------

def k_of(y):
    """Rollett K from Y, written out again."""
    p = y[0, 1] * y[1, 0]
    return (2 * y[0, 0].real * y[1, 1].real - p.real) / abs(p)


def embed_series_ref(y, x1, x2, x3):
    """Series reactances X1, X3 by the Z matrix, then X2 in parallel: the textbook way."""
    z = np.linalg.inv(y) + np.diag([1j * x1, 1j * x3])
    return np.linalg.inv(z) + FB / (1j * x2)


def ladder_ref(f, z0, deg, q=20.0, f0=135e9, n=4):
    """models/tline.spice element by element: c0 = cs/2, then (r+l, c) x3, r+l, c4 = cs/2."""
    w0, w = 2 * np.pi * f0, 2 * np.pi * f
    th = np.deg2rad(deg)
    ls, cs = z0 * th / w0 / n, th / (z0 * w0) / n
    rs = w0 * ls / q if np.isfinite(q) else 0.0

    def sh(c):
        return np.array([[1, 0], [1j * w * c, 1]])
    t = sh(cs / 2)
    for i in range(n):
        t = t @ np.array([[1, rs + 1j * w * ls], [0, 1]]) @ sh(cs / 2 if i == n - 1 else cs)
    return t


def embed_lossy_ref(y, f, x1, x3, side, lx2, cap="typ", temp=27.0):
    """Line, device, line by ABCD product; X2 from the cmim card's numbers typed in again."""
    t = ladder_ref(f, *x1) @ np.array([[-y[1, 1], -1], [-np.linalg.det(y), -y[0, 0]]]) \
        / y[1, 0] @ ladder_ref(f, *x3)
    a, b, c, d = t[0, 0], t[0, 1], t[1, 0], t[1, 1]
    ych = np.array([[d / b, -(a * d - b * c) / b], [-1 / b, a / b]])
    s = side * 1e6
    area = {"typ": 1.5e-15, "wcs": 1.65e-15, "bcs": 1.35e-15}[cap]
    dt = temp - 27
    cap_f = (area * s * s + 40e-18 * 4 * s) * (1 + 3.6e-6 * dt + 2e-9 * dt * dt)
    w = 2 * np.pi * f
    z2 = 0.055 + 1 / (1j * w * cap_f) + 1j * w * lx2
    return ych + FB / z2


def meets(y, g, kt, tol=0.01):
    """The check: K from the embedded Y within tol of kt, and A within tol of -g."""
    a = y[1, 0] / y[0, 1]
    return abs(k_of(y) / kt - 1) < tol and abs(a / -g - 1) < tol


# ---- the known two-port ----------------------------------------------------------------------

def test_typed_twoport_u_gmax_k():
    ys, ex = typed()
    assert np.allclose(tp.mason_u(ys.y), ex["expect_u"], rtol=1e-4)
    assert np.allclose(tp.gmax_of_u(tp.mason_u(ys.y)), ex["expect_gmax"], rtol=1e-4)
    assert np.allclose(tp.rollett_k(ys.y), ex["expect_k"], rtol=1e-4)
    assert np.allclose([k_of(m) for m in ys.y], ex["expect_k"], rtol=1e-4)


@pytest.mark.parametrize("x2", [-40.0, -120.0, -400.0])
def test_k_is_one_at_gmax(x2):
    ys, ex = typed()
    y, gm = ys.y[1], ex["expect_gmax"][1]
    sols = tp.solve_reactive(y, gm, x2)
    assert len(sols) == 2
    for x1, x3 in sols:
        ye = embed_series_ref(y, x1, x2, x3)
        assert abs(k_of(ye) - 1) < 0.01
        assert meets(ye, gm, 1.0)
        # the product's own embedding agrees with the textbook one
        assert np.allclose(tp.embed_reactive(y, x1, x2, x3), ye, rtol=1e-9)


@pytest.mark.parametrize("kt", [1.2, 1.5])
def test_k_meets_target_above_gmax(kt):
    ys, ex = typed()
    for i in range(3):
        y, u = ys.y[i], ex["expect_u"][i]
        g = tp.target_gain(u, kt)
        assert g > ex["expect_gmax"][i]
        # G is the larger root of G + 1/G = 2 U (K_t + 1) - 2
        assert abs(g + 1 / g - (2 * u * (kt + 1) - 2)) < 1e-9 * g
        for x1, x3 in tp.solve_reactive(y, g, -150.0):
            ye = embed_series_ref(y, x1, -150.0, x3)
            assert abs(k_of(ye) / kt - 1) < 0.01
            assert meets(ye, g, kt)
            mag = g * (kt - np.sqrt(kt * kt - 1))
            assert abs(tp.mag_of(g, k_of(ye)) / mag - 1) < 0.01


def test_target_below_gmax_refused():
    ys, ex = typed()
    u = ex["expect_u"][1]
    with pytest.raises(tp.TargetError):
        tp.target_gain(u, 0.9)
    with pytest.raises(tp.TargetError):
        tp.check_target(0.95 * ex["expect_gmax"][1], u)
    assert tp.check_target(1.05 * ex["expect_gmax"][1], u) > 0


def test_target_below_gmax_refused_by_the_script(tmp_path):
    out = tmp_path / "out"
    res = subprocess.run([sys.executable, str(SCRIPT), "--kt", "0.9", "--ydir",
                          str(tmp_path), "--out", str(out)], capture_output=True, text=True)
    assert res.returncode != 0
    assert "below Gmax" in res.stderr and "refused" in res.stderr
    assert not out.exists()


# ---- the line --------------------------------------------------------------------------------

@pytest.mark.parametrize("deg", [40.0, 60.0, 90.0, 120.0])
@pytest.mark.parametrize("q", [20.0, np.inf])
def test_ladder_matches_element_cascade(deg, q):
    for f in (125e9, 135e9, 145e9):
        ref = ladder_ref(f, 55.0, deg, q)
        got = tp.tline_abcd(f, 55.0, deg, q)[0]
        assert np.max(np.abs(got - ref)) < 0.01 * np.max(np.abs(ref))
        assert np.allclose(got, ref, rtol=1e-9, atol=1e-12)


def test_ladder_tends_to_a_true_line():
    # many short sections of the same totals: the exact lossless line, theta = 60 deg
    z0, th = 50.0, np.deg2rad(60.0)
    exact = np.array([[np.cos(th), 1j * z0 * np.sin(th)], [1j * np.sin(th) / z0, np.cos(th)]])
    fine = tp.tline_abcd(135e9, z0, 60.0, np.inf, nsec=64)[0]
    assert np.max(np.abs(fine - exact)) < 0.01 * np.max(np.abs(exact))
    # and the 4-section model stays within 1% at 40 deg
    th = np.deg2rad(40.0)
    exact = np.array([[np.cos(th), 1j * z0 * np.sin(th)], [1j * np.sin(th) / z0, np.cos(th)]])
    four = tp.tline_abcd(135e9, z0, 40.0, np.inf)[0]
    assert np.max(np.abs(four - exact)) < 0.01 * np.max(np.abs(exact))
    # a wrong total (twice the inductance) is far off: the check is tight enough
    wrong = tp.tline_abcd(135e9, 2 * z0, 40.0, np.inf)[0]
    assert np.max(np.abs(wrong - exact)) > 0.1 * np.max(np.abs(exact))


def test_cmim_capacitance():
    # 5 um square: 25 um2 x 1.5 fF + 20 um x 40 aF = 38.3 fF (ngspice gave 38.2999 fF here)
    assert abs(tp.cmim_capacitance(5e-6) - 38.3e-15) < 1e-18
    assert abs(tp.cmim_capacitance(5e-6, "wcs") - (25 * 1.65e-15 + 0.8e-15)) < 1e-18
    assert abs(tp.cmim_capacitance(5e-6, "bcs") - (25 * 1.35e-15 + 0.8e-15)) < 1e-18


# ---- swapped signs must be caught ----------------------------------------------------------

def test_swapped_x2_sign_is_caught():
    ys, ex = typed()
    y, g = ys.y[1], tp.target_gain(ex["expect_u"][1], 1.2)
    x2 = -150.0
    x1, x3 = tp.solve_reactive(y, g, x2)[0]
    assert meets(embed_series_ref(y, x1, x2, x3), g, 1.2)
    # the wrong version: X2 entered with its sign swapped (an inductor for the capacitor)
    bad = embed_series_ref(y, x1, -x2, x3)
    assert not meets(bad, g, 1.2)
    assert abs(k_of(bad) / 1.2 - 1) > 0.05 or abs(bad[1, 0] / bad[0, 1] / -g - 1) > 0.05
    # and a solver fed the swapped sign finds no reactances, or ones that miss on the true
    # circuit
    for xx2 in (x2, -40.0, -400.0):
        for x1b, x3b in tp.solve_reactive(y, g, -xx2):
            assert not meets(embed_series_ref(y, x1b, xx2, x3b), g, 1.2)


def test_swapped_im_y12_is_caught():
    ys, ex = typed()
    y = ys.y[1].copy()
    bad = y.copy()
    bad[0, 1] = np.conj(bad[0, 1])
    # U of the wrong two-port is off the known U by far more than 1%
    assert abs(tp.mason_u(bad) / ex["expect_u"][1] - 1) > 0.05
    # the embedding solved for the wrong two-port misses on the true one
    g = tp.target_gain(ex["expect_u"][1], 1.2)
    x1, x3 = tp.solve_reactive(bad, g, -150.0)[0]
    assert not meets(embed_series_ref(y, x1, -150.0, x3), g, 1.2)


# ---- the lossy dual-peak solve on a two-port with a known exact point ------------------------

P_KNOWN = (50.0, 40.0, 60.0, 30.0)
SIDE_KNOWN, LX2, KT = 3e-6, 12.8e-12, 1.2
KAIM = KT * (1 + gmax.K_GUARD)      # the script aims 1% above K_t (its guard)


def known_exact_device():
    """A two-port at 125/135/145 GHz for which lines P_KNOWN and a 3 um X2 put A at -G with
    K = KAIM at both peaks at fast_cold (cap bcs, -20 C): the typed two-port embedded, its
    Y21 set to -G Y12 with G = 2 g11 g22 / (K |Y12|^2 - Re Y12^2) (K = KAIM exactly), and
    the embedding taken off again by the reference code."""
    ys, _ = typed()
    f, y = ys.f, ys.y.copy()
    out = y.copy()
    for i in (0, 2):
        ye = embed_lossy_ref(y[i], f[i], P_KNOWN[:2], P_KNOWN[2:], SIDE_KNOWN, LX2, "bcs", -20)
        y12 = ye[0, 1]
        g = 2 * ye[0, 0].real * ye[1, 1].real / (KAIM * abs(y12) ** 2 - (y12 ** 2).real)
        ye[1, 0] = -g * y12
        s = SIDE_KNOWN * 1e6
        cap_f = (1.35e-15 * s * s + 160e-18 * s) * (1 - 47 * 3.6e-6 + 2e-9 * 47 * 47)
        w = 2 * np.pi * f[i]
        z2 = 0.055 + 1 / (1j * w * cap_f) + 1j * w * LX2
        ych = ye - FB / z2
        t = np.array([[-ych[1, 1], -1], [-np.linalg.det(ych), -ych[0, 0]]]) / ych[1, 0]
        t = np.linalg.inv(ladder_ref(f[i], *P_KNOWN[:2])) @ t @ \
            np.linalg.inv(ladder_ref(f[i], *P_KNOWN[2:]))
        a, b, c, d = t[0, 0], t[0, 1], t[1, 0], t[1, 1]
        out[i] = np.array([[d / b, -(a * d - b * c) / b], [-1 / b, a / b]])
    return f, out


def known_problem():
    f, y = known_exact_device()
    corners = gmax.load_corners()
    sets = {("core1", n): YSet({"core": "core1", "corner": n, "nx": 4}, f, y)
            for n in corners}
    return gmax.CoreProblem("core1", sets, corners, KT, lx2=LX2), f, y


def test_lossy_solve_finds_the_known_point():
    prob, f, y = known_problem()
    p, miss = prob.solve_exact(SIDE_KNOWN, [np.array(P_KNOWN) * 1.08])
    assert miss < 1e-7
    for i in (0, 2):
        ye = embed_lossy_ref(y[i], f[i], p[:2], p[2:], SIDE_KNOWN, LX2, "bcs", -20)
        assert abs(k_of(ye) / KAIM - 1) < 0.01 and k_of(ye) >= KT
        g = tp.target_gain(tp.mason_u(ye), KAIM)
        assert meets(ye, g, KAIM)
        # the product's lossy embedding agrees with the reference one
        mine = tp.embed(y[i:i + 1], f[i:i + 1], p[:2], p[2:],
                        tp.x2_impedance(f[i], SIDE_KNOWN, LX2, "bcs", -20))[0]
        assert np.allclose(mine, ye, rtol=1e-9)


def test_lossy_solve_with_swapped_x2_sign_is_caught(monkeypatch):
    prob, f, y = known_problem()
    right = tp.x2_impedance
    monkeypatch.setattr(tp, "x2_impedance", lambda *a, **k: np.conj(right(*a, **k)))
    p, miss = prob.solve_exact(SIDE_KNOWN, [np.array(P_KNOWN) * 1.08])
    caught = miss > 1e-3
    for i in (0, 2):
        ye = embed_lossy_ref(y[i], f[i], p[:2], p[2:], SIDE_KNOWN, LX2, "bcs", -20)
        caught = caught or abs(k_of(ye) / KAIM - 1) > 0.01
    assert caught


# ---- matching helpers ----------------------------------------------------------------------

def test_conjugate_match_is_mutual():
    ys, _ = typed()
    ye = embed_series_ref(ys.y[1], 30.0, -100.0, 40.0)
    assert k_of(ye) > 1
    ysrc, yl = tp.conjugate_match(ye)
    assert np.allclose(tp.input_admittance(ye, yl), np.conj(ysrc), rtol=1e-9)
    assert np.allclose(tp.output_admittance(ye, ysrc), np.conj(yl), rtol=1e-9)
    assert abs(tp.gamma_of_y(np.array(1 / 50.0))) < 1e-12
    assert abs(tp.gamma_of_y(np.array(1 / 150.0)) - 0.5) < 1e-12


# ---- the Y-parameter files -----------------------------------------------------------------

def test_yfile_round_trip(tmp_path):
    ys, _ = typed()
    path = tmp_path / "a.y"
    write_yfile(path, dict(ys.meta), ys.f, ys.y)
    back = read_yfile(path)
    assert np.allclose(back.y, ys.y) and np.allclose(back.f, ys.f)
    assert back.meta["nx"] == 4 and back.meta["corner"] == "tt"


def test_yfile_garbled_missing_field_and_missing_file():
    with pytest.raises(YFileError, match=r"line 11: not a number"):
        read_yfile(CASES / "gmax_garbled.y")
    with pytest.raises(YFileError, match=r"missing field 'corner'"):
        read_yfile(CASES / "gmax_missing_field.y")
    with pytest.raises(YFileError, match=r"cannot read"):
        read_yfile(CASES / "gmax_no_such_file.y")


def test_yfile_short_row_and_missing_frequency(tmp_path):
    text = (CASES / "gmax_twoport.y").read_text().splitlines()
    text[-1] = " ".join(text[-1].split()[:7])
    (tmp_path / "short.y").write_text("\n".join(text) + "\n")
    with pytest.raises(YFileError, match=r"expected 9 numbers, got 7"):
        read_yfile(tmp_path / "short.y")
    ys, _ = typed()
    with pytest.raises(YFileError, match=r"no row at 140 GHz"):
        ys.at([140e9])


@pytest.mark.parametrize("case", ["gmax_garbled.y", "gmax_missing_field.y",
                                  "gmax_no_such_file.y"])
def test_script_refuses_bad_y_file_and_writes_nothing(tmp_path, case):
    out = tmp_path / "out"
    res = subprocess.run([sys.executable, str(SCRIPT), "--yfile", str(CASES / case),
                          "--out", str(out)], capture_output=True, text=True)
    assert res.returncode != 0
    assert case in res.stderr and "error" in res.stderr
    assert not out.exists() or not any(out.iterdir())


def test_script_refuses_an_incomplete_set(tmp_path):
    out = tmp_path / "out"
    res = subprocess.run([sys.executable, str(SCRIPT), "--yfile",
                          str(CASES / "gmax_twoport.y"), "--out", str(out)],
                         capture_output=True, text=True)
    assert res.returncode != 0 and "missing Y-parameter sets" in res.stderr
    assert not out.exists()


def test_script_from_y_files_writes_values_and_plot(tmp_path):
    """The whole script without ngspice: the typed two-port, scaled by Nx, at every corner."""
    ys, _ = typed()
    ydir = tmp_path / "y"
    ydir.mkdir()
    for core, cd in gmax.CORES.items():
        for n in gmax.DESIGN_CORNERS:
            meta = dict(ys.meta, core=core, corner=n, nx=cd["nx"])
            write_yfile(ydir / f"{core}_{n}.y", meta, ys.f, ys.y * cd["nx"] / 4)
    out = tmp_path / "out"
    res = subprocess.run([sys.executable, str(SCRIPT), "--ydir", str(ydir), "--out", str(out),
                          "--no-networks"], capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stderr
    text = (out / "gmax_values.spice").read_text()
    assert text.startswith("* GENERATED by design/gmax.py")
    for k in (1, 2, 3):
        for name in ("x1_z0", "x1_deg", "x3_z0", "x3_deg", "c2_side", "le", "lx2"):
            assert f"core{k}_{name}=" in text
    assert (out / "gmax_curves.png").stat().st_size > 10000
    for core in gmax.CORES:
        assert f"== {core}" in res.stdout


def test_mag_db_of_the_typed_twoport():
    """gmax.mag_db (used to choose the cores with the networks) reads the typed two-port's MAG,
    |Y21/Y12| (K - sqrt(K^2 - 1)) with its typed K (1.03-1.17), to 0.01 dB; the two-port with
    Y12 and Y21 swapped (gain 1/|A|) reads far less."""
    ys, ex = typed()
    s = gmax.y_to_s(ys.y)
    mag = gmax.mag_db(s)
    k = ex["expect_k"]
    want = 10 * np.log10(abs(ys.y[:, 1, 0] / ys.y[:, 0, 1]) * (k - np.sqrt(k * k - 1)))
    assert np.allclose(mag, want, atol=0.01)
    rev = np.stack([np.stack([s[:, 0, 0], s[:, 1, 0]], -1), np.stack([s[:, 0, 1], s[:, 1, 1]], -1)], 1)
    assert np.all(gmax.mag_db(rev) < mag - 10)


# ---- with ngspice: the kit's device, line and capacitor ----------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None,
                    reason="ngspice is not installed here; CI has it and runs this test")
def test_simulated_corner_smoke(tmp_path):
    corners = gmax.load_corners()
    work = tmp_path / "work"
    work.mkdir()
    paths = gmax.simulate_corner("tt", corners["tt"], work, tmp_path)
    y1 = read_yfile(paths["core1"])
    assert y1.meta["nx"] == 4 and abs(y1.meta["ic_a"] / (4 * gmax.DENSITY) - 1) < 1e-3
    u = 10 * np.log10(tp.mason_u(y1.at([135e9])))[0]
    assert 8.5 < u < 11.0          # about 9.7 dB at 135 GHz, 27 C
    y3 = read_yfile(paths["core3"])
    # ten units (two halves of five) carry about 2.5 times the transconductance of four
    assert y3.meta["nx"] == 10 and abs(y3.meta["ic_a"] / (10 * gmax.DENSITY) - 1) < 1e-3
    ratio = abs(y3.at([135e9])[0, 1, 0]) / abs(y1.at([135e9])[0, 1, 0])
    assert 2.0 < ratio < 3.0


# ---- review/cores.py: its figures from S and its readers ------------------------------------

sys.path.insert(0, str(ROOT / "review"))
import cores                                                    # noqa: E402


def s_of_y(y, z0=50.0):
    i = np.eye(2)
    return np.array([(i - z0 * m) @ np.linalg.inv(i + z0 * m) for m in y])


def test_review_figures_from_s():
    ys, ex = typed()
    s = s_of_y(ys.y)
    fig = cores.s_figures(s)
    assert np.allclose(fig["k"], ex["expect_k"], rtol=1e-4)
    k = ex["expect_k"]
    msg = np.abs(s[:, 1, 0] / s[:, 0, 1])
    assert np.allclose(fig["mag_db"], 10 * np.log10(msg * (k - np.sqrt(k * k - 1))), atol=1e-3)
    # the reversed two-port: same K, the inverse MSG (a swapped S12/S21 would show)
    rev = s[:, ::-1, ::-1]
    frev = cores.s_figures(rev)
    assert np.allclose(frev["k"], fig["k"])
    assert np.all(frev["mag_db"] < fig["mag_db"] - 10)


def test_review_readers_refuse_bad_output(tmp_path):
    bad = tmp_path / "s.txt"
    bad.write_text("frequency S_1_1 S_1_1\n1e9 0.1 0.2\n")
    with pytest.raises(cores.RunError, match="expected 9 columns"):
        cores.read_sdata(bad)
    with pytest.raises(cores.RunError, match="cannot read"):
        cores.read_sdata(tmp_path / "none.txt")
    garbled = tmp_path / "g.txt"
    garbled.write_text("f a b c d e f g h\n" + "1e9 " + "0.1 " * 7 + "x\n")
    with pytest.raises(cores.RunError):
        cores.read_sdata(garbled)
    with pytest.raises(cores.RunError, match="no bias line"):
        cores.read_op("Circuit: x\nop done\n")
    assert cores.read_op("CORESOP 0.87 0.004 1e-7\n") == (0.87, 0.004, 1e-7)


# ---- the bias and the wire loads that the device runs take ------------------------------------

def test_cell_wire_loads_known_answer(tmp_path):
    """R and C lines right under a '* wire' comment are read with their scale suffix; an
    element with no such comment above is not a wire load."""
    cell = tmp_path / "c.spice"
    cell.write_text("* a cell\n.subckt c b c e\n* wire: base stack\nrwb b bq 0.75\n"
                    "* wire: collector, 15 um\ncwc c gnd 1.5f\n* the device\nrx e g 7\n"
                    "* wire: emitter stack\nrwe eq e 250m\n.ends c\n")
    loads = gmax.cell_wire_loads(cell)
    assert loads == pytest.approx({"rwb": 0.75, "cwc": 1.5e-15, "rwe": 0.25})
    assert "rx" not in loads


def test_missing_wire_load_fails(tmp_path):
    (tmp_path / "k.spice").write_text("* wire: base\nrwb b bq 0.75\n* wire: c\ncwc c 0 1f\n"
                                      "* wire: b\ncwb b 0 1f\n")
    with pytest.raises(RuntimeError, match="rwc"):
        gmax.resolve_loads({"k": {"nx": 4, "cell": "k"}}, cells=tmp_path)


def test_garbled_wire_value_fails(tmp_path):
    (tmp_path / "k.spice").write_text("* wire: base\nrwb b bq 0.7x5\n")
    with pytest.raises(ValueError):
        gmax.cell_wire_loads(tmp_path / "k.spice")


def test_cores_take_the_cells_and_routes_loads():
    """The device runs see the cells' stack resistances, stage 3's drawn per-unit stacks (base
    2.39, collector 2.07, emitter 1.76 ohm a unit, layout/pa_out_routes.spice) over Nx units
    (core1 Nx 4, core2 Nx 6), and stage 3's own from the route include with the drawn emitter
    inductance."""
    c1, c2, c3 = (gmax.CORES[k] for k in ("core1", "core2", "core3"))
    unit = (2.39, 2.07, 1.76)
    assert (c1["rwb"], c1["rwc"], c1["rwe"]) == pytest.approx([u / 4 for u in unit], rel=0.01)
    assert (c2["rwb"], c2["rwc"], c2["rwe"]) == pytest.approx([u / 6 for u in unit], rel=0.01)
    rp = gmax.route_params()
    assert (c3["rwb"], c3["rwc"], c3["rwe"], c3["le"]) == (rp["pa3_rb"], rp["pa3_rc"],
                                                           rp["pa3_re"], rp["pa3_le"])
    assert c1["cwb"] == pytest.approx(1e-15) and c1["cwc"] == pytest.approx(1.5e-15)


def test_extracted_caps_sum_the_pin_pairs(tmp_path):
    """design/gmax.py lumps the drawn stage 3's extracted capacitances at the device: pairs of
    b, c, e3, gnd summed in either order, other nets left out; a missing file or one with no
    b-c capacitance fails."""
    f = tmp_path / "x.spice"
    f.write_text("* extracted\nC0 b e3 10f\nC1 e3 b 0.5f\nC2 b gnd 15f\nC3 c b 1.5f\n"
                 "C4 c qc 0.4f\nC5 gnd c 8.5f\nXq c b e3 gnd npn13G2\n")
    caps = gmax.extracted_caps(f)
    assert caps[("b", "e")] == pytest.approx(10.5e-15)
    assert caps[("b", "0")] == pytest.approx(15e-15)
    assert caps[("b", "c")] == pytest.approx(1.5e-15)
    assert caps[("c", "0")] == pytest.approx(8.5e-15)
    assert caps[("c", "e")] == 0.0
    with pytest.raises(RuntimeError):
        gmax.extracted_caps(tmp_path / "missing.spice")
    (tmp_path / "y.spice").write_text("C0 b e3 10f\n")
    with pytest.raises(RuntimeError):
        gmax.extracted_caps(tmp_path / "y.spice")


def test_bias_is_one_constant():
    """design/bias.py's density sets the cores' Ic, the reference current that the generated
    values give the benches (iref_nom), and the model's defaults."""
    import bias
    assert bias.IREF == pytest.approx(bias.DENSITY * bias.QREF_NX)
    assert gmax.IREF == bias.DENSITY
    assert gmax.core_bias("core3", {"vdd": 1.2})[0] == pytest.approx(10 * bias.DENSITY)
    text = (ROOT / "design" / "gmax_values.spice").read_text()
    assert f".param iref_nom={bias.IREF:.6g}" in text
    va = (ROOT / "model" / "algem.va").read_text()
    defaults = {}
    for name in ("iref_nom", "ic1", "ic2", "ic3"):
        line = next(l for l in va.splitlines() if l.strip().startswith(f"parameter real {name} "))
        defaults[name] = float(line.split("=")[1].split()[0])
    assert defaults["iref_nom"] == pytest.approx(bias.IREF)
    for k, nx in enumerate(bias.STAGE_NX, start=1):
        assert defaults[f"ic{k}"] == pytest.approx(nx * bias.DENSITY)
        assert gmax.CORES[f"core{k}"]["nx"] == nx
