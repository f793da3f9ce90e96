"""Interstage bench tests."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import interstage  # noqa: E402

CHAIN = open(os.path.join(HERE, "cases", "interstage_chain.spice")).read()


def rhp_roots(num, den):
    """Zeros of 1 - N/D with a positive real part, from the polynomial D - N."""
    n = np.zeros(len(den)); n[len(den) - len(num):] = num
    return int(np.sum(np.roots(np.asarray(den) - n).real > 0))


def bandpass_loop(k, s):
    """L(s) = k (s/a)^2 / ((1 + s/a)^2 (1 + s/b)^3), a = 1 GHz, b = 50 GHz: small at DC and at 300 GHz."""
    a, b = 2 * math.pi * 1e9, 2 * math.pi * 50e9
    return k * (s / a) ** 2 / ((1 + s / a) ** 2 * (1 + s / b) ** 3)


def bandpass_poly(k):
    a, b = 2 * math.pi * 1e9, 2 * math.pi * 50e9
    den = np.polymul(np.polymul([1 / a, 1], [1 / a, 1]),
                     np.polymul(np.polymul([1 / b, 1], [1 / b, 1]), [1 / b, 1]))
    return [k / a ** 2, 0, 0], den


def sweep():
    return np.logspace(math.log10(interstage.F_LO), math.log10(interstage.F_HI), 351)


@pytest.mark.parametrize("k", [0.5, 3.0, 40.0])
def test_count_matches_the_roots(k):
    f = sweep()
    loop = bandpass_loop(k, 2j * math.pi * f)
    # P = 0 here (L's poles lie in the left half-plane), so the winding is -Z
    assert interstage.winding(f, loop) == -rhp_roots(*bandpass_poly(k))


def test_a_stable_and_an_unstable_loop_differ():
    f = sweep()
    stable = interstage.winding(f, bandpass_loop(0.5, 2j * math.pi * f))
    unstable = interstage.winding(f, bandpass_loop(40.0, 2j * math.pi * f))
    assert stable == 0 and unstable == -2


def test_poles_of_a_side_wind_the_other_way():
    # a side with a right half-plane pair of poles, D(s) = (s/a)^2 - 0.3 s/a + 1, and
    # L(s) = k (s/a) / (D(s) (1 + s/b)^2) with k = -1: the feedback moves 1 - L's zeros into
    # the left half-plane (counted by np.roots), so the winding is P - Z = 2 - 0, counter-clockwise
    a, b = 2 * math.pi * 5e9, 2 * math.pi * 40e9
    f = sweep()
    s = 2j * math.pi * f
    k = -1.0
    loop = k * (s / a) / (((s / a) ** 2 - 0.3 * (s / a) + 1) * (1 + s / b) ** 2)
    den = np.polymul([1 / a ** 2, -0.3 / a, 1], np.polymul([1 / b, 1], [1 / b, 1]))
    zeros = rhp_roots([k / a, 0], den)
    assert zeros == 0
    assert interstage.winding(f, loop) == 2 - zeros


def test_open_end_is_undecided():
    f = sweep()
    loop = np.full(f.size, 1.5 + 0j)
    with pytest.raises(interstage.Undecided):
        interstage.winding(f, loop)


def test_coarse_sweep_is_undecided():
    f = np.logspace(8, math.log10(300e9), 6)
    loop = bandpass_loop(40.0, 2j * math.pi * f)
    with pytest.raises(interstage.Undecided):
        interstage.winding(f, loop)


def test_facing_impedances_known_split():
    # Za = 100, Zb = 25: the node sees 20 ohm; Ib = 20/25 = 0.8 A of the 1 A injected
    za, zb = interstage.facing_impedances([20.0], [0.8])
    assert za[0] == pytest.approx(100.0) and zb[0] == pytest.approx(25.0)
    # the other way round: the sides are not swapped
    za, zb = interstage.facing_impedances([20.0], [0.2])
    assert za[0] == pytest.approx(25.0) and zb[0] == pytest.approx(100.0)


def test_gamma_signs():
    assert interstage.gamma(50.0) == 0
    assert interstage.gamma(150.0) == pytest.approx(0.5)
    assert interstage.gamma(50.0 / 3) == pytest.approx(-0.5)


def test_chain_planes_and_cut():
    _, body = interstage.read_subckt(CHAIN, "algem")
    planes = interstage.chain_planes(body)
    assert [p[0] for p in planes] == ["s1i", "s1o", "s2i", "s2o", "s3i", "s3o"]
    assert planes[1] == ("s1o", "xs1", "xm12")
    cut = interstage.cut_algem(CHAIN, planes[4], "/root")
    assert ".include /root/circuit/stage1.spice" in cut
    assert ".subckt algem_cut rfin" in cut
    assert "xs3 s3i_cutr s3o" in cut                      # only the RFOUT side is moved
    assert "xm23 s2o s3i vccd" in cut
    assert "vprobe_cut s3i s3i_cutr dc 0" in cut and "iinj_cut 0 s3i dc 0 ac 1" in cut


def test_chain_with_a_missing_block_fails():
    text = CHAIN.replace("xm23 s2o s3i vccd gnd match_23\n", "")
    _, body = interstage.read_subckt(text, "algem")
    with pytest.raises(ValueError, match="match_23"):
        interstage.chain_planes(body)


def test_garbled_and_missing_data_fail(tmp_path):
    with pytest.raises(interstage.Undecided):
        interstage.read_wrdata(str(tmp_path / "none.dat"))
    bad = tmp_path / "bad.dat"
    bad.write_text("1e8 1 2 1e8 3 4\n2e8 1 x 2e8 3 4\n")
    with pytest.raises(interstage.Undecided):
        interstage.read_wrdata(str(bad))
    short = tmp_path / "short.dat"
    short.write_text("1e8 1 2 1e8 3\n")
    with pytest.raises(interstage.Undecided):
        interstage.read_wrdata(str(short))


def test_outside_signoff_exits_nonzero():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "interstage.py")],
                       capture_output=True, text=True, env=env)
    assert r.returncode != 0 and "=" not in r.stdout
