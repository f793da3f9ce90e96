"""Tests of pa_out's figures, density rows and series resistance."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# Load the module under test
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


def drawing(c=None):
    """A drawing's figures with round numbers: 90 cuts a Via1-4 array (0.1 ohm), 22 TopVia1."""
    c = c or {"V1": 90, "V2": 90, "V3": 90, "V4": 90, "TV1": 22}
    return {"STACKS": {"xq3a": (c, dict(c), {"V2": 90, "V3": 90, "V4": 90}),
                       "xqref": ({"V1": 9}, {}, {"V2": 9})},
            "YC": 4.6, "YCB": 4.6, "YT": 1.9, "HALF_C": [0.0, 20.0], "QX": 10.0, "NXH": 5,
            "LAND": {"w": (-6.0, -4.0), "aq": (4.0, 6.0), "qb": (14.0, 16.0), "e": (24.0, 26.0)},
            "YE": 0.8, "YE3": 0.6, "YL": 5.4,
            "LCUTS": {k: {"V2": 90, "V3": 90, "V4": 90} for k in "w aq qb e".split()},
            "ROW1": {"xq3a": 19}, "QE": {"V2": 9, "len": 1.5, "w": 1.2},
            "BAR": {"h": 3.5, "cuts": {s: {"V1": 90, "V2": 90, "V3": 90, "V4": 90}
                                       for s in ("west", "middle", "east")}},
            "lines": []}


def test_stage3_known_answer():
    st = load()
    st.ROWS.clear()
    d = drawing()
    res, unit, budget = st.stage3(d)
    bus = 0.018 * 10.0 / 2.7                       # the TopMetal1 bus, 10 um by 2.7 um
    assert res["pa3_rc"][0] == pytest.approx((0.5 + bus) / 2)
    assert res["pa3_rb"][0] == pytest.approx((0.5 + bus) / 2)
    assert unit["collector"] == pytest.approx(2.5)
    # Work the emitter by hand
    # The PCell's 40 Via1 (0.225); each end's Metal2 (5 um by 1.6) beside the Via2 arrays and
    # the Metal3-5 ladder (strips 5 um by 1.2, 0.2 ohm of cuts a rung); then its landing, 4.6 um
    # of four metals 2 um wide (0.088 x 2.3 sq / 4).
    s = 0.088 * 5 / 1.2
    z4 = 1 / (1 / s + 1 / (0.2 + s))
    z3 = 1 / (1 / s + 1 / (0.2 + z4))
    r2, r3 = 0.088 * 5 / 1.6, 0.1 + z3 + 0.1
    end = 1 / (1 / r2 + 1 / r3) + 0.088 * 2.3 / 4
    assert res["pa3_re"][0] == pytest.approx((0.225 + end / 2) / 2)
    assert budget == {"pa3_rb": 0.3, "pa3_rc": 0.3, "pa3_re": 0.1}
    assert any(ln.startswith(".param pa3_rb=") for ln in d["lines"])
    assert ".param pa_tc1=0.00353" in d["lines"]


def test_base_bus_width_from_its_own_edge():
    """The base bus is YCB - YT wide, the collector's YC - YT: a base bus twice as wide halves
    the base's bus term and leaves the collector's."""
    st = load()
    d = drawing()
    d["YCB"] = 1.9 + 5.4
    r, _, _ = st.stage3_r(d)
    bus = 0.018 * 10.0 / 2.7
    assert r["pa3_rb"] == pytest.approx((0.5 + bus / 2) / 2)
    assert r["pa3_rc"] == pytest.approx((0.5 + bus) / 2)


def test_maximum_column():
    """At the specification's maximum a Via1-4 cut is 20 ohm (not 9) and TopVia1 4 (not 2.2):
    the base stack of 0.5 ohm at target (4 x 0.1 + 0.1) becomes 4 x 20/90 + 4/22."""
    st = load()
    r, _, _ = st.stage3_r(drawing(), "maximum")
    bus = 0.021 * 10.0 / 2.7
    assert r["pa3_rb"] == pytest.approx((4 * 20 / 90 + 4 / 22 + bus) / 2)
    d = drawing()
    st.stage3(d)
    mx = [ln for ln in d["lines"] if ln.startswith(".param pa3_rb_max=")]
    assert len(mx) == 1 and f"pa3_rb_max={r['pa3_rb']:.4f}" in mx[0]


def test_qref_emitter_path():
    """Qref's own emitter path: its 8 PCell Via1 (1.125), 9 Via2 (1.0) and 1.5 um of Metal3,
    1.2 um wide (0.11)."""
    st = load()
    _, _, r_q = st.stage3_r(drawing())
    assert r_q == pytest.approx(9 / 8 + 1.0 + 0.088 * 1.5 / 1.2)


def test_return_rows_listed_and_over_flagged():
    """Every segment of e3 and gnd is in the density table; a ground bar with too few cuts is
    flagged, on the west and east pieces (the middle one carries no half's return)."""
    st = load()
    st.ROWS.clear()
    st.stage3(drawing())
    paths = {r[0] for r in st.ROWS}
    assert any(p.startswith("e3: emitter landing") for p in paths)
    assert any(p.startswith("e3 to gnd: the seam") for p in paths)
    assert "gnd: the ground bar, a half to its end" in paths
    assert "e3: Qref emitter" in paths
    st.ROWS.clear()
    d = drawing()
    d["BAR"]["cuts"]["east"]["V4"] = 2
    d["BAR"]["cuts"]["middle"]["V4"] = 2
    st.stage3(d)
    over = [r for r in st.ROWS if r[2] > r[4]]
    assert [r[0] for r in over] == ["gnd: the ground bar, east piece"]


def test_missing_figure_fails():
    st = load()
    with pytest.raises(KeyError):
        st.r_cuts("V9", 4)
    with pytest.raises(KeyError):
        st.stage3({"STACKS": {}})


def route_params(text):
    """The generated include's .param values by name; a value that is not a plain number fails
    (design/gmax_device.py reads them as numbers)."""
    vals = {}
    for ln in text.splitlines():
        if ln.lower().startswith(".param"):
            for item in ln.split()[1:]:
                name, _, val = item.partition("=")
                vals[name] = float(val)
    return vals


def test_generated_include_holds_every_figure():
    """layout/pa_out_routes.spice (written by `make layout`): stage 3's paths at target and at
    the maximum (each maximum over its target), the TC1, the three branches' R and L, the
    return within its 3.5 pH budget."""
    path = os.path.join(ROOT, "layout", "pa_out_routes.spice")
    v = route_params(open(path).read())
    for k in ("pa3_rb", "pa3_rc", "pa3_re"):
        assert v[f"{k}_max"] > v[k] > 0
    assert v["pa_tc1"] == pytest.approx(3.53e-3)
    for k in ("pa_rdc", "pa_ldc", "pa_rcc", "pa_lcc", "pa_rvbd", "pa_lvbd"):
        assert v[k] > 0
    assert v["pa3_le"] + 0.048e-12 <= 3.5e-12
    assert v["pa_ldc"] < 50 * 0.8e-12            # the decoupling loop under about 50 um


def test_garbled_include_fails():
    with pytest.raises(ValueError):
        route_params(".param pa3_rb=0.2x pa3_rc=0.24")
