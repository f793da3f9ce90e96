"""Gmax cores chosen with their networks."""

# design/gmax.py --networks: cores 1 and 2 with their networks, stage 3 among X3-capped
# candidates. Off by default: doc/failures.rst says why.
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twoport as tp                                              # noqa: E402
from gmax_solve import *                                          # noqa: E402,F401,F403

# ---- cores 1 and 2: the point chosen with the networks ----------------------------------------
# Cores 1 and 2 face interstage networks at both ports (match_in, match_12, match_23), so their
# point is chosen with those networks: the third element's freedom sets each core's port
# impedances, and a long X1 or a core near K = 1 gives ports of high Q (and impedances that
# swing across the band), which Q = 20 lines match only with loss. Stage 3 keeps its
# power-versus-gain criterion (pick_point) at its output.
NET_CORES = ("core1", "core2")
NET_F = (125e9, 129e9, 135e9, 141e9, 145e9)     # rows of the Y files across the band
X1_CAPS = (120.0, 100.0, 80.0, 65.0, 50.0, 35.0)  # longest X1 of each candidate sweep, deg
NET_SIDES = 8                   # C2 sides per sweep (SIDE_RANGE, geometric)
NET_FAMILY_DB = 2.0             # candidates: MAG shortfall within this of the least
NET_FIT = {"nstarts": 3, "maxfev": 1500}    # network fits while searching
OUT_TOL_DB = 0.5                # stage 3: candidates within this of the best output gain
KOUT_MIN = 1.0                  # at the margin corner (K > 1 and |Delta| < 1)
TOP_PAIRS = 5                   # cores 1 and 2: pairs of the best of each, with match_12


def mag_db(s):
    """MAG [dB] of S (n, 2, 2); nan where K < 1."""
    d = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(d) ** 2) / \
        (2 * abs(s[:, 0, 1] * s[:, 1, 0]))
    with np.errstate(invalid="ignore"):
        return np.where(k >= 1, 10 * np.log10(abs(s[:, 1, 0] / s[:, 0, 1]) *
                                               (k - np.sqrt(np.maximum(k * k - 1, 0)))), np.nan)


def stage_s(prob, ysets, corner, p, side):
    """S (50 ohm) of the embedded core at NET_F at a corner."""
    f = np.array(NET_F)
    y = tp.embed(ysets[(prob.core, corner)].at(NET_F), f, (p[0], p[1]), (p[2], p[3]),
                 prob.z2(f, side, corner))
    return y_to_s(y)


def candidates(prob, line="x1"):
    """Closest points (least MAG shortfall, K >= K_t at the margin corner) over C2 sides and
    caps on the length of X1 (line "x1") or X3 ("x3"); those within NET_FAMILY_DB of the
    least shortfall."""
    out = []
    for cap in X1_CAPS:
        setattr(prob, line + "_max", cap)
        prev = None
        for s in np.geomspace(SIDE_RANGE[0], SIDE_RANGE[1], NET_SIDES):
            starts = ([prev] if prev is not None else []) + prob.starts(s)
            sol = prob.solve_closest(s, starts)
            if sol is None:
                continue
            prev = sol[0]
            kout, dout = prob.stable_out(sol[0], s)
            if kout > KOUT_MIN and dout < 1:
                out.append({"side": s, "p": sol[0], "miss": sol[1], "cap": cap,
                            "kout": kout})
    prob.x1_max = prob.x3_max = DEG_RANGE[1]
    if not out:
        raise RuntimeError(f"{prob.core}: no candidate keeps K >= {prob.kt} at "
                           f"{MARGIN_CORNER} in the band and K > {KOUT_MIN} above it")
    least = min(m["miss"] for m in out)
    return [m for m in out if m["miss"] <= least + NET_FAMILY_DB]


