"""Mismatch review tests"""
import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "mismatch")
_spec = importlib.util.spec_from_file_location("review_mismatch",
                                               os.path.join(ROOT, "review", "mismatch.py"))
mm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mm)


def case(name):
    return open(os.path.join(CASES, name)).read()


# ---------------------------------------------------------------- the netlist
def test_instances_found_in_order_with_their_subcircuits():
    inst = mm.npn_instances(case("cells.spice"))
    assert [(s, n) for s, n, _ in inst] == [("core1", "xq"), ("pa_out", "X63"), ("", "XQTOP")]
    assert [mm.instance_key(s, n) for s, n, _ in inst] == ["core1_xq", "pa_out_x63", "xqtop"]


def test_with_area_edits_that_instance_alone():
    text = case("cells.spice")
    inst = mm.npn_instances(text)
    for _, _, i in inst:
        out = mm.with_area(text, i, 1.1)
        a, b = text.splitlines(), out.splitlines()
        changed = [k for k in range(len(a)) if a[k] != b[k]]
        assert changed == [i]
        assert b[i].split()[-1] == "qa=1.1" and "npn13G2_qa" in b[i].split()
        # Keep the instance's own nodes and parameters
        assert a[i].split()[:5] == b[i].split()[:5]
    # Refuse a line that is not an npn13G2 instance
    rb = [k for k, l in enumerate(text.splitlines()) if l.startswith("xrb1a")][0]
    with pytest.raises(mm.ReviewError):
        mm.with_area(text, rb, 1.1)


def test_area_subckt_gives_area_to_the_device():
    sub = mm.area_subckt(case("hbt_mod.lib"))
    lines = sub.splitlines()
    assert lines[0].split()[:2] == [".subckt", "npn13G2_qa"]
    assert lines[-1] == ".ends npn13G2_qa"
    assert [l for l in lines if l.startswith(".param")] == [".param Nx=1 dtemp=0 qa=1"]
    assert [l for l in lines if l.startswith("Qnpn13G2")][0].endswith("m=1 area=qa")


def test_area_subckt_refuses_the_mismatch_file_and_a_missing_one():
    with pytest.raises(mm.ReviewError):
        mm.area_subckt(case("hbt_mod_mismatch.lib"))
    with pytest.raises(mm.ReviewError):
        mm.area_subckt("* nothing here\n")


def test_hbt_library_follows_the_header_section():
    lib = os.path.join(CASES, "cornerHBT.lib")
    path, sec = mm.hbt_library(".temp 125\n.lib %s hbt_wcs\n" % lib)
    assert path == os.path.join(CASES, "hbt_mod.lib") and sec == "hbt_wcs"
    path, sec = mm.hbt_library(".lib %s hbt_wcs_mismatch\n" % lib)
    assert path == os.path.join(CASES, "hbt_mod_mismatch.lib")
    with pytest.raises(mm.ReviewError):
        mm.hbt_library(".lib %s hbt_typ\n" % lib)
    with pytest.raises(mm.ReviewError):
        mm.hbt_library(".temp 27\n")


# ---------------------------------------------------------------- a run's figures
F = np.arange(125e9, 145.5e9, 1e9)


def tilt(lo_db, hi_db, dip_db=0.0):
    """S21 whose dB falls linearly from lo_db at 125 GHz to hi_db at 145 GHz, with a dip of
    dip_db at 135 GHz."""
    db = lo_db + (hi_db - lo_db) * (F - F[0]) / (F[-1] - F[0])
    db[10] -= dip_db
    return 10 ** (db / 20) * np.exp(-1j * F / 1e10)


@pytest.mark.parametrize("lo, hi", [(11.0, 9.5), (9.5, 11.0)])
def test_edges_in_either_order(lo, hi):
    e = mm.edges(F, tilt(lo, hi))
    assert e["s21_125_db"] == pytest.approx(lo, abs=1e-9)
    assert e["s21_145_db"] == pytest.approx(hi, abs=1e-9)
    assert e["s21_edge_min_db"] == pytest.approx(9.5, abs=1e-9)
    assert e["s21_min_db"] == pytest.approx(9.5, abs=1e-9)


