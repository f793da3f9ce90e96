"""Rail-step envelope tests."""
import math
import os
import sys

import numpy as np
import pytest

# Stand synthetic runs for railstep.txt: a 135 GHz tone stepping by a known ratio with a
# 1 ns ramp at 60 ns while vs steps 100 mV, and back at 160 ns, on an uneven 0.3 ps grid.
# tests/cases/railstep/ holds a garbled table and one without the EMF's column.
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "railstep")
sys.path.insert(0, os.path.join(ROOT, "review"))
import railstep  # noqa: E402

F = 135e9


def ramp(t, t0, a, b):
    """a before t0, b after t0 + 1 ns, linear between."""
    x = np.clip((t - t0) / 1e-9, 0, 1)
    return a + (b - a) * x


def synth(step1_db, step2_db=None, t_end=260e-9, vdd=1.2, dv=-0.1, gain_db=20.0):
    """time, vo, ve, vs: the output's gain steps by step1_db at 60 ns and by step2_db at 160 ns
    (back to where it was when step2_db is None)."""
    if step2_db is None:
        step2_db = -step1_db
    rng = np.random.default_rng(1)
    dts = rng.uniform(0.2e-12, 0.4e-12, int((t_end - 40e-9) / 0.3e-12) + 10)
    t = 40e-9 + np.concatenate(([0.0], np.cumsum(dts)))
    t = t[t <= t_end]
    ae = 0.02
    # G = 20 log10(Ao / Ae) + 6.02 dB
    ao0 = ae * 10 ** ((gain_db - 10 * math.log10(4)) / 20)
    g = ramp(t, 60e-9, 0.0, step1_db) + ramp(t, 160e-9, 0.0, step2_db)
    ao = ao0 * 10 ** (g / 20)
    vo = ao * np.sin(2 * math.pi * F * t + 0.7)
    ve = ae * np.sin(2 * math.pi * F * t)
    vs = ramp(t, 60e-9, vdd, vdd + dv) + ramp(t, 160e-9, 0.0, -dv)
    return t, vo, ve, vs


def figures(t, vo, ve, vs):
    tk, g = railstep.gain_db(t, vo, ve)
    return railstep.step_figures(tk, g, railstep.edges(t, vs), tk[-1])


def test_steady_gain_reads_exactly():
    t, vo, ve, vs = synth(0.0)
    tk, g = railstep.gain_db(t, vo, ve)
    # linear resampling of a 0.2-0.4 ps grid: a few thousandths of a dB
    assert np.max(np.abs(g - 20.0)) < 0.03


def test_one_db_step_down_and_back():
    res = figures(*synth(-1.0))
    (gb1, ga1, dev1, ts1), (gb2, ga2, dev2, ts2) = res
    assert abs(gb1 - 20.0) < 0.02 and abs(ga1 - 19.0) < 0.02
    # the step reads 1 dB, with the sign of the change
    assert abs((ga1 - gb1) - (-1.0)) < 0.05
    assert abs((ga2 - gb2) - 1.0) < 0.05
    assert abs(dev1 - 1.0) < 0.05 and abs(dev2 - 1.0) < 0.05
    # the 1 ns ramp (and the one-period window) settle within 0.1 dB in about 1 ns
    assert 0.5e-9 < ts1 < 1.5e-9


def test_step_up_reads_the_other_sign():
    (gb1, ga1, _, _), _ = figures(*synth(+1.0))
    assert abs((ga1 - gb1) - 1.0) < 0.05


def test_edges_found_both_ways():
    t, vo, ve, vs = synth(-1.0)
    e = railstep.edges(t, vs)
    assert abs(e[0] - 60e-9) < 0.1e-9 and abs(e[1] - 160e-9) < 0.1e-9
    t, vo, ve, vs = synth(-1.0, dv=+0.1, vdd=1.1)
    e = railstep.edges(t, vs)
    assert abs(e[0] - 60e-9) < 0.1e-9 and abs(e[1] - 160e-9) < 0.1e-9


def test_unsettled_gain_fails():
    # the gain drifts by 0.5 dB over the run's last 30 ns: not settled
    t, vo, ve, vs = synth(-1.0)
    drift = np.clip((t - 230e-9) / 30e-9, 0, 1) * 0.5
    with pytest.raises(railstep.BenchError):
        figures(t, vo * 10 ** (drift / 20), ve, vs)


def test_one_edge_only_fails():
    t, vo, ve, vs = synth(-1.0)
    vs = np.where(t > 100e-9, vs[np.searchsorted(t, 100e-9)], vs)
    with pytest.raises(railstep.BenchError):
        railstep.edges(t, vs)


@pytest.mark.parametrize("name", ["garbled.txt", "no_emf.txt", "absent.txt"])
def test_bad_table_fails(name):
    with pytest.raises(railstep.BenchError):
        railstep.read_table(os.path.join(CASES, name))


def test_table_round_trip(tmp_path):
    t, vo, ve, vs = synth(-1.0)
    p = tmp_path / "railstep.txt"
    np.savetxt(p, np.column_stack([t, vo, ve, vs]), header="time vo ve vs", comments=" ")
    cols = railstep.read_table(str(p))
    assert np.allclose(cols[1], vo)


def test_main_names_the_steps(tmp_path, monkeypatch, capsys):
    # VCC down 100 mV at 60 ns (the gain falls 1 dB) and back at 160 ns
    t, vo, ve, vs = synth(-1.0)
    np.savetxt(tmp_path / "railstep.txt", np.column_stack([t, vo, ve, vs]),
               header="time vo ve vs", comments=" ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert railstep.main() == 0
    figs = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)
    assert abs(float(figs["gain_before_down_db"]) - 20.0) < 0.05
    assert abs(float(figs["gain_after_down_db"]) - 19.0) < 0.05
    assert abs(float(figs["gain_static_db"]) - 1.0) < 0.05
    assert float(figs["gain_settle_ns"]) < 1.5


def test_main_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert railstep.main() == 1
