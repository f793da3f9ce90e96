"""Review runner tests."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "review"))
import run_dc  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "run_dc")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_values_known_answer():
    v = run_dc.parse_values(read("ok.log"))
    assert v == {"qref_vce": 1.07, "qref_ib_ua": -0.0025}   # the sign is kept


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        run_dc.parse_values("qref_vce = 1.0.7\n")


def test_log_without_values_fails():
    with pytest.raises(ValueError):
        run_dc.parse_values("Circuit: * review run\nNote: done\n")


def test_failed_run_is_seen():
    bad = run_dc.run_errors(read("bad.log"))
    assert len(bad) == 2 and "Transient op" in bad[0] and bad[1].startswith("Error")
    assert run_dc.run_errors(read("ok.log")) == []


def test_corner_header_names_every_kit_corner():
    corners, includes, cells = run_dc.load_config("tests/cases/run_dc/config.toml", ROOT)
    assert [c["name"] for c in corners] == ["tt", "slow_hot"]
    assert includes == ["tests/cases/run_dc/inc_a.spice"]
    assert cells == ["tests/cases/run_dc/cella.spice"]
    hot = "\n".join(run_dc.corner_header(corners[1], "/kit"))
    for want in ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs",
                 "cornerCAP.lib cap_wcs", "cornerHBT.lib hbt_wcs", "cornerDIO.lib dio_ss",
                 ".temp 85", ".param vdd=1.1", ".param vddio=3.0"):
        assert want in hot
    typ = "\n".join(run_dc.corner_header(corners[0], "/kit"))
    assert "res_typ" in typ and "hbt_typ" in typ and ".temp 27" in typ and "vddio=3.3" in typ


def test_corner_without_process_fails():
    with pytest.raises(KeyError):
        run_dc.corner_header({"name": "x", "vdd": 1.2, "temp": 27}, "/kit")


def test_includes_are_inlined_in_order():
    lines = run_dc.inline("tests/cases/run_dc/inc_a.spice", ROOT)
    text = "\n".join(lines)
    assert ".param b_here=2" in text and ".param a_here=1" in text
    assert text.index("b_here") < text.index("a_here")
    assert not any(l.strip().lower().startswith(".include") for l in lines)


def test_missing_include_fails(tmp_path):
    (tmp_path / "d.sp").write_text("t\n.include nothing/here.spice\n")
    with pytest.raises(FileNotFoundError):
        run_dc.inline("d.sp", str(tmp_path))


def test_self_include_fails():
    with pytest.raises(ValueError):
        run_dc.inline("tests/cases/run_dc/self.spice", ROOT)


def test_deck_is_built_header_cells_body():
    corners, includes, cells = run_dc.load_config("tests/cases/run_dc/config.toml", ROOT)
    deck = run_dc.build_deck("tests/cases/run_dc/deck.sp", corners[0], includes, cells,
                             ROOT, "/kit").splitlines()
    assert deck[0] == "review test deck"
    i_lib = deck.index(".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ")
    i_cell = deck.index(".subckt cella a b")
    i_body = deck.index("x1 n1 0 cella")
    assert i_lib < i_cell < i_body


def test_checks_and_sign():
    assert run_dc.check("qref_vce", 1.45) is True
    assert run_dc.check("qref_vce", 1.55) is False
    assert run_dc.check("qref_ib_ua", 1.7) is True
    assert run_dc.check("qref_ib_ua", -1.7) is False       # a swapped sign misses
    assert run_dc.check("x_margin", -0.1) is False
    assert run_dc.check("not_checked", 5.0) is None


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order(order):
    vals = {"a": 1.2, "b": 1.4}
    have = {k: vals[k] for k in order}
    assert run_dc.worst("qref_vce", have) == ("b", 1.4)     # at most: the largest
    assert run_dc.worst("x_margin", have) == ("a", 1.2)     # at least: the smallest


def test_table_marks_a_miss():
    text = run_dc.table({"tt": {"qref_vce": 1.1}, "hot": {"qref_vce": 1.7}}, ["tt", "hot"])
    row = [l for l in text.splitlines() if l.startswith("qref_vce")][0]
    assert "hot 1.7 MISS" in row


def test_missing_deck_exits_nonzero(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert run_dc.main(["--config", "tests/cases/run_dc/config.toml", "--root", ROOT,
                        "tests/cases/run_dc/none.sp"]) == 2


def test_no_kit_exits_nonzero(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run_dc.main(["--config", "tests/cases/run_dc/config.toml", "--root", ROOT]) == 2