def test_edges_least_in_band_apart_from_the_edges():
    e = mm.edges(F, tilt(11.0, 10.0, dip_db=2.0))
    assert e["s21_edge_min_db"] == pytest.approx(10.0, abs=1e-9)
    assert e["s21_min_db"] == pytest.approx(10.5 - 2.0, abs=1e-9)


def test_edges_need_both_band_edges():
    with pytest.raises(mm.ReviewError):
        mm.edges(F[1:], tilt(11.0, 10.0)[1:])


def test_s21_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(mm.ReviewError):
        mm.s21_table(str(tmp_path / "absent.txt"))
    g = tmp_path / "g.txt"
    g.write_text("1.25e11 1.0 0.0\n1.26e11 oops 0.0\n")
    with pytest.raises(mm.ReviewError):
        mm.s21_table(str(g))
    g.write_text("1.25e11 1.0\n1.26e11 1.0\n")
    with pytest.raises(mm.ReviewError):
        mm.s21_table(str(g))
    g.write_text("1.25e11 3.0 4.0\n1.45e11 1.0 0.0\n")
    f, s = mm.s21_table(str(g))
    assert abs(s[0]) == pytest.approx(5.0)


def test_per_sigma_sign():
    # Read a larger area lowering the edge as negative
    assert mm.per_sigma(10.5, 9.5) == pytest.approx(-0.5)
    assert mm.per_sigma(9.5, 10.5) == pytest.approx(0.5)


# ---------------------------------------------------------------- the samples
def test_sample_stats_known_in_both_orders():
    vals = [(1, 10.5), (2, 9.5), (3, 10.0)]
    for v in (vals, vals[::-1]):
        st = mm.sample_stats(v, 10.29)
        assert st["count"] == 3 and st["mean"] == pytest.approx(10.0)
        assert st["sigma"] == pytest.approx(0.5)          # n - 1 in the denominator
        assert st["least"] == pytest.approx(9.5) and st["least_sample"] == 2
        assert st["least_less_nominal"] == pytest.approx(9.5 - 10.29)
        assert st["mean_less_nominal"] == pytest.approx(-0.29)
        assert st["under"] == 2


def test_sample_stats_refuse_too_few_or_not_finite():
    with pytest.raises(mm.ReviewError):
        mm.sample_stats([(1, 10.0)], 10.0)
    with pytest.raises(mm.ReviewError):
        mm.sample_stats([(1, 10.0), (2, math.nan)], 10.0)


def test_read_values_picks_the_row_and_corner():
    vals, nominal = mm.read_values(os.path.join(CASES, "values.csv"), "s21_edge_min_review",
                                   "slow_hot")
    assert vals == [(1, 10.5), (2, 9.5), (3, 10.0)] and nominal is None
    vals, _ = mm.read_values(os.path.join(CASES, "values.csv"), "s21_edge_min_review", "tt")
    assert vals == [(1, 17.0)]


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_columns.csv", "absent.csv"])
def test_read_values_garbled_or_missing_fails(name):
    with pytest.raises(mm.ReviewError):
        mm.read_values(os.path.join(CASES, name), "s21_edge_min_review", "slow_hot")


def test_summary_needs_a_nominal(capsys):
    path = os.path.join(CASES, "values.csv")
    assert mm.main(["summary", path]) == 1
    assert mm.main(["summary", path, "--nominal", "10.29"]) == 0
    out = capsys.readouterr().out
    assert "samples = 3" in out and "least_db = 9.5000" in out and "least_sample = 2" in out
    assert "under_10db = 1" in out


def test_benches_outside_signoff_fail(monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert mm.main(["edges"]) == 1
    assert mm.main(["area"]) == 1
    assert mm.main(["nothing"]) == 2
