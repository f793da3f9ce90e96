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

Usage:  python3 design/gmax.py                 simulate, solve, write
        python3 design/gmax.py --ydir build/gmax     solve from Y files already written
        python3 design/gmax.py --yfile F ... --out DIR   solve from given files, write in DIR
A missing or garbled Y file, a failed simulation or a refused target exits non-zero before
anything is written.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twoport as tp                                              # noqa: E402
from bias import DENSITY, IREF as IREF_PIN                       # noqa: E402
from yfile import YFileError, read_yfile, write_yfile             # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "algem.limits.toml"
DESIGN_CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
MARGIN_CORNER = "fast_cold"     # largest U: the margin is set here (R4)
MATCH_CORNER = "tt"             # the nominal point, where the match is chosen
F_PEAKS = (125e9, 145e9)
F_CHECK = (125e9, 135e9, 145e9)
KT_MIN = 1.2                    # R4: K_t >= 1.2 at fast_cold
K_GUARD = 0.01                  # the solve holds K 1% above K_t: this script's embedding and
                                # the stage netlists in ngspice agree within 0.3% in K
                                # (review/cores.py), and the netlists must hold K_t
Z0_RANGE = (30.0, 90.0)         # line impedance the layout can draw (TopMetal2 over Metal1)
DEG_RANGE = (1.0, 120.0)        # the 4-section ladder stays within 2.5% of a true line's
                                # ABCD up to 120 deg at 125-145 GHz
EXACT_TOL = 1e-7                # |A + G| / G below which a point meets A = -G
FAMILY_TOL_DB = 0.1             # no exact point: the family is the sides whose least MAG
                                # shortfall is within this of the best
PICK_TOL = 0.02                 # |Gamma| distance within which Cbc sensitivity decides
SIDE_RANGE = (1.5e-6, 14e-6)    # cap_cmim side: from above the kit minimum to a size that
                                # still fits between the two line ends
VKNEE = 0.525                   # V, npn13G2 knee at the density used: 0.39 V at 1.0 mA and
                                # 0.66 V at 2.0 mA per unit (architecture, revision 3), taken
                                # straight between them at 1.5 mA
IPK_FRACTION = 0.9              # class-A peak swing, a little under the quiescent current
PH_PER_UM = 0.8e-12             # route inductance rule, H per um

# The cores. Route lengths (until drawn) behind the wire inductances:
#   le:  emitter bar to the Metal1 ground plane through the via stack; core1 and core2 one
#        4 um strap; core3 (two Nx=5 halves) the drawn emitter bus, pa3_le of
#        layout/pa_out_routes.spice (circuit/stage3.spice puts the same at pa_out's e3 pin).
#   lx2: the two straps from X2's plates to the folded-back ends of X1 and X3, 8 um each.
# Wire loads inside the embedding, taken from where the netlists hold them (wire_loads):
#   cwb, cwc: base and collector wire capacitance (core1/core2: the cells' `* wire` lines;
#        stage 3 is extracted, these are the estimate of its drawn base and collector buses)
#   rwb, rwc, rwe: series resistance of the via stacks at base, collector and emitter
#        (core1/core2: the cells' `* wire` lines; stage 3: pa3_rb, pa3_rc, pa3_re of
#        layout/pa_out_routes.spice, which circuit/stage3.spice puts at pa_out's pins)
CELLS = ROOT / "cells"
ROUTES = ROOT / "layout" / "pa_out_routes.spice"
CORES = {
    "core1": {"nx": 4, "le": 4 * PH_PER_UM, "lx2": 16 * PH_PER_UM, "cell": "core1"},
    "core2": {"nx": 6, "le": 4 * PH_PER_UM, "lx2": 16 * PH_PER_UM, "cell": "core2"},
    "core3": {"nx": 10, "lx2": 16 * PH_PER_UM, "cwb": 1.2e-15, "cwc": 2.0e-15, "parts": 2,
              "routes": {"rwb": "pa3_rb", "rwc": "pa3_rc", "rwe": "pa3_re", "le": "pa3_le"}},
}
SPICE_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}
WIRE_NAMES = ("cwb", "cwc", "rwb", "rwc", "rwe")