def choose_core3(probs, ysets, results, fit=None):
    """Stage 3's point: its power-versus-gain criterion (pick_point: the least distance between
    the simultaneous-conjugate load and the load-line match at tt), taken among candidates
    with X3 capped (a long X3 makes the output port of high Q) whose estimated output gain,
    MAG3 plus match_out's transducer gain from the conjugate termination to 50 ohm (fitted at
    tt and slow_hot at once), least over NET_F and summed over the two corners, is within
    OUT_TOL_DB of the best candidate's."""
    import match as mt
    fit = dict(NET_FIT, **(fit or {}))
    f = np.array(NET_F)
    prob = probs["core3"]
    corners = {n: prob.corners[n] for n in mt.NET_CORNERS}
    cands = candidates(prob, "x3")
    for m in cands:
        ends, mags = {}, {}
        for n in mt.NET_CORNERS:
            s = stage_s(prob, ysets, n, m["p"], m["side"])
            _, zl = mt.conjugate_terminations(s)
            ends[n] = (np.conj(zl), np.full(len(f), Z_REF, complex))
            mags[n] = mag_db(s)
        _, g = mt.fit_network_corners("mo", ends, f, corners, **fit)
        est = [mags[n] + g[n] for n in mt.NET_CORNERS]
        m["out_gain"] = float(sum(np.min(np.where(np.isfinite(e), e, -100.0)) for e in est))
    best = max(m["out_gain"] for m in cands)
    family = [m for m in cands if m["out_gain"] >= best - OUT_TOL_DB]
    pk = pick_point(prob, family)
    log(f"== core3 chosen by its power-versus-gain criterion among {len(family)} of "
        f"{len(cands)} candidates (X3 capped) within {OUT_TOL_DB} dB of the best estimated "
        f"output gain (MAG3 + match_out, least over 125-145 GHz, tt + slow_hot: "
        f"{best:.2f} dB): X3 {pk['p'][3]:.0f} deg, C2 {pk['side'] * 1e6:.2f} um, "
        f"|Gamma_sc - Gamma_pow| {pk['dist']:.3f}, output gain {pk['out_gain']:.2f} dB")
    results["core3"] = dict(results["core3"], pick=pk, by_networks=True, net_miss=pk["miss"],
                            capped="X3")
    return results


