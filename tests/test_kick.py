"""Kick post-processing tests."""
import math
import os
import sys

import numpy as np
import pytest

# Build signals on the deck's kind of time axis (kicks at 30 ns, a run to 61 ns): an in-band
# ring that dies, a bias drift, and a slow mode that decays or grows.
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kick                                                     # noqa: E402

T = np.arange(0, 61e-9, 0.5e-12)
T0 = 30e-9                      # the kick


def after(t0=T0):
    return (T >= t0).astype(float)


def ring(f, tau, amp, t0=T0):
    """A ring started at t0 with e-folding time tau (negative: it grows)."""
    dt = np.maximum(T - t0, 0.0)
    return amp * after(t0) * np.sin(2 * math.pi * f * dt) * np.exp(-dt / tau)


def inband():
    """The in-band ring of the kick: 135 GHz, Q about 5 (tau 12 ps), 5 mV."""
    return ring(135e9, 12e-12, 5e-3)


def drift():
    """Bias and thermal drift: 0.3 mV settling with tau 20 ns, plus a slow ramp."""
    return 0.3e-3 * (1 - np.exp(-T / 20e-9)) + 2e3 * T * 1e-6


def write_dat(path, volts):
    cols = []
    for v in volts:
        cols += [T, v]
    np.savetxt(path, np.column_stack(cols))


def test_damped_ring_reads_stable():
    v = inband() + drift() + ring(20e9, 5e-9, 1e-4)
    r1, r2 = kick.ring_levels(T, v)
    # the slow mode decays by exp(-20 ns / 5 ns) between the window centres
    assert r2 / r1 == pytest.approx(math.exp(-20 / 5), rel=0.05)
    assert r2 / r1 < 1


def test_decaying_ring_with_slowly_growing_tone_reads_unstable():
    # the tone starts 30 dB under the in-band ring's 5 mV and grows with tau = 4.8 ns (a 20 GHz
    # mode of Q = -300): the early ring hides it, the late windows do not
    v = inband() + drift() + ring(20e9, -4.8e-9, 5e-3 * 10 ** (-30 / 20))
    r1, r2 = kick.ring_levels(T, v)
    assert r2 / r1 == pytest.approx(math.exp(20 / 4.8), rel=0.05)
    assert r2 / r1 > 1


def test_growth_by_two_reads_two():
    # grows by exactly 2 between the window centres (39 and 59 ns); a halving reads one half
    tau = 20e-9 / math.log(2)
    r1, r2 = kick.ring_levels(T, drift() + ring(3e9, -tau, 1e-6))
    assert r2 / r1 == pytest.approx(2.0, rel=0.03)
    r1, r2 = kick.ring_levels(T, drift() + ring(3e9, tau, 1e-6))
    assert r2 / r1 == pytest.approx(0.5, rel=0.03)


def test_drift_alone_is_taken_out():
    # a steady 3 GHz tone under a drift 300 times larger reads as steady (ratio 1)
    r1, r2 = kick.ring_levels(T, drift() + 1e-6 * np.sin(2 * math.pi * 3e9 * T))
    assert r2 / r1 == pytest.approx(1.0, abs=0.03)


def test_worst_node_in_both_orders():
    grow = drift() + ring(5e9, -20e-9, 1e-6)
    decay = drift() + ring(5e9, 10e-9, 1e-6)
    for order in (("a", "b"), ("b", "a")):
        volts = {order[0]: grow, order[1]: decay}
        worst, node, levels = kick.growth(T, volts)
        assert node == order[0]
        assert worst == pytest.approx(math.exp(20 / 20), rel=0.05)


def test_main_prints_growth(tmp_path, capsys):
    path = tmp_path / "kick.dat"
    volts = [drift() + ring(5e9, 10e-9, 1e-6 * (k + 1)) for k in range(len(kick.NODES))]
    volts[3] = drift() + ring(5e9, -30e-9, 1e-6)
    write_dat(path, volts)
    assert kick.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "largest ratio is at s2o" in out
    line = [l for l in out.splitlines() if l.startswith("growth = ")]
    assert len(line) == 1
    assert float(line[0].split("=")[1]) == pytest.approx(math.exp(20 / 30), rel=0.05)


def test_missing_file_fails(tmp_path, capsys):
    assert kick.main([str(tmp_path / "none.dat")]) == 1
    assert "growth" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "kick.dat"
    path.write_text("0 1e-3 0 x\n1e-12 2e-3 1e-12 3e-3\n")
    assert kick.main([str(path)]) == 1
    path.write_text("\n".join("%g %g" % (t, 0) for t in T[:100]))     # too few columns
    assert kick.main([str(path)]) == 1


def test_short_run_fails(tmp_path):
    path = tmp_path / "kick.dat"
    keep = T < 55e-9
    cols = []
    for _ in kick.NODES:
        cols += [T[keep], np.sin(2 * math.pi * 5e9 * T[keep])]
    np.savetxt(path, np.column_stack(cols))
    assert kick.main([str(path)]) == 1


def test_all_silent_is_undecided():
    # no node stands above the 1 nV floor: nothing can show growth, so no figure
    with pytest.raises(kick.KickError):
        kick.growth(T, {"a": np.zeros_like(T), "b": drift() + ring(5e9, -20e-9, 1e-14)})


def test_silent_node_is_left_out_in_both_orders():
    # a node under the floor in both windows (0.1 nV ring) is left out; a decaying node above
    # it sets the figure, whichever comes first
    silent = drift() + ring(5e9, 1e-6, 1e-10)
    decay = drift() + ring(5e9, 10e-9, 1e-5)
    for volts in ({"s": silent, "d": decay}, {"d": decay, "s": silent}):
        worst, node, _ = kick.growth(T, volts)
        assert node == "d"
        assert worst == pytest.approx(math.exp(-20 / 10), rel=0.05)


def test_growth_from_under_the_floor_is_seen():
    # a mode at 0.1 nV at 39 ns that grows with tau = 4 ns stands at 15 nV by 59 ns: the floor
    # (1 nV) stands in for its early level, so it reads 15 / 1 = about 15, not 1
    v = drift() + ring(5e9, -4e-9, 1e-10 * math.exp(-9 / 4))
    worst, node, levels = kick.growth(T, {"g": v})
    r1, r2 = levels["g"]
    assert r1 < kick.FLOOR < r2
    assert worst == pytest.approx(r2 / kick.FLOOR, rel=1e-9)
    assert worst > 10