def spice_number(text):
    """A SPICE number with its scale suffix ('1.5f', '0.75', '2meg'); ValueError otherwise."""
    t = text.strip().lower()
    for suf in sorted(SPICE_SUFFIX, key=len, reverse=True):
        if t.endswith(suf):
            return float(t[:-len(suf)]) * SPICE_SUFFIX[suf]
    return float(t)


def cell_wire_loads(path):
    """The `* wire` elements of a cell: every R or C line right under a comment that starts
    with '* wire', by name -> value [ohm or F]."""
    loads, prev = {}, ""
    for line in Path(path).read_text().splitlines():
        s = line.strip()
        if s and prev.startswith("* wire") and s[0].lower() in "rc":
            parts = s.split()
            if len(parts) < 4:
                raise RuntimeError(f"{path}: wire line '{s}' has no value")
            loads[parts[0].lower()] = spice_number(parts[3])
        prev = s
    return loads


def route_params(path=ROUTES):
    """The .param values of layout/pa_out_routes.spice, by name."""
    vals = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                name, _, val = item.partition("=")
                vals[name.lower()] = spice_number(val)
    return vals


def resolve_loads(cores, cells=CELLS, routes=ROUTES):
    """Each core's wire loads from where the netlists keep them: a cell's `* wire` lines or,
    for the drawn stage-3 core, the generated route include. A missing load is an error."""
    out = {}
    rp = None
    for core, cd in cores.items():
        cd = dict(cd)
        if "cell" in cd:
            wl = cell_wire_loads(Path(cells) / f"{cd['cell']}.spice")
            for name in WIRE_NAMES:
                if name not in wl:
                    raise RuntimeError(f"cells/{cd['cell']}.spice has no `* wire` line "
                                       f"{name} (design/gmax.py's device runs need it)")
                cd[name] = wl[name]
        for name, par in cd.get("routes", {}).items():
            if rp is None:
                rp = route_params(routes)
            if par not in rp:
                raise RuntimeError(f"{routes} has no .param {par}")
            cd[name] = rp[par]
        out[core] = cd
    return out


CORES = resolve_loads(CORES)
# parts: the device is drawn as this many equal npn13G2 instances in parallel (stage 3: two
# halves with Qref between them, cells/pa_out.spice); 1 unless given.
IREF = DENSITY                  # A per Nx unit (mirror ratio; design/bias.py)
# DC drop from the VCC pin to each collector: X3 (z0 theta / q, about 1 ohm at 60 ohm and
# 20 deg) and the collector-feed stub of the next match (about 0.5 ohm), and the rail feed's
# 0.2 ohm carrying the whole 20 units' current.
R_COLLECTOR = 1.5
R_RAILFEED, I_TOTAL = 0.2, 20 * DENSITY
AC_SWEEP = (150, 1e9, 299e9)   # ngspice "ac lin" points, start, stop: 2 GHz steps (odd GHz),
                                # the band and the out-of-band stability check (100-300 GHz)


def log(msg=""):
    print(msg, flush=True)


# ---- corners --------------------------------------------------------------------------------