def choose_with_networks(probs, ysets, results, fit=None):
    """The points of cores 1 and 2 chosen with the networks: for candidates of each, the
    estimated gain from RFIN to stage 3's input, MAG1 + MAG2 + the transducer gains of
    match_in, match_12 and match_23 between conjugate terminations (each network fitted by
    design/match.py's own model, at tt and slow_hot at once), least over NET_F; the sum of
    that least gain at tt and at slow_hot is maximised over the pairs of the TOP_PAIRS best
    candidates of each core with its outer network alone (core1 with match_in, core2 with
    match_23)."""
    import match as mt
    fit = dict(NET_FIT, **(fit or {}))
    f = np.array(NET_F)
    corners = {n: probs["core1"].corners[n] for n in mt.NET_CORNERS}
    cands = {c: candidates(probs[c]) for c in NET_CORES}
    # stage 3's input: its conjugate termination, from its chosen point
    p3 = results["core3"]["pick"]
    zin3 = {}
    for n in mt.NET_CORNERS:
        zs, _ = mt.conjugate_terminations(stage_s(probs["core3"], ysets, n, p3["p"],
                                                  p3["side"]))
        zin3[n] = np.conj(zs)
    info = {}
    for c in NET_CORES:
        for i, m in enumerate(cands[c]):
            d = {}
            for n in mt.NET_CORNERS:
                s = stage_s(probs[c], ysets, n, m["p"], m["side"])
                zs, zl = mt.conjugate_terminations(s)
                d[n] = (mag_db(s), np.conj(zs), np.conj(zl))
            info[(c, i)] = d
    z50 = np.full(len(f), Z_REF, complex)
    memo = {}

    def net(m, key, ends):
        if key not in memo:
            memo[key] = mt.fit_network_corners(m, ends, f, corners, **fit)
        return memo[key]

    def score(i1, i2):
        a, b = info[("core1", i1)], info[("core2", i2)]
        gi = net("mi", ("mi", i1), {n: (z50, a[n][1]) for n in mt.NET_CORNERS})[1]
        g12 = net("m12", ("m12", i1, i2), {n: (a[n][2], b[n][1]) for n in mt.NET_CORNERS})[1]
        g23 = net("m23", ("m23", i2), {n: (b[n][2], zin3[n]) for n in mt.NET_CORNERS})[1]
        tot = 0.0
        per = {}
        for n in mt.NET_CORNERS:
            g = a[n][0] + b[n][0] + gi[n] + g12[n] + g23[n]
            g = np.where(np.isfinite(g), g, -100.0)
            per[n] = (float(np.min(g)), float(np.min(gi[n])), float(np.min(g12[n])),
                      float(np.min(g23[n])))
            tot += float(np.min(g))
        return tot, per

    def best_start(c):
        return int(np.argmin([m["miss"] for m in cands[c]]))

    def least(parts):
        """Sum over the corners of the least over NET_F of the sum of parts[corner]."""
        tot = 0.0
        for n in mt.NET_CORNERS:
            g = sum(x[n] for x in parts)
            tot += float(np.min(np.where(np.isfinite(g), g, -100.0)))
        return tot

    # each core alone with its outer network first (core1 with match_in, core2 with
    # match_23), then every pair of the TOP_PAIRS best of each with match_12 between them
    s1 = [least([{n: info[("core1", i)][n][0] for n in mt.NET_CORNERS},
                 net("mi", ("mi", i), {n: (z50, info[("core1", i)][n][1])
                                       for n in mt.NET_CORNERS})[1]])
          for i in range(len(cands["core1"]))]
    s2 = [least([{n: info[("core2", i)][n][0] for n in mt.NET_CORNERS},
                 net("m23", ("m23", i), {n: (info[("core2", i)][n][2], zin3[n])
                                         for n in mt.NET_CORNERS})[1]])
          for i in range(len(cands["core2"]))]
    top1 = sorted(range(len(s1)), key=lambda i: -s1[i])[:TOP_PAIRS]
    top2 = sorted(range(len(s2)), key=lambda i: -s2[i])[:TOP_PAIRS]
    pairs = {(a, b): score(a, b)[0] for a in top1 for b in top2}
    i1, i2 = max(pairs, key=pairs.get)
    first = score(best_start("core1"), best_start("core2"))
    final = score(i1, i2)
    log(f"== cores 1 and 2 chosen with the networks ({len(cands['core1'])} and "
        f"{len(cands['core2'])} candidates, {len(memo)} network fits): estimated least gain "
        "RFIN to stage 3's input (MAG1 + MAG2 + match_in, match_12, match_23 between "
        "conjugate terminations), 125-145 GHz")
    for label, sc, (j1, j2) in (("least-shortfall points", first,
                                 (best_start("core1"), best_start("core2"))),
                                ("chosen points", final, (i1, i2))):
        txt = "; ".join(f"{n} {v[0]:.2f} dB (networks {v[1]:.2f}, {v[2]:.2f}, {v[3]:.2f})"
                        for n, v in sc[1].items())
        m1, m2 = cands["core1"][j1], cands["core2"][j2]
        log(f"   {label}: {txt}; core1 X1 {m1['p'][1]:.0f} deg C2 {m1['side'] * 1e6:.2f} um, "
            f"core2 X1 {m2['p'][1]:.0f} deg C2 {m2['side'] * 1e6:.2f} um")
    for c, i in (("core1", i1), ("core2", i2)):
        pk = dict(cands[c][i])
        pk["dist"], pk["sens"], _ = probs[c].metrics(pk["p"], pk["side"])
        results[c] = dict(results[c], pick=pk, by_networks=True, net_miss=pk["miss"])
    return results
