"""Tests of the wide-line space check and of pa_out's drawn metals under it."""
import importlib.util
import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# Load the module under test
def load():
    spec = importlib.util.spec_from_file_location(
        "wide_space", os.path.join(ROOT, "layout", "wide_space.py"))
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


WS = load()
M1, M2, M3 = (8, 0), (10, 0), (30, 0)


def gds(tmp_path, shapes, name="case"):
    """Write shapes [((layer, datatype), x1, y1, x2, y2) in um] into cell 'top' of a GDS file."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    for ld, x1, y1, x2, y2 in shapes:
        top.shapes(ly.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / f"{name}.gds")
    ly.write(path)
    return path


def count(tmp_path, shapes):
    return {k: len(v) for k, v in WS.check(gds(tmp_path, shapes), "top").items()}


def test_two_wide_lines_at_the_least_space_of_mn_b(tmp_path):
    # Space 0.21 um (Mn.b's least) over a 5 um run, both lines 2 um wide: one gap, at its centre
    at = WS.check(gds(tmp_path, [(M2, 0, 0, 5, 2), (M2, 0, 2.21, 5, 4.21)]), "top")
    assert at["M2.e"] == [(2.5, 2.105)]
    assert sum(len(v) for v in at.values()) == 1


def test_space_at_the_limit_passes(tmp_path):
    assert count(tmp_path, [(M2, 0, 0, 5, 2), (M2, 0, 2.24, 5, 4.24)])["M2.e"] == 0
    assert count(tmp_path, [(M2, 0, 0, 5, 2), (M2, 0, 2.23, 5, 4.23)])["M2.e"] == 1


def test_two_narrow_lines_pass(tmp_path):
    # 0.3 um lines: neither is wider than 0.39 um
    assert count(tmp_path, [(M2, 0, 0, 5, 0.3), (M2, 0, 0.51, 5, 0.81)])["M2.e"] == 0


def test_narrow_beside_wide_fails_in_either_order(tmp_path):
    assert count(tmp_path, [(M2, 0, 0, 5, 2), (M2, 0, 2.21, 5, 2.51)])["M2.e"] == 1
    assert count(tmp_path, [(M2, 0, 0, 5, 0.3), (M2, 0, 0.51, 5, 2.51)])["M2.e"] == 1


def test_run_of_one_micron_or_less_passes(tmp_path):
    # The lines overlap in x over 0.9 um, then 1.1 um
    assert count(tmp_path, [(M2, 0, 0, 5, 2), (M2, 4.1, 2.21, 9, 4.21)])["M2.e"] == 0
    assert count(tmp_path, [(M2, 0, 0, 5, 2), (M2, 3.9, 2.21, 9, 4.21)])["M2.e"] == 1


def test_notch_within_one_polygon_fails(tmp_path):
    # Two 2 um arms 0.21 um apart, joined by a bar: one polygon
    shapes = [(M2, 0, 0, 5, 2), (M2, 0, 2.21, 5, 4.21), (M2, 5, 0, 7, 4.21)]
    assert count(tmp_path, shapes)["M2.e"] == 1


def test_each_layer_its_own_rule(tmp_path):
    # Metal1's rule: 0.22 um beside a line wider than 0.3 um
    c = count(tmp_path, [(M1, 0, 0, 5, 0.5), (M1, 0, 0.71, 5, 1.21)])
    assert c["M1.e"] == 1 and c["M2.e"] == 0
    assert count(tmp_path, [(M1, 0, 0, 5, 0.5), (M1, 0, 0.72, 5, 1.22)])["M1.e"] == 0
    # A gap on Metal3 is Metal3's, and shapes on two layers do not face each other
    c = count(tmp_path, [(M3, 0, 0, 5, 2), (M3, 0, 2.21, 5, 4.21), (M2, 0, 2.21, 5, 4.21)])
    assert c["M3.e"] == 1 and c["M2.e"] == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        WS.check(str(tmp_path / "none.gds"), "top")


def test_garbled_file_fails(tmp_path):
    p = tmp_path / "garbled.gds"
    p.write_text("not a layout\n")
    with pytest.raises(RuntimeError):
        WS.check(str(p), "top")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError):
        WS.check(gds(tmp_path, [(M2, 0, 0, 5, 2)]), "pa_out")


def test_pa_out_drawn_metals_meet_the_wide_space_rules():
    """build/gds/pa_out.gds, which `make layout` writes: no gap on Metal1-5 (a missing file fails)."""
    found = WS.check(os.path.join(ROOT, "build", "gds", "pa_out.gds"), "pa_out")
    assert set(found) == {"M1.e", "M2.e", "M3.e", "M4.e", "M5.e"}
    assert {k: v for k, v in found.items() if v} == {}
