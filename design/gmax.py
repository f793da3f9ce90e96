#!/usr/bin/env python3
"""Dual-peak Gmax embedding of Algem's three cores: simulate, solve, write.

For each core (npn13G2 Nx = 4, 6, 10 at Ic = Nx times design/bias.py's DENSITY, 1.5 mA per
unit; stage 3 as two Nx=5 halves in parallel, as cells/pa_out.spice draws it around Qref) this
script
 1. runs ngspice on the device with its emitter-return inductance, base feed, off switch and
    the core cell's wire loads (read from the cells: core1's and core2's `* wire` lines, the
    series resistances of stage 3's pins from layout/pa_out_routes.spice), at the stage's
    bias (Ic set by a
    secant search of the base voltage, Vce = the corner's VCC less the collector path's DC
    drop, self-heating on), at the five corners of signoff/algem.limits.toml, and writes its
    Y-parameters (1-299 GHz in 2 GHz steps) to build/gmax/coreK_CORNER.y, then reads them
    back through the one parser (design/yfile.py);
 2. sets the margin at fast_cold, where U is largest: target K_t (1.2 unless --kt), |A| = G,
    the larger root of G + 1/G = 2 U (K_t + 1) - 2 with U of the embedded core (the lossy
    lines break U's invariance, so U is taken at the solution itself, R2, R3, R4); the solve
    aims 1% above K_t (K_GUARD) so that the stage netlists, which agree with this script's
    embedding within 0.3% in K, hold K_t;
 3. for each C2 side of a sweep, with the full ABCD of models/tline.spice's lossy ladder for
    X1 and X3 (z0 30-90 ohm, up to 120 deg) and the kit's cap_cmim with its strap inductance
    for X2: first the lines with the least MAG shortfall at both peaks (against
    G (K_t - sqrt(K_t^2 - 1)), G from the device's own U) that keep K >= K_t across the band
    at fast_cold, then from there the lines that put A = Yeq21/Yeq12 at -G at both 125 and
    145 GHz, if any do (pure series reactances, X = Z0 sin(beta l), give starting points);
 4. takes the exact points as the family that both peaks allow or, when no side has one, says
    so and takes the sides whose least shortfall is within 0.1 dB of the best, printing the
    miss; within the family it picks the point where the simultaneous-conjugate load and the
    load-line power match (R_opt = (VCC - Vknee)/Ipk with the output susceptance resonated)
    lie closest on the Smith chart (50 ohm) at typical, mean over 125, 135 and 145 GHz,
    preferring among near-equal points (within 0.02 in |Gamma|) the one whose |A| is least
    sensitive to Cbc (R10);
 5. prints each core's K and MAG at every corner at 125, 135 and 145 GHz, MAG at slow_hot
    and d|A|/dCbc, and writes design/gmax_values.spice and doc/figures/gmax_curves.png.

Run here on the kit's npn13G2, no side gives an exact point for any core: the pure-reactance
curves ask X1 or X3 to fall with frequency (X(145)/X(125) about 0.85, against 145/125 for an
inductor and less than that only for a line past 90 deg), and the lines' shunt parts do not
make up for it. The script then prints the miss and writes the closest points.

With --networks the embedding's free element is spent on the networks instead (revision 2 of
the plan): candidates over C2 sides with X1 capped (cores 1 and 2) or X3 capped (stage 3),
each unconditionally stable by itself from 100 to 299 GHz at fast_cold; stage 3 keeps its
power-versus-gain criterion among the candidates within 0.5 dB of the best estimated output
gain (MAG3 plus match_out); cores 1 and 2 are the pair with the highest estimated gain from
RFIN to stage 3's input (MAG1 + MAG2 + match_in, match_12 and match_23, each fitted alone by
design/match.py's own network model between conjugate terminations at tt and slow_hot), least
over 125-145 GHz, summed over tt and slow_hot. Run here (about 7 min) it kept the dual-peak
points of its coarser sweep, with which the chain fit gave 1.0 dB less S21 at slow_hot and
2.4 dB less at tt than with the default's points, so it is off by default (doc/failures.rst).

The script reads as its steps, one module each: design/gmax_device.py (step 1, the device
runs and their Y files), design/gmax_solve.py (steps 2-4, the embedding of one core),
design/gmax_networks.py (--networks); this file reports and writes (step 5).

Usage:  python3 design/gmax.py                 simulate, solve, write
        python3 design/gmax.py --ydir build/gmax     solve from Y files already written
        python3 design/gmax.py --yfile F ... --out DIR   solve from given files, write in DIR
A missing or garbled Y file, a failed simulation or a refused target exits non-zero before
anything is written.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twoport as tp                                              # noqa: E402
from yfile import YFileError                                      # noqa: E402
# the device runs, the embedding and the networks, one module each
from gmax_device import *                                         # noqa: E402,F401,F403
from gmax_solve import *                                          # noqa: E402,F401,F403
from gmax_networks import *                                       # noqa: E402,F401,F403


# ---- report ---------------------------------------------------------------------------------

def db10(x):
    return 10 * np.log10(x)


def report_core(prob, res):
    pk = res["pick"]
    p, side = pk["p"], pk["side"]
    x1, x3 = (p[0], p[1]), (p[2], p[3])
    cd = prob.cd
    c2 = tp.cmim_capacitance(side)
    _, _, ropt = prob.metrics(p, side)
    rdc = x3[0] * np.deg2rad(x3[1]) / tp.TLINE_Q
    log(f"== {prob.core}: npn13G2 Nx={cd['nx']}, Ic {cd['nx'] * IREF * 1e3:g} mA, "
        f"le {cd['le'] * 1e12:.2f} pH, lx2 {cd['lx2'] * 1e12:.1f} pH")
    if res["exact"]:
        log(f"   exact: A = -G at both peaks at {MARGIN_CORNER} for C2 sides "
            f"{res['family'][0]['side'] * 1e6:.2f}-{res['family'][-1]['side'] * 1e6:.2f} um "
            f"({len(res['family'])} of the sweep)")
    else:
        ym = prob.embedded_margin(p, side)
        a = tp.ratio_a(ym)
        g = tp.target_gain(tp.mason_u(prob.ymargin), prob.kt)
        sf = prob.shortfall(p, side)
        log(f"   NO EXACT SOLUTION: no line pair (z0 {Z0_RANGE[0]:g}-{Z0_RANGE[1]:g} ohm, "
            f"{DEG_RANGE[0]:g}-{DEG_RANGE[1]:g} deg) and C2 side "
            f"({SIDE_RANGE[0] * 1e6:g}-{SIDE_RANGE[1] * 1e6:g} um) puts A at -G at both peaks")
        log(f"   closest point kept K >= {prob.kd:.3f} (K_t {prob.kt:g} and a {K_GUARD:.0%} "
            f"guard) at {MARGIN_CORNER} (least in band "
            f"{np.min(prob.k_band(p, side)):.3f}); miss at {MARGIN_CORNER}: "
            + "; ".join(f"{fq / 1e9:g} GHz |A| {db10(abs(a[i])):.2f} dB against G "
                        f"{db10(g[i]):.2f} dB, arg A {np.rad2deg(np.angle(a[i])):.1f} deg, MAG "
                        f"{sf[i]:.2f} dB short" for i, fq in enumerate(F_PEAKS)))
        log(f"   family: C2 sides {res['family'][0]['side'] * 1e6:.2f}-"
            f"{res['family'][-1]['side'] * 1e6:.2f} um within {FAMILY_TOL_DB} dB of the "
            f"least shortfall ({res['miss']:.2f} dB rms)")
    if res.get("by_networks"):
        log(f"   chosen with the networks ({res.get('capped', 'X1')} capped at "
            f"{pk['cap']:g} deg): MAG shortfall "
            f"{res['net_miss']:.2f} dB rms at {MARGIN_CORNER}, against the least "
            f"{res['miss']:.2f} dB")
    log(f"   X1 z0 {x1[0]:.2f} ohm {x1[1]:.2f} deg | X3 z0 {x3[0]:.2f} ohm {x3[1]:.2f} deg | "
        f"C2 side {side * 1e6:.3f} um ({c2 * 1e15:.2f} fF typ)")
    log(f"   match at tt: R_opt {ropt:.0f} ohm, |Gamma_sc - Gamma_pow| {pk['dist']:.3f} (mean "
        f"125/135/145); X3 DC drop {rdc * cd['nx'] * IREF * 1e3:.1f} mV")
    log(f"   {'corner':<10} {'f/GHz':>6} {'U/dB':>6} {'Gmax':>6} {'|A|/dB':>7} {'argA':>7} "
        f"{'K':>6} {'MAG/dB':>7}")
    table = {}
    for n in prob.corners:
        y = prob.yeq(n, x1, x3, side)
        ud = tp.mason_u(prob.y[n])
        k = tp.rollett_k(y)
        a = tp.ratio_a(y)
        for i, fq in enumerate(F_CHECK):
            mag = db10(tp.mag_of(abs(a[i]), k[i])) if k[i] >= 1 else np.nan
            table[(n, fq)] = (k[i], mag)
            magtxt = f"{mag:7.2f}" if k[i] >= 1 else "  (K<1)"
            log(f"   {n:<10} {fq / 1e9:6.0f} {db10(ud[i]):6.2f} "
                f"{db10(tp.gmax_of_u(ud[i])):6.2f} {db10(abs(a[i])):7.2f} "
                f"{np.rad2deg(np.angle(a[i])):7.1f} {k[i]:6.3f} {magtxt}")
    sh = [table[("slow_hot", fq)][1] for fq in F_CHECK]
    log(f"   MAG at slow_hot: " + ", ".join(f"{m:.2f} dB" for m in sh)
        + " at 125/135/145 GHz")
    cbc = -prob.y[MATCH_CORNER][:, 0, 1].imag / (2 * np.pi * prob.fc)
    for n in (MATCH_CORNER, "slow_hot", "fast_cold"):
        d = prob.dadc(n, p, side, prob.fp)
        log(f"   d|A|/dCbc at {n}: {d[0]:+.3f} dB/fF (125), {d[1]:+.3f} dB/fF (145); "
            f"2% of Cbc ({cbc[0] * 1e15:.1f} fF): {d[0] * 0.02 * cbc[0] * 1e15:+.3f}, "
            f"{d[1] * 0.02 * cbc[2] * 1e15:+.3f} dB")
    return table


# ---- outputs --------------------------------------------------------------------------------

def values_text(results, sources, kt, cmd):
    lines = ["* GENERATED by design/gmax.py: do not edit by hand; rerun it instead.",
             f"* Command: {cmd}",
             f"* From: Y-parameters of npn13G2 at each core's bias at the corners "
             f"{', '.join(DESIGN_CORNERS)}",
             f"*       ({sources}); margin K_t = {kt:g} at {MARGIN_CORNER}, peaks "
             f"{F_PEAKS[0] / 1e9:g} and {F_PEAKS[1] / 1e9:g} GHz.",
             "* Per core k (1, 2; 3 = the stage-3 core inside pa_out):",
             "*   corek_x1_z0, corek_x1_deg : X1 line (base side) z0 [ohm] and length "
             "[deg at 135 GHz], q = 20",
             "*   corek_x3_z0, corek_x3_deg : X3 line (collector side)",
             "*   corek_c2_side             : side of the square cap_cmim X2 [m]",
             "*   corek_le                  : emitter-return wire inductance [H]",
             "*   corek_lx2                 : wire inductance of the two straps to X2, in "
             "total [H]",
             f"* The bias the cores were characterised at (design/bias.py): {DENSITY * 1e3:g} mA "
             "per npn13G2 unit;",
             "* iref_nom is the reference current for it, Qref's units times the density [A] "
             "(benches/lib/sources.spice's irefsrc gives it by default)",
             f".param iref_nom={IREF_PIN:.6g}"]
    for k, (core, res) in enumerate(results.items(), start=1):
        p, side = res["pick"]["p"], res["pick"]["side"]
        cd = CORES[core]
        note = "" if res["exact"] else "  (no exact solution: closest point)"
        lines.append(f"* {core}: Nx={cd['nx']}{note}")
        lines.append(f".param core{k}_x1_z0={p[0]:.3f} core{k}_x1_deg={p[1]:.3f} "
                     f"core{k}_x3_z0={p[2]:.3f} core{k}_x3_deg={p[3]:.3f} "
                     f"core{k}_c2_side={side:.4e} core{k}_le={cd['le']:.4e} "
                     f"core{k}_lx2={cd['lx2']:.4e}")
    return "\n".join(lines) + "\n"


def plot_curves(path, probs, results):
    """X1 and X3 against X2 at both peaks (pure series reactances, the margin corner's G),
    the solved family with the full line model (its pi-equivalent series reactances), and
    the chosen point."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, len(probs), figsize=(8, 5), dpi=100, sharex="col")
    for j, (core, prob) in enumerate(probs.items()):
        res = results[core]
        pk = res["pick"]
        ym = prob.ymargin
        for i, fq in enumerate(F_PEAKS):
            ax = axes[i, j]
            g = tp.target_gain(tp.mason_u(ym[i]), prob.kt)
            x2grid = -np.geomspace(20, 2000, 300)
            for br, style in ((0, "-"), (1, "--")):
                pts = []
                for x2 in x2grid:
                    s = tp.solve_reactive(ym[i], g, x2)
                    pts.append(s[br] if len(s) == 2 else (np.nan, np.nan))
                pts = np.array(pts)
                ax.plot(x2grid, pts[:, 0], "C0" + style, lw=1,
                        label="X1" if br == 0 else None)
                ax.plot(x2grid, pts[:, 1], "C3" + style, lw=1,
                        label="X3" if br == 0 else None)
            fam = res["sweep"]
            if fam:
                x2f = [prob.z2(np.array([fq]), m["side"], MARGIN_CORNER)[0].imag for m in fam]
                b1 = [tp.tline_abcd(fq, m["p"][0], m["p"][1])[0, 0, 1].imag for m in fam]
                b3 = [tp.tline_abcd(fq, m["p"][2], m["p"][3])[0, 0, 1].imag for m in fam]
                ax.plot(x2f, b1, "C0:", lw=1.5)
                ax.plot(x2f, b3, "C3:", lw=1.5)
            x2c = prob.z2(np.array([fq]), pk["side"], MARGIN_CORNER)[0].imag
            ax.plot([x2c], [tp.tline_abcd(fq, pk["p"][0], pk["p"][1])[0, 0, 1].imag], "C0*",
                    ms=10)
            ax.plot([x2c], [tp.tline_abcd(fq, pk["p"][2], pk["p"][3])[0, 0, 1].imag], "C3*",
                    ms=10)
            ax.set_xscale("symlog", linthresh=10)
            ax.set_ylim(0, 250)
            ax.grid(True, lw=0.3)
            ax.tick_params(labelsize=7)
            if i == 0:
                ax.set_title(f"{core} (Nx={CORES[core]['nx']})", fontsize=9)
            else:
                ax.set_xlabel("X2 [ohm]", fontsize=8)
            if j == 0:
                ax.set_ylabel(f"{fq / 1e9:g} GHz: X [ohm]", fontsize=8)
    axes[0, 0].legend(fontsize=7, loc="upper left")
    kt = next(iter(probs.values())).kt
    fig.suptitle(f"Dual-peak Gmax embedding, {MARGIN_CORNER}, K_t = {kt:g}: "
                 "X1, X3 as pure series reactances for A = -G (solid, dashed: the two "
                 "branches);\nthe lossy ladders' series reactance along the solved sweep "
                 "(dotted) and at the chosen point (star)", fontsize=7)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    fig.savefig(path)
    plt.close(fig)


# ---- main -------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--ydir", type=Path, help="read coreK_CORNER.y from this folder "
                    "instead of simulating")
    ap.add_argument("--yfile", type=Path, action="append", help="read these Y files "
                    "(each names its core and corner) instead of simulating")
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "gmax",
                    help="where simulated Y files go (default build/gmax)")
    ap.add_argument("--out", type=Path, help="write gmax_values.spice and gmax_curves.png "
                    "here (default design/ and doc/figures/)")
    ap.add_argument("--kt", type=float, default=KT_MIN, help="target Rollett K at "
                    f"{MARGIN_CORNER} (default {KT_MIN})")
    ap.add_argument("--networks", action="store_true", help="choose cores 1 and 2 with the "
                    "networks and stage 3 among X3-capped candidates (choose_with_networks, "
                    "choose_core3); off by default: with the stability requirement above the "
                    "band it kept dual-peak points of a coarser sweep, which lost 1.0 dB "
                    "of S21 in the chain (doc/failures.rst)")
    ap.add_argument("--no-networks", action="store_true", help="the default; kept for the "
                    "tests")
    args = ap.parse_args(argv)
    t0 = time.process_time()
    w0 = time.time()

    try:
        tp.target_gain(10.0, args.kt)
    except tp.TargetError as exc:
        print(f"gmax: {exc}", file=sys.stderr)
        return 2
    if args.kt < KT_MIN:
        print(f"gmax: target K_t = {args.kt:g} is under the {KT_MIN} margin that R4 sets at "
              f"{MARGIN_CORNER}; refused", file=sys.stderr)
        return 2

    corners = load_corners()
    try:
        if args.yfile:
            paths, sources = args.yfile, "given Y files: " + ", ".join(
                p.name for p in args.yfile)
        elif args.ydir:
            paths = [args.ydir / f"{c}_{n}.y" for c in CORES for n in corners]
            sources = f"Y files in {args.ydir}"
        else:
            log(f"gmax: simulating {len(CORES)} cores at {len(corners)} corners (ngspice, "
                "one thread)")
            paths = list(simulate(corners, args.build).values())
            sources = (f"ngspice runs of this script, Y files "
                       f"{os.path.relpath(args.build, ROOT)}/coreK_CORNER.y")
        ysets = load_ysets(paths, corners)
    except YFileError as exc:
        print(f"gmax: error: {exc}", file=sys.stderr)
        return 2
    except (RuntimeError, subprocess.TimeoutExpired, FileNotFoundError) as exc:
        print(f"gmax: simulation failed: {exc}", file=sys.stderr)
        return 3

    probs, results = {}, {}
    for core in CORES:
        prob = CoreProblem(core, ysets, corners, args.kt)
        probs[core], results[core] = prob, design_core(prob)
    if args.networks and not args.no_networks:
        results = choose_core3(probs, ysets, results)
        results = choose_with_networks(probs, ysets, results)
    for core in CORES:
        report_core(probs[core], results[core])

    if args.out:
        vpath, ppath = args.out / "gmax_values.spice", args.out / "gmax_curves.png"
    else:
        vpath, ppath = ROOT / "design" / "gmax_values.spice", ROOT / "doc" / "figures" / \
            "gmax_curves.png"
    cmd = "python3 design/gmax.py" + ("" if argv is None and len(sys.argv) == 1
                                      else " " + " ".join(sys.argv[1:] if argv is None
                                                          else argv))
    text = values_text(results, sources, args.kt, cmd)
    vpath.parent.mkdir(parents=True, exist_ok=True)
    ppath.parent.mkdir(parents=True, exist_ok=True)
    plot_curves(ppath, probs, results)
    vpath.write_text(text)
    log(f"gmax: wrote {os.path.relpath(vpath, ROOT)} and {os.path.relpath(ppath, ROOT)}; "
        f"CPU {time.process_time() - t0:.1f} s here (ngspice runs not counted), wall "
        f"{time.time() - w0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
