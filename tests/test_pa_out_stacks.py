"""layout/pa_out_stacks.py: the kit's per-cut and per-square figures, the density rows, and
stage 3's series resistance from a drawing's cut counts (known answers worked by hand)."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load():
    spec = importlib.util.spec_from_file_location(
        "pa_out_stacks", os.path.join(ROOT, "layout", "pa_out_stacks.py"))
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def test_cut_and_sheet_resistance():
    st = load()
    assert st.r_cuts("V1", 9) == pytest.approx(1.0)           # 9 ohm a cut, 9 in parallel
    assert st.r_cuts("TV1", 2) == pytest.approx(1.1)
    assert st.r_line("TM1", 10.0, 2.0) == pytest.approx(0.09)   # 5 squares at 18 mohm
    assert st.r_stack({"V1": 9, "V2": 18}) == pytest.approx(1.5)


def test_density_rows_flag_over():
    st = load()
    st.ROWS.clear()
    st.cuts("a", "three Via1", 1.3, "V1", 3)      # 1.2 mA allowed: over
    st.line("b", "Metal2 1 um", 1.9, "M2", 1.0)   # 2 mA allowed: met
    st.line("c", "Metal1 0.3 um", 0.4, "M1", 0.3)  # narrow Metal1: 0.36 mA: over
    over = st.table()
    assert [r[0] for r in over] == ["a", "c"]


def test_stage3_known_answer():
    st = load()
    st.ROWS.clear()
    c = {"V1": 90, "V2": 90, "V3": 90, "V4": 90, "TV1": 22}     # 0.1 ohm a level, TV1 0.1
    d = {"STACKS": {"xq3a": (c, dict(c), {"V2": 90, "V3": 90, "V4": 90}), "xqref": ({"V1": 9}, {}, {})},
         "YC": 4.6, "YT": 1.9, "HALF_C": [0.0, 20.0], "QX": 10.0, "NXH": 5,
         "LAND": {"w": (-6.0, -4.0), "aq": (4.0, 6.0), "qb": (14.0, 16.0), "e": (24.0, 26.0)},
         "YE": 0.8, "YE3": 0.6, "LCUTS": {k: {"V2": 90, "V3": 90, "V4": 90} for k in "w aq qb e".split()},
         "ROW1": {"xq3a": 19}, "QE_CUTS": 8, "lines": []}
    res, unit, budget = st.stage3(d)
    bus = 0.018 * 10.0 / 2.7                       # the TopMetal1 bus, 10 um by 2.7 um
    assert res["pa3_rc"][0] == pytest.approx((0.5 + bus) / 2)
    assert res["pa3_rb"][0] == pytest.approx((0.5 + bus) / 2)
    assert unit["collector"] == pytest.approx(2.5)
    # emitter: the PCell's 40 Via1 (0.225) plus two ends of Metal2 (5 um by 1.6) against the
    # Via2 arrays and Metal3 (5 um by 1.2)
    r2, r3 = 0.088 * 5 / 1.6, 0.1 + 0.1 + 0.088 * 5 / 1.2
    end = 1 / (1 / r2 + 1 / r3)
    assert res["pa3_re"][0] == pytest.approx((0.225 + end / 2) / 2)
    assert budget == {"pa3_rb": 0.3, "pa3_rc": 0.3, "pa3_re": 0.1}
    assert any(ln.startswith(".param pa3_rb=") for ln in d["lines"])


def test_missing_figure_fails():
    st = load()
    with pytest.raises(KeyError):
        st.r_cuts("V9", 4)
    with pytest.raises(KeyError):
        st.stage3({"STACKS": {}})
