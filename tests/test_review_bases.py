"""Base ripple review tests."""
import math
import os
import shutil
import sys

import pytest

# Build review/bases.sp as it stands with circuit/algem.spice replaced by a stand-in from
# tests/cases/bases/ whose base ripples are known in closed form; read its values with
# review/run_dc.py's own parser.
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "bases")
sys.path.insert(0, os.path.join(ROOT, "review"))
import run_dc  # noqa: E402
from standin import VDD, deck as standin_deck, run as run_standin  # noqa: E402

# the stand-in's quadrature node: q / v(vcc) = j x / (1 + j x), x = 0.1
Q = complex(0.1 ** 2, 0.1) / (1 + 0.1 ** 2)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not found")


def build_deck(standin, params):
    """review/bases.sp with the stand-in in place of the macro and a tt header."""
    return standin_deck("review/bases.sp",
                        {".include circuit/algem.spice": os.path.join(CASES, standin)}, params)


def run_text(deck, tmp_path):
    """Run a deck in tmp_path with one thread and the kit's compiled models; the log."""
    stdout, stderr = run_standin(deck, tmp_path)
    return stdout + stderr


def run(standin, params, tmp_path):
    return run_text(build_deck(standin, params), tmp_path)


def base(params, k):
    return params["sb_a" + k], params["sb_c" + k], params["sb_g" + k]


def expected(params, vdc):
    """inj (VB held), dif (loop closed, against Qref) and VB's ripple, uV per 1% of VCC."""
    u = 1e4 * vdc
    aq, cq, gq = base(params, "q")
    out = {"injq_uv": u * abs(aq + gq * Q), "vb_uv": u / 2}
    for k in "123":
        a, c, g = base(params, k)
        out["inj%s_uv" % k] = u * abs(a + g * Q)
        d = u * ((a - aq) + (c - cq) / 2 + (g - gq) * Q)
        out["dif%s_re_uv" % k] = d.real
        out["dif%s_im_uv" % k] = d.imag
    return out


# stage 1: 3 mV/V more in phase than Qref's (36 uV); stage 2: only a quadrature part;
# stage 3: less direct ripple than Qref but 1.1 times VB's: the difference changes sign
CASE = {"sb_aq": 0.002, "sb_cq": 1.0, "sb_gq": 0.0,
        "sb_a1": 0.005, "sb_c1": 1.0, "sb_g1": 0.0,
        "sb_a2": 0.002, "sb_c2": 1.0, "sb_g2": 0.01,
        "sb_a3": 0.001, "sb_c3": 1.1, "sb_g3": 0.0}


def test_known_base_ripples(tmp_path):
    """Every value within 1% (0.05 uV for the near-zero ones) of its closed form; the pin's DC
    voltage is 1.2 V less the stand-in's 0.6 mA in the 0.2 ohm feed."""
    out = run("algem_bases.spice", CASE, tmp_path)
    assert run_dc.run_errors(out) == [], out[-2000:]
    got = run_dc.parse_values(out)
    exp = expected(CASE, VDD - 0.6e-3 * 0.2)
    assert set(got) == set(exp)
    for name, v in exp.items():
        assert got[name] == pytest.approx(v, rel=0.01, abs=0.05), name
    # hand values: 36 uV in phase at stage 1, 11.9 uV in quadrature at stage 2, VB 6000 uV
    assert got["dif1_re_uv"] == pytest.approx(36.0, rel=0.01)
    assert got["dif2_im_uv"] == pytest.approx(11.88, rel=0.01)
    assert got["vb_uv"] == pytest.approx(6000, rel=0.01)


def test_order_and_sign(tmp_path):
    """Swapping stage 1's and Qref's base ripples swaps the sign of dif1 (base minus Qref, not
    the reverse) and swaps inj1 with injq; stage 3's difference is positive (588 uV)."""
    swapped = dict(CASE, sb_a1=CASE["sb_aq"], sb_aq=CASE["sb_a1"])
    a = run_dc.parse_values(run("algem_bases.spice", CASE, tmp_path / "a"))
    b = run_dc.parse_values(run("algem_bases.spice", swapped, tmp_path / "b"))
    assert a["dif1_re_uv"] == pytest.approx(36.0, rel=0.01)
    assert b["dif1_re_uv"] == pytest.approx(-36.0, rel=0.01)
    assert b["inj1_uv"] == pytest.approx(a["injq_uv"], rel=0.01)
    assert b["injq_uv"] == pytest.approx(a["inj1_uv"], rel=0.01)
    assert a["dif3_re_uv"] == pytest.approx(1e4 * 1.19988 * 0.049, rel=0.01)
    assert math.isfinite(a["dif3_im_uv"]) and abs(a["dif3_im_uv"]) < 0.05


def test_missing_base_fails(tmp_path):
    """A macro without Qref's base node (xs3.xpa.qb) must not give a table: the run shows an
    error, or prints no value that the review could take."""
    text = open(os.path.join(CASES, "algem_bases.spice")).read()
    broken = text.replace("xq qb gnd vcc vb q bq", "xq qx gnd vcc vb q bq")
    assert broken != text
    (tmp_path / "broken.spice").write_text(broken)
    deck = build_deck("algem_bases.spice", CASE).replace(
        os.path.join(CASES, "algem_bases.spice"), str(tmp_path / "broken.spice"))
    out = run_text(deck, tmp_path / "run")
    bad = run_dc.run_errors(out)
    try:
        vals = run_dc.parse_values(out)
    except ValueError:
        vals = {}
    assert bad, out[-2000:]
    assert not {"dif1_re_uv", "injq_uv"} <= set(vals)