def load_corners(path=LIMITS):
    """The five design corners from the locked limits (process, vdd, temp, hbt/res/cap)."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SystemExit(f"gmax: cannot read the corners from {path}: {exc}")
    found = {}
    for c in data.get("corner", []):
        found[c["name"]] = {"process": c["process"], "vdd": float(c["vdd"]),
                            "temp": float(c["temp"]), "hbt": c.get("hbt", "typ"),
                            "res": c.get("res", "typ"), "cap": c.get("cap", "typ")}
    missing = [n for n in DESIGN_CORNERS if n not in found]
    if missing:
        raise SystemExit(f"gmax: {path} lacks the corners {missing}")
    return {n: found[n] for n in DESIGN_CORNERS}


# ---- simulation ----------------------------------------------------------------------------

def core_bias(core, corner):
    ic = CORES[core]["nx"] * IREF
    vce = corner["vdd"] - ic * R_COLLECTOR - R_RAILFEED * I_TOTAL
    return ic, vce


def characterisation_deck(cname, corner, models):
    """One ngspice deck for one corner: each core twice (port 1 driven, port 2 driven), the
    base voltage searched for Ic, then Y by AC; plus a tline and a cap_cmim to check the
    script's models of them against the kit and models/tline.spice."""
    p = corner
    lines = [f"gmax characterisation of the Algem cores at {cname}",
             f".lib {models}/cornerHBT.lib hbt_{p['hbt']}",
             f".lib {models}/cornerMOSlv.lib mos_{p['process']}",
             f".lib {models}/cornerRES.lib res_{p['res']}",
             f".lib {models}/cornerCAP.lib cap_{p['cap']}",
             f".include {ROOT}/models/tline.spice",
             f".temp {p['temp']:g}"]
    for k, (core, cd) in enumerate(CORES.items(), start=1):
        ic, vce = core_bias(core, corner)
        parts = cd.get("parts", 1)
        nxp = cd["nx"] // parts
        if nxp * parts != cd["nx"] or not 1 <= nxp <= 10:
            raise RuntimeError(f"{core}: Nx={cd['nx']} does not split into {parts} equal "
                               "npn13G2 instances of Nx 1-10")
        lines.append(f"* {core}: npn13G2 Nx={cd['nx']} as {parts} x Nx={nxp}, Ic "
                     f"{ic * 1e3:g} mA, Vce {vce:.4f} V; wire loads rwb {cd['rwb']:g}, rwc "
                     f"{cd['rwc']:g}, rwe {cd['rwe']:g} ohm, cwb {cd['cwb']:.3g}, cwc "
                     f"{cd['cwc']:.3g} F")
        lines.append(f"vbk{k} vb{k} 0 dc 0.9")
        lines.append(f"vcc{k} vc{k} 0 dc {vce:.6f}")
        for cp, (bsrc, csrc) in (("a", ("ac 1", "")), ("b", ("", "ac 1"))):
            # the device behind its via stacks' series resistance (rwb, rwc, rwe)
            lines += [f"vsb{k}{cp} b{k}{cp} vb{k} dc 0 {bsrc}",
                      f"vsc{k}{cp} c{k}{cp} vc{k} dc 0 {csrc}",
                      f"rwb{k}{cp} b{k}{cp} bi{k}{cp} {cd['rwb']:.6g}",
                      f"rwc{k}{cp} c{k}{cp} ci{k}{cp} {cd['rwc']:.6g}",
                      f"rwe{k}{cp} ei{k}{cp} e{k}{cp} {cd['rwe']:.6g}",
                      f"le{k}{cp} e{k}{cp} 0 {cd['le']:.6e}"]
            lines += [f"xq{k}{cp}{h} ci{k}{cp} bi{k}{cp} ei{k}{cp} 0 npn13G2 Nx={nxp}"
                      for h in "ab"[:parts]]
            lines += [f"xrb{k}{cp}{i} b{k}{cp} vb{k} 0 rppd w=0.5u l=38u b=0"
                      for i in range(cd["nx"])]
            # off switch, gate low (enabled); as/ad/ps/pd: the kit wrapper's own
            lines += [f"xm{k}{cp} b{k}{cp} 0 0 0 sg13_lv_nmos w=1u l=0.13u",
                      f"cwb{k}{cp} b{k}{cp} 0 {cd['cwb']:.4e}",
                      f"cwc{k}{cp} c{k}{cp} 0 {cd['cwc']:.4e}"]
    lines += ["* model checks: a 60 ohm 50 deg tline shorted at its far end, a 5 um cap_cmim",
              "vtla ta 0 dc 0 ac 1", "xtl ta tb tline z0=60 deg=50 q=20", "vtlb tb 0 dc 0",
              "vcm cm 0 dc 0 ac 1", "xcm cm 0 cap_cmim w=5u l=5u"]
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k, core in enumerate(CORES, start=1):
        ic, _ = core_bias(core, corner)
        ctl += [f"let v{k} = 0.9", f"let vp{k} = 0", f"let ep{k} = 0", f"let s{k} = 0.03",
                f"let e{k} = 1", f"let it{k} = {ic:.6e}"]
    ctl += ["let n = 0", "let worst = 1", "while n < 60",
            *[f"alter vbk{k} dc = v{k}" for k in range(1, len(CORES) + 1)],
            "op"]
    errs = []
    for k in range(1, len(CORES) + 1):
        ctl += [f"let e{k} = ln(-i(vsc{k}a) / it{k})",
                f"if n > 0 & abs(e{k} - ep{k}) > 1e-9",
                f"let s{k} = (v{k} - vp{k}) / (e{k} - ep{k})",
                "end",
                f"if s{k} < 0.005", f"let s{k} = 0.005", "end",
                f"if s{k} > 0.2", f"let s{k} = 0.2", "end",
                f"let vp{k} = v{k}", f"let ep{k} = e{k}",
                f"let dv{k} = -s{k} * e{k}",
                f"if dv{k} > 0.05", f"let dv{k} = 0.05", "end",
                f"if dv{k} < -0.05", f"let dv{k} = -0.05", "end",
                f"let v{k} = v{k} + dv{k}"]
        errs.append(f"abs(ep{k})")
    ctl += ["let worst = " + errs[0]]
    for e in errs[1:]:
        ctl += [f"if {e} > worst", f"let worst = {e}", "end"]
    ctl += ["if worst < 1e-6", "break", "end", "let n = n + 1", "end"]
    # the last op ran at vp (where ep was measured): report that point and run AC there
    for k in range(1, len(CORES) + 1):
        ctl += [f"alter vbk{k} dc = vp{k}"]
    ctl += ["op"]
    for k in range(1, len(CORES) + 1):
        ctl += [f"let ica = -i(vsc{k}a)", f"let icb = -i(vsc{k}b)", f"let ib = -i(vsb{k}b)",
                f"let dt = v(xq{k}aa.t)",
                f"echo \"GMAXOP {k} $&vp{k} $&ica $&icb $&ib $&dt $&worst $&n\""]
    ctl += [f"ac lin {AC_SWEEP[0]} {AC_SWEEP[1]:.6e} {AC_SWEEP[2]:.6e}"]
    for k in range(1, len(CORES) + 1):
        ctl += [f"let y11 = -i(vsb{k}a)", f"let y21 = -i(vsc{k}a)",
                f"let y12 = -i(vsb{k}b)", f"let y22 = -i(vsc{k}b)",
                f"wrdata y{k}.txt y11 y12 y21 y22"]
    ctl += ["let tl11 = -i(vtla)", "let tl21 = -i(vtlb)", "let cmy = -i(vcm)",
            "wrdata checks.txt tl11 tl21 cmy", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def read_wrdata(path, nvec):
    """Columns of an ngspice wrdata file of nvec complex vectors (singlescale, names row)."""
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    if a.shape[1] != 1 + 2 * nvec:
        raise RuntimeError(f"{path}: expected {1 + 2 * nvec} columns, got {a.shape[1]}")
    return a[:, 0], [a[:, 1 + 2 * i] + 1j * a[:, 2 + 2 * i] for i in range(nvec)]


def simulate_corner(cname, corner, workdir, outdir):
    """Run one corner's deck; write coreK_CORNER.y for each core; check the kit models."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    run = Path(workdir) / cname
    run.mkdir()
    shutil.copy(f"{pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / "deck.sp").write_text(characterisation_deck(cname, corner, models))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk, OMP_NUM_THREADS="1")
    res = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env,
                         capture_output=True, text=True, timeout=300)
    out = res.stdout + res.stderr
    ops = {}
    for line in out.splitlines():
        if line.startswith("GMAXOP"):
            parts = line.split()
            ops[int(parts[1])] = [float(x) for x in parts[2:]]
    errors = [ln for ln in out.splitlines() if ln.strip().lower().startswith("error")]
    if res.returncode != 0 or len(ops) != len(CORES) or errors:
        tail = "\n".join(out.splitlines()[-15:])
        raise RuntimeError(f"ngspice failed at {cname} (exit {res.returncode}):\n{tail}")
    written = {}
    for k, core in enumerate(CORES, start=1):
        vbe, ica, icb, ib, dtemp, worst, _ = ops[k]
        ic, vce = core_bias(core, corner)
        if abs(ica / ic - 1) > 1e-4 or abs(icb / ic - 1) > 1e-4:
            raise RuntimeError(f"{core} at {cname}: bias search missed, Ic = {ica:.4e} / "
                               f"{icb:.4e} A against {ic:.4e} A")
        f, (y11, y12, y21, y22) = read_wrdata(run / f"y{k}.txt", 4)
        y = np.empty((len(f), 2, 2), dtype=complex)
        y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1] = y11, y12, y21, y22
        meta = {"core": core, "corner": cname, "nx": CORES[core]["nx"], "ic_a": f"{ica:.6e}",
                "vce_v": f"{vce:.5f}", "temp_c": f"{corner['temp']:g}",
                "vbe_v": f"{vbe:.5f}", "ib_a": f"{ib:.5e}", "dtemp_k": f"{dtemp:.3f}",
                "le_h": f"{CORES[core]['le']:.4e}",
                "kit": f"hbt_{corner['hbt']} mos_{corner['process']} res_{corner['res']}",
                "source": "ngspice, design/gmax.py characterisation deck"}
        path = Path(outdir) / f"{core}_{cname}.y"
        write_yfile(path, meta, f, y)
        written[core] = path
    # check the script's line and capacitor models against ngspice at this corner
    f, (tl11, tl21, cmy) = read_wrdata(run / "checks.txt", 3)
    ytl = tp.abcd_to_y(tp.tline_abcd(f, 60.0, 50.0))
    ycm = 1.0 / (tp.CMIM_RS + 1.0 / (2j * np.pi * f * tp.cmim_capacitance(
        5e-6, corner["cap"], corner["temp"])))
    for name, sim, mod in (("tline Y11", tl11, ytl[:, 0, 0]), ("tline Y21", tl21, ytl[:, 1, 0]),
                           ("cap_cmim Y", cmy, ycm)):
        err = np.max(np.abs(sim / mod - 1))
        if err > 2e-3:
            raise RuntimeError(f"{cname}: the script's {name} is {err:.2%} off ngspice's")
    return written


def simulate(corners, outdir):
    outdir.mkdir(parents=True, exist_ok=True)
    paths = {}
    with tempfile.TemporaryDirectory(prefix="algem-gmax-") as work:
        for cname, corner in corners.items():
            for core, path in simulate_corner(cname, corner, work, outdir).items():
                paths[(core, cname)] = path
    return paths


# ---- reading ----------------------------------------------------------------------------------

def load_ysets(paths, corners):
    """Read every (core, corner) Y file through the parser; all must be there."""
    sets = {}
    for path in paths:
        ys = read_yfile(path)
        key = (ys.meta["core"], ys.meta["corner"])
        if key[0] not in CORES or key[1] not in corners:
            raise YFileError(f"{path}: core '{key[0]}' at corner '{key[1]}' is not one "
                             "that the design uses")
        if ys.meta["nx"] != CORES[key[0]]["nx"]:
            raise YFileError(f"{path}: nx = {ys.meta['nx']}, but {key[0]} has Nx = "
                             f"{CORES[key[0]]['nx']}")
        if key in sets:
            raise YFileError(f"{path}: a second file for {key[0]} at {key[1]}")
        ys.at(F_CHECK)
        sets[key] = ys
    missing = [f"{c}_{n}" for c in CORES for n in corners if (c, n) not in sets]
    if missing:
        raise YFileError("missing Y-parameter sets: " + ", ".join(missing))
    return sets


# ---- the solve --------------------------------------------------------------------------------

class CoreProblem:
    """One core: its Y at every corner, its wire inductances, the target K_t."""

    def __init__(self, core, ysets, corners, kt, nx=None, lx2=None):
        self.core, self.corners, self.kt = core, corners, kt
        self.kd = kt * (1 + K_GUARD)    # the K that the solve aims at
        self.cd = dict(CORES.get(core, {}))
        if nx is not None:
            self.cd["nx"] = nx
        if lx2 is not None:
            self.cd["lx2"] = lx2
        self.y = {n: ysets[(core, n)].at(F_CHECK) for n in corners}
        self.fp = np.array(F_PEAKS)
        self.fc = np.array(F_CHECK)
        ym = ysets[(core, MARGIN_CORNER)]
        self.ymargin = ym.at(F_PEAKS)
        # the band at the margin corner: every row of the file from the first to the last peak
        inband = (ym.f >= F_PEAKS[0] - 1e3) & (ym.f <= F_PEAKS[1] + 1e3)
        self.fband, self.yband = ym.f[inband], ym.y[inband]
        # above the band at the margin corner, every third row (6 GHz) from F_OUT on: where
        # a candidate must stay unconditionally stable (K > 1, |Delta| < 1) by itself
        out = np.flatnonzero(ym.f >= F_OUT - 1e3)[::3]
        self.fout, self.yout = ym.f[out], ym.y[out]
        self.ipeaks = [int(np.argmin(np.abs(self.fband - fq))) for fq in F_PEAKS]
        self._cache = {}
        self.x1_max = DEG_RANGE[1]      # X1's and X3's longest lines in the solve (the
        self.x3_max = DEG_RANGE[1]      # candidate sweeps cap them)
        # MAG that A = -G would give at the peaks, G from the device's own U (the lossless
        # ideal): what a point that misses is measured against
        self.mag_target = tp.mag_of(tp.target_gain(tp.mason_u(self.ymargin), kt), kt)

    def z2(self, f, side, corner):
        c = self.corners[corner]
        return tp.x2_impedance(f, side, self.cd["lx2"], c["cap"], c["temp"])

    def yeq(self, corner, x1, x3, side, f=None, ydev=None):
        f = self.fc if f is None else f
        ydev = self.y[corner] if ydev is None else ydev
        return tp.embed(ydev, f, x1, x3, self.z2(f, side, corner))

    def embedded_margin(self, p, side, band=False):
        """Yeq at the margin corner over the band (band=True) or at the two peaks; the last
        band evaluation is kept, since the optimiser asks for the same point twice (its
        objective and its constraint)."""
        if not band:
            return tp.embed(self.ymargin, self.fp, (p[0], p[1]), (p[2], p[3]),
                            self.z2(self.fp, side, MARGIN_CORNER))
        key = (tuple(float(v) for v in p), float(side))
        y = self._cache.get(key)
        if y is None:
            if len(self._cache) > 64:
                self._cache.clear()
            y = tp.embed(self.yband, self.fband, (p[0], p[1]), (p[2], p[3]),
                         self.z2(self.fband, side, MARGIN_CORNER))
            self._cache[key] = y
        return y

    def residual(self, p, side):
        """(A + G)/G at both peaks at the margin corner, G from the embedded U and K_t, so
        that a zero residual is A = -G with K = K_t exactly."""
        y = self.embedded_margin(p, side)
        u = tp.mason_u(y)
        if np.any(u <= 1.001):
            return np.full(4, 10.0)
        g = tp.target_gain(u, self.kd)
        r = (tp.ratio_a(y) + g) / g
        return np.concatenate([r.real, r.imag])

    def shortfall(self, p, side):
        """MAG below the target at both peaks [dB] (MAG taken at K >= 1)."""
        y = self.embedded_margin(p, side, band=True)[self.ipeaks]
        mag = tp.mag_of(np.abs(tp.ratio_a(y)), np.maximum(tp.rollett_k(y), 1.0))
        return 10 * np.log10(self.mag_target / mag)

    def stable_out(self, p, side):
        """Least K and greatest |Delta| of the embedded core at the margin corner from F_OUT
        to the top of the Y file (the stages must not lean on the networks there)."""
        if len(self.fout) == 0:
            return np.inf, 0.0
        y = tp.embed(self.yout, self.fout, (p[0], p[1]), (p[2], p[3]),
                     self.z2(self.fout, side, MARGIN_CORNER))
        s = y_to_s(y)
        d = abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
        return float(np.min(tp.rollett_k(y))), float(np.max(d))

    def k_band(self, p, side):
        return tp.rollett_k(self.embedded_margin(p, side, band=True))

    def starts(self, side):
        """Starting points from the pure-reactance curves, X = Z0 sin(beta l) fitted at both
        peaks, one per branch, and two fixed ones (long X1, long X3)."""
        ym = self.ymargin
        g = tp.target_gain(tp.mason_u(ym), self.kt)
        x2 = self.z2(self.fp, side, MARGIN_CORNER).imag
        sols = [tp.solve_reactive(ym[i], g[i], x2[i]) for i in range(2)]
        out = []
        if len(sols[0]) == 2 and len(sols[1]) == 2:
            for b in range(2):
                out.append(np.array(fit_line(sols[0][b][0], sols[1][b][0])
                                    + fit_line(sols[0][b][1], sols[1][b][1])))
        out += [np.array([45.0, 110.0, 35.0, 45.0]), np.array([60.0, 30.0, 50.0, 100.0])]
        return out

    def solve_exact(self, side, starts):
        """Lines for a given C2 side that put A at -G at both peaks: the best over the
        starting points as (p, miss), miss the largest |A + G| / G."""
        lo = np.array([Z0_RANGE[0], DEG_RANGE[0]] * 2)
        hi = np.array([Z0_RANGE[1], DEG_RANGE[1]] * 2)
        best = None
        for p0 in starts:
            p0 = np.clip(p0, lo + 1e-6, hi - 1e-6)
            r = least_squares(self.residual, p0, args=(side,), bounds=(lo, hi),
                              x_scale=[30, 20, 30, 20], xtol=1e-12, ftol=1e-12,
                              gtol=1e-12, max_nfev=120)
            miss = float(np.max(np.abs(r.fun)))
            if best is None or miss < best[1]:
                best = (r.x, miss)
            if miss < EXACT_TOL:
                break
        return best

    def solve_closest(self, side, starts):
        """Lines for a given C2 side with the least MAG shortfall at the peaks that keep
        K >= K_t across the band at the margin corner: (p, rms shortfall in dB) or None."""
        bounds = [Z0_RANGE, (DEG_RANGE[0], self.x1_max), Z0_RANGE,
                  (DEG_RANGE[0], self.x3_max)]
        cons = [{"type": "ineq", "fun": lambda p: self.k_band(p, side) - self.kd}]
        best = None
        for p0 in starts:
            p0 = np.clip(p0, [b[0] + 1e-6 for b in bounds], [b[1] - 1e-6 for b in bounds])
            r = minimize(lambda p: float(np.sum(self.shortfall(p, side) ** 2)), p0,
                         method="SLSQP", bounds=bounds, constraints=cons,
                         options={"maxiter": 150, "ftol": 1e-9})
            if np.min(self.k_band(r.x, side)) < self.kd - 1e-4:
                continue
            sf = float(np.sqrt(np.mean(self.shortfall(r.x, side) ** 2)))
            if best is None or sf < best[1]:
                best = (r.x, sf)
        return best

    def metrics(self, p, side):
        """Selection figures at the match corner: the Smith-chart distance between the
        simultaneous-conjugate load and the load-line power match (mean over 125/135/145
        GHz; inf where K <= 1), and |A|'s sensitivity to Cbc in dB per fF (largest of the
        two peaks)."""
        x1, x3 = (p[0], p[1]), (p[2], p[3])
        c = self.corners[MATCH_CORNER]
        y = self.yeq(MATCH_CORNER, x1, x3, side)
        k = tp.rollett_k(y)
        ic = self.cd["nx"] * IREF
        ropt = (c["vdd"] - VKNEE) / (IPK_FRACTION * ic)
        if np.any(k <= 1):
            dist = np.inf
        else:
            ys, yl = tp.conjugate_match(y)
            yout = tp.output_admittance(y, ys)
            ypow = 1.0 / ropt - 1j * yout.imag
            dist = float(np.mean(np.abs(tp.gamma_of_y(yl) - tp.gamma_of_y(ypow))))
        sens = float(np.max(np.abs(self.dadc(MATCH_CORNER, p, side, self.fp))))
        return dist, sens, ropt

    def dadc(self, corner, p, side, f, dc=0.05e-15):
        """d(10 log10 |A|)/dCbc in dB per fF by a central difference of +-dc."""
        x1, x3 = (p[0], p[1]), (p[2], p[3])
        ydev = self.y[corner][[list(self.fc).index(fq) for fq in f]]
        val = []
        for s in (+1, -1):
            y = self.yeq(corner, x1, x3, side, f=np.array(f),
                         ydev=tp.add_feedback_cap(ydev, f, s * dc))
            val.append(10 * np.log10(np.abs(tp.ratio_a(y))))
        return (val[0] - val[1]) / (2 * dc * 1e15)


def fit_line(xa, xb):
    """(z0, deg at 135 GHz) of a line whose series reactance z0 sin(theta) is xa at 125 GHz
    and xb at 145 GHz (the pure-line starting point); the nearest such line where none fits
    exactly (a line's ratio xb/xa lies between 0 and 145/125)."""
    fa, fb = F_PEAKS
    if xa <= 0 or xb <= 0:
        return (60.0, 20.0)
    thetas = np.deg2rad(np.linspace(DEG_RANGE[0], DEG_RANGE[1], 600))
    rr = np.sin(thetas * fb / tp.F0) / np.sin(thetas * fa / tp.F0)
    th = thetas[int(np.argmin(np.abs(rr - xb / xa)))]
    z0 = xa / np.sin(th * fa / tp.F0)
    return (float(np.clip(z0, *Z0_RANGE)), float(np.rad2deg(th)))


def pick_point(prob, family):
    """Within the family: the least Smith-chart distance between the simultaneous-conjugate
    load and the power match; among points within PICK_TOL of it, the least Cbc
    sensitivity (R10)."""
    for m in family:
        m["dist"], m["sens"], _ = prob.metrics(m["p"], m["side"])
    ok = [m for m in family if np.isfinite(m["dist"])] or family
    dmin = min(m["dist"] for m in ok)
    near = [m for m in ok if m["dist"] <= dmin + PICK_TOL]
    return min(near, key=lambda m: m["sens"])


def design_core(prob, nside=12):
    """The family over C2's side, then the chosen point. For each side of a sweep, first the
    lines with the least MAG shortfall that keep K >= K_t across the band at the margin
    corner, then from there the lines that put A at -G at both peaks, if any do. The family
    is the exact points if there are any, else the sides whose least shortfall is within
    FAMILY_TOL_DB of the best. Returns a dict: family, pick, exact, miss, sweep."""
    sides = np.geomspace(SIDE_RANGE[0], SIDE_RANGE[1], nside)
    closest, exact, prev = [], [], None
    for s in sides:
        starts = ([prev] if prev is not None else prob.starts(s)[:2]) + prob.starts(s)[2:]
        sol = prob.solve_closest(s, starts)
        if sol is None:
            continue
        closest.append({"side": s, "p": sol[0], "miss": sol[1]})
        prev = sol[0]
        p, miss = prob.solve_exact(s, [sol[0]])
        if miss < EXACT_TOL:
            exact.append({"side": s, "p": p, "miss": 0.0})
    if exact:
        return {"family": exact, "pick": pick_point(prob, exact), "exact": True,
                "miss": 0.0, "sweep": closest}
    if not closest:
        raise RuntimeError(f"{prob.core}: no embedding keeps K >= {prob.kt} at "
                           f"{MARGIN_CORNER} across the band")
    # a finer sweep between the neighbours of the best side, warm-started from it
    i = int(np.argmin([m["miss"] for m in closest]))
    lo, hi = closest[max(i - 1, 0)]["side"], closest[min(i + 1, len(closest) - 1)]["side"]
    for s in np.geomspace(lo, hi, 9)[1:-1]:
        if any(abs(s / m["side"] - 1) < 1e-6 for m in closest):
            continue
        sol = prob.solve_closest(s, [closest[i]["p"]])
        if sol is not None:
            closest.append({"side": s, "p": sol[0], "miss": sol[1]})
    closest.sort(key=lambda m: m["side"])
    least = min(m["miss"] for m in closest)
    family = [m for m in closest if m["miss"] <= least + FAMILY_TOL_DB]
    return {"family": family, "pick": pick_point(prob, family), "exact": False,
            "miss": least, "sweep": closest}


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
F_OUT = 100e9                   # candidates: unconditionally stable from here to 299 GHz
KOUT_MIN = 1.0                  # at the margin corner (K > 1 and |Delta| < 1)
TOP_PAIRS = 5                   # cores 1 and 2: pairs of the best of each, with match_12
Z_REF = 50.0


def y_to_s(y, z0=Z_REF):
    eye = np.eye(2)
    return np.array([(eye - z0 * yy) @ np.linalg.inv(eye + z0 * yy) for yy in y])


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
