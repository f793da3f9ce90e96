#!/usr/bin/env python3
"""Match sizing"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twoport as tp                                              # noqa: E402
from bias import DENSITY                                          # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "algem.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
# Fit at the locked corners and at the crossing where S21 is least (MIM at its fast corner)
DESIGN_CORNERS = ("tt", "fast_cold", "slow_hot", "x_rc_fast_dev_slow_hot")
LEAST_CORNERS = ("slow_hot", "x_rc_fast_dev_slow_hot")
F = np.arange(1, 301) * 1e9                       # the sparam bench's grid
BAND = (F >= 125e9) & (F <= 145e9)
Z0 = 50.0

# Fix the netlists' elements (circuit/match_*.spice): change both together
L_PIN, C_PIN = 16e-12, 2e-15          # wire: macro pin to the first element, 20 um
C_JOINT = 1e-15                       # wire: block and line joints, 10 um
BYPASS_SIDE, L_STRAP = 10e-6, 8e-12   # RF bypass MIM and its strap to ground
N_BYPASS = 2                          # bypasses in parallel, each on its own strap
R_DAMP, DAMP_SIDE = 25.0, 30e-6       # rppd w=8u l=0.5u and its MIM
# Route each feed stub's end to vccd: L, C, R (stage 1 farthest)
ROUTE = {"m12": (320e-12, 40e-15, 0.4), "m23": (200e-12, 25e-15, 0.25),
         "mo": (40e-12, 5e-15, 0.05)}

# Bound the sizes: z0 [ohm], deg at 135 GHz, cap side [m]
MATCHES = ("mi", "m12", "m23", "mo")
STUB = {"mi": "s", "m12": "f", "m23": "f", "mo": "f"}
# Keep stubs to one ladder (70 deg, within 1% of a line), lines to two halves, and DC
# blocks small, so each interstage is a high-pass
Z0_RANGE, STUB_RANGE, LINE_RANGE, SIDE_RANGE = (30.0, 90.0), (2.0, 70.0), (2.0, 140.0), \
    (3e-6, 12e-6)
LF_EDGE, LF_MAX_DB = 80e9, 0.0        # S21 at most 0 dB below 80 GHz at tt and fast_cold
# Weigh tt's floor and flatness against the least S21 of slow_hot and the crossing
TT_FLOOR_DB, TT_FLAT_DB = 16.0, 4.0
SH_W = 5.0
# Pull toward stage 3's load line, R_opt = (VCC - Vknee) / Ipk (architecture.md)
VKNEE, IPK_FRACTION, IC3 = 0.525, 0.9, 10 * DENSITY   # knee at the density: design/gmax.py
LOADLINE_W = 0.0      # off: the load line lowered OP1dB and S21


def param_names():
    names = []
    for m in MATCHES:
        names += [f"{m}_{STUB[m]}_z0", f"{m}_{STUB[m]}_deg", f"{m}_a_z0", f"{m}_a_deg",
                  f"{m}_cb", f"{m}_b_z0", f"{m}_b_deg"]
    return names


NAMES = param_names()


def bounds():
    out = []
    for n in NAMES:
        out.append(SIDE_RANGE if n.endswith("_cb") else Z0_RANGE if n.endswith("_z0") else
                   LINE_RANGE if n.endswith(("_a_deg", "_b_deg")) else STUB_RANGE)
    return out


class SFileError(Exception):
    """A stage S-parameter file that is missing or garbled."""


class FloorError(Exception):
    """A fit whose least S21 falls under a corner's floor (the current values' nominal)."""


# Allow the written sizes' rounding under the floor
FLOOR_TOL_DB = 0.01


# ---- the stages ---------------------------------------------------------------------------

def load_corners(path=LIMITS, more=CROSSINGS):
    found = {}
    for pth in (more, path):
        try:
            data = tomllib.loads(Path(pth).read_text())
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise SystemExit(f"match: cannot read the corners from {pth}: {exc}")
        found.update({c["name"]: c for c in data.get("corner", [])})
    missing = [n for n in DESIGN_CORNERS if n not in found]
    if missing:
        raise SystemExit(f"match: {path} and {more} lack the corners {missing}")
    out = {}
    for n in DESIGN_CORNERS:
        c = found[n]
        out[n] = {"process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"]),
                  "vddio": float(c.get("params", {}).get("vddio", 3.3)),
                  "hbt": c.get("hbt", "typ"), "res": c.get("res", "typ"),
                  "cap": c.get("cap", "typ")}
    return out


def stage_deck(corner, cells, gmax):
    """Three stages, each between two ports, biased by the macro's own mirror."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    m = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    c = corner
    lines = ["match: stage characterisation",
             f".lib {m}/cornerMOSlv.lib mos_{c['process']}",
             f".lib {m}/cornerMOShv.lib mos_{c['process']}",
             f".lib {m}/cornerHBT.lib hbt_{c['hbt']}",
             f".lib {m}/cornerRES.lib res_{c['res']}",
             f".lib {m}/cornerCAP.lib cap_{c['cap']}",
             f".temp {c['temp']:g}",
             f".param vdd={c['vdd']:g} vddio={c['vddio']:g}",
             f".include {ROOT}/models/tline.spice",
             f".include {gmax}",
             f".include {ROOT}/layout/pa_out_routes.spice"]
    # Include the cells and the stages
    lines += [f".include {p}" for p in cells]
    lines += [f".include {ROOT}/benches/lib/sources.spice"]
    lines += [f".include {ROOT}/circuit/stage{k}.spice" for k in (1, 2, 3)]
    # Bias the stages from the macro's own mirror
    lines += ["vvcc vcc 0 {vdd}", "vvio vddio 0 {vddio}", "vref refs 0 {vddio}",
              "xiref iref refs 0 irefsrc", "ven en 0 {vdd}",
              "xen en enb_lv enb_hv vcc vddio 0 enable",
              "xs1 i1 o1 vb vccd enb_lv 0 stage1", "xs2 i2 o2 vb enb_lv 0 stage2",
              "xs3 i3 o3 vb iref vcc vccd vddio enb_hv enb_lv 0 stage3"]
    # Place each stage between two ports
    for k in (1, 2, 3):
        pi, po = 2 * k - 1, 2 * k
        lines += [f"* stage {k}: ideal DC blocks and collector feed (fixture)",
                  f"cbi{k} p{pi} i{k} 1", f"cbo{k} o{k} p{po} 1", f"lf{k} vccd o{k} 1",
                  f"vp{pi} p{pi} 0 dc 0 ac 1 portnum {pi} z0 50",
                  f"vp{po} p{po} 0 dc 0 ac 1 portnum {po} z0 50"]
    vecs = []
    for k in (1, 2, 3):
        a, b = 2 * k - 1, 2 * k
        vecs += [f"S_{a}_{a}", f"S_{a}_{b}", f"S_{b}_{a}", f"S_{b}_{b}"]
    # Run the operating point and .sp, 1-300 GHz
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", "echo \"MATCHOP $&v(vb) $&v(vccd)\"",
              f"sp lin {len(F)} {F[0]:.6e} {F[-1]:.6e}",
              "wrdata s.txt " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_sfile(path, corner, f, s):
    """One stage-set file: freq, then per stage S11 S12 S21 S22, each as re im."""
    with open(path, "w") as fh:
        fh.write(f"# algem-match-s 1\n# corner = {corner}\n# columns: freq_hz, then stage1..3 "
                 "S11 S12 S21 S22 as re im\n")
        for i, fi in enumerate(f):
            vals = [fi] + [v for x in s[i] for v in (x.real, x.imag)]
            fh.write(" ".join(f"{v:.10e}" for v in vals) + "\n")


def read_sfile(path):
    """-> corner, f (n,), S (3, n, 2, 2). Raises SFileError on anything unexpected."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise SFileError(f"{path}: cannot read: {exc}")
    lines = text.splitlines()
    if not lines or lines[0].strip() != "# algem-match-s 1":
        raise SFileError(f"{path}: not an algem-match-s file")
    corner = None
    rows = []
    # Read the corner and the rows
    for no, line in enumerate(lines[1:], start=2):
        if line.startswith("#"):
            if line.startswith("# corner = "):
                corner = line.split("=", 1)[1].strip()
            continue
        if not line.strip():
            continue
        try:
            vals = [float(x) for x in line.split()]
        except ValueError:
            raise SFileError(f"{path}:{no}: not a number")
        if len(vals) != 25 or not np.all(np.isfinite(vals)):
            raise SFileError(f"{path}:{no}: expected 25 finite numbers, got {len(vals)}")
        rows.append(vals)
    if corner is None:
        raise SFileError(f"{path}: no corner line")
    a = np.array(rows)
    if len(a) < 2 or np.any(np.diff(a[:, 0]) <= 0):
        raise SFileError(f"{path}: frequencies missing or not rising")
    # Split the rows into each stage's S
    f = a[:, 0]
    s = np.empty((3, len(f), 2, 2), complex)
    for k in range(3):
        c = a[:, 1 + 8 * k: 9 + 8 * k]
        s[k, :, 0, 0] = c[:, 0] + 1j * c[:, 1]
        s[k, :, 0, 1] = c[:, 2] + 1j * c[:, 3]
        s[k, :, 1, 0] = c[:, 4] + 1j * c[:, 5]
        s[k, :, 1, 1] = c[:, 6] + 1j * c[:, 7]
    return corner, f, s


def simulate(corners, cells, gmax, outdir):
    outdir.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    paths = {}
    with tempfile.TemporaryDirectory(prefix="algem-match-") as work:
        for name, c in corners.items():
            # Simulate the stages at the corner
            print(f"match: simulating the stages at {name}", file=sys.stderr)
            run = Path(work) / name
            run.mkdir()
            shutil.copy(f"{pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
            (run / "deck.sp").write_text(stage_deck(c, cells, gmax))
            env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk)
            r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env,
                               capture_output=True, text=True, timeout=600)
            out = r.stdout + r.stderr
            if r.returncode != 0 or "rror" in out or not (run / "s.txt").exists():
                tail = "\n".join(out.splitlines()[-15:])
                raise RuntimeError(f"match: ngspice failed at {name}:\n{tail}")
            op = [ln for ln in out.splitlines() if ln.startswith("MATCHOP")]
            print(f"match: {name}: VB, vccd = {op[0].split()[1:] if op else '?'}")
            a = np.loadtxt(run / "s.txt", skiprows=1, ndmin=2)
            f = a[:, 0]
            s = np.empty((len(f), 12), complex)
            for i in range(12):
                s[:, i] = a[:, 1 + 2 * i] + 1j * a[:, 2 + 2 * i]
            path = outdir / f"stages_{name}.s"
            write_sfile(path, name, f, s)
            paths[name] = path
    return paths


# ---- two-port algebra -----------------------------------------------------------------------

def s_to_abcd(s, z0=Z0):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    t = np.empty(s.shape, complex)
    t[..., 0, 0] = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    t[..., 0, 1] = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    t[..., 1, 0] = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    t[..., 1, 1] = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return t


def abcd_to_s(t, z0=Z0):
    a, b, c, d = t[..., 0, 0], t[..., 0, 1], t[..., 1, 0], t[..., 1, 1]
    den = a + b / z0 + c * z0 + d
    s = np.empty(t.shape, complex)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / den
    s[..., 0, 1] = 2 * (a * d - b * c) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / den
    return s


def rollett(s):
    """K and |Delta| of S-parameters (..., 2, 2)."""
    d = s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]
    k = (1 - abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2 + abs(d) ** 2) / \
        (2 * abs(s[..., 0, 1] * s[..., 1, 0]))
    return k, abs(d)


# ---- the matches as drawn ---------------------------------------------------------------------

def _cap_z(f, side, cap, temp):
    return tp.CMIM_RS + 1 / (2j * np.pi * f * tp.cmim_capacitance(side, cap, temp))


def stub_end_y(f, m, cap, temp):
    """Admittance to ground at a stub's far end: the bypass with its strap, the damping
    rppd and MIM, and (collector stubs) the route to vccd, vccd an RF ground."""
    w = 2 * np.pi * f
    y = N_BYPASS / (_cap_z(f, BYPASS_SIDE, cap, temp) + 1j * w * L_STRAP)
    y = y + 1 / (R_DAMP + _cap_z(f, DAMP_SIDE, cap, temp))
    if m in ROUTE:
        lr, cr, rr = ROUTE[m]
        y = y + 1j * w * cr + 1 / (rr + 1j * w * lr)
    return y


def stub_y(f, z0, deg, yend):
    """Input admittance of a line (ladder) ending in yend."""
    t = tp.tline_abcd(f, z0, deg)
    a, b, c, d = t[:, 0, 0], t[:, 0, 1], t[:, 1, 0], t[:, 1, 1]
    zl = 1 / yend
    return (c * zl + d) / (a * zl + b)


def match_abcd(f, m, p, cap="typ", temp=27.0):
    """ABCD of one match with sizes p (dict of its names)."""
    w = 2 * np.pi * f
    st = STUB[m]
    yst = stub_y(f, p[f"{m}_{st}_z0"], p[f"{m}_{st}_deg"], stub_end_y(f, m, cap, temp))
    la = np.linalg.matrix_power(tp.tline_abcd(f, p[f"{m}_a_z0"], p[f"{m}_a_deg"] / 2), 2)
    lb = np.linalg.matrix_power(tp.tline_abcd(f, p[f"{m}_b_z0"], p[f"{m}_b_deg"] / 2), 2)
    cb = tp.series_abcd(_cap_z(f, p[f"{m}_cb"], cap, temp))
    joint = tp.shunt_abcd(1j * w * C_JOINT)
    if m == "mi":
        pin = tp.series_abcd(1j * w * L_PIN) @ tp.shunt_abcd(1j * w * C_PIN + yst)
        t = pin @ la @ cb @ joint @ lb
    else:
        t = tp.shunt_abcd(yst) @ la @ cb @ joint @ lb
    if m == "mo":
        t = t @ tp.series_abcd(1j * w * L_PIN) @ tp.shunt_abcd(1j * w * C_PIN)
    return t


def blocks(f, stages, p, cap="typ", temp=27.0):
    """ABCD of the chain's seven blocks, RFIN to RFOUT."""
    out = [match_abcd(f, "mi", p, cap, temp)]
    for k, m in enumerate(("m12", "m23", "mo")):
        out += [s_to_abcd(stages[k]), match_abcd(f, m, p, cap, temp)]
    return out


def plane_loops(f, stages, p, cap="typ", temp=27.0):
    """Loop gain L = Ga Gb at the six planes between blocks, Ga toward RFIN, Gb toward RFOUT."""
    # Report, not fit: the loops below the band come from vccd (benches/interstage.py)
    b = blocks(f, stages, p, cap, temp)
    eye = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2))
    left = [eye]
    for t in b:
        left.append(left[-1] @ t)
    right = [eye]
    for t in reversed(b):
        right.append(t @ right[-1])
    right = right[::-1]
    loops = []
    for k in range(1, len(b)):
        tl, tr = left[k], right[k]
        za = (tl[:, 1, 1] * Z0 + tl[:, 0, 1]) / (tl[:, 1, 0] * Z0 + tl[:, 0, 0])
        zb = (tr[:, 0, 0] * Z0 + tr[:, 0, 1]) / (tr[:, 1, 0] * Z0 + tr[:, 1, 1])
        loops.append(((za - Z0) / (za + Z0)) * ((zb - Z0) / (zb + Z0)))
    return loops


def chain_s(f, stages, p, cap="typ", temp=27.0):
    """S of the whole chain; stages = S (3, n, 2, 2) on f."""
    t = match_abcd(f, "mi", p, cap, temp)
    for k, m in enumerate(("m12", "m23", "mo")):
        t = t @ s_to_abcd(stages[k]) @ match_abcd(f, m, p, cap, temp)
    return abcd_to_s(t)


# ---- the fit ----------------------------------------------------------------------------------

def figures(f, s):
    s21 = 20 * np.log10(abs(s[:, 1, 0]))
    s11 = 20 * np.log10(abs(s[:, 0, 0]))
    s22 = 20 * np.log10(abs(s[:, 1, 1]))
    k, d = rollett(s)
    band = (f >= 125e9) & (f <= 145e9)
    return {"s21_min": s21[band].min(), "s21_max": s21[band].max(),
            "s11_max": s11[band].max(), "s22_max": s22[band].max(),
            "k_min": k.min(), "f_kmin": f[np.argmin(k)], "delta_max": d.max()}


def load_of_match_out(f, p, cap="typ", temp=27.0):
    """Impedance that match_out shows stage 3, with 50 ohm at RFOUT."""
    t = match_abcd(f, "mo", p, cap, temp)
    return (t[:, 0, 0] * Z0 + t[:, 0, 1]) / (t[:, 1, 0] * Z0 + t[:, 1, 1])


def power_load(stage3, vcc):
    """Stage 3's load-line load: 1 / R_opt with its output susceptance resonated."""
    ropt = (vcc - VKNEE) / (IPK_FRACTION * IC3)
    zs, _ = conjugate_terminations(stage3)
    gs = (zs - Z0) / (zs + Z0)
    s11, s12, s21, s22 = (stage3[:, 0, 0], stage3[:, 0, 1], stage3[:, 1, 0],
                          stage3[:, 1, 1])
    gout = s22 + s12 * s21 * gs / (1 - s11 * gs)
    yout = (1 - gout) / (1 + gout) / Z0
    return 1 / (1 / ropt - 1j * yout.imag)


def gamma(z):
    return (z - Z0) / (z + Z0)


def cost(x, f, sets, corners, zpow=None):
    p = dict(zip(NAMES, x))
    c = 0.0
    least = []
    # Pull toward the load line
    if zpow is not None:
        band = (f >= 125e9) & (f <= 145e9)
        zl = load_of_match_out(f[band], p)
        c += LOADLINE_W * np.mean(abs(gamma(zl) - gamma(zpow)) ** 2)
    for name, stages in sets.items():
        cc = corners[name]
        s = chain_s(f, stages, p, cc["cap"], cc["temp"])
        g = figures(f, s)
        k, d = rollett(s)
        # Hold K >= 1.1 and |Delta| < 0.95
        k = np.nan_to_num(k, nan=0.0, posinf=1e3)
        c += 30 * np.sum(np.maximum(0, 1.1 - k) ** 2) + 30 * np.sum(np.maximum(0, d - 0.95) ** 2)
        # Hold S21 under 0 dB below 80 GHz
        if name in ("tt", "fast_cold"):
            s21 = 20 * np.log10(abs(s[:, 1, 0]))
            c += 0.2 * np.sum(np.maximum(0, s21[f < LF_EDGE] - LF_MAX_DB) ** 2)
        # Raise tt's least S21 over its floor, flat
        if name == "tt":
            c += -0.5 * min(g["s21_min"], 30) + 4 * max(0, TT_FLOOR_DB - g["s21_min"]) ** 2
            c += 0.5 * max(0, g["s21_max"] - g["s21_min"] - TT_FLAT_DB) ** 2
            # Weigh return loss lightly: a stretch goal
            c += 0.05 * max(0, g["s11_max"] + 12) ** 2 + 0.02 * max(0, g["s22_max"] + 12) ** 2
        if name in LEAST_CORNERS:
            least.append(g["s21_min"])
    # Raise the least-gain corners' lower S21, where the 10 dB row binds
    if least:
        lw = min(least)
        c += -SH_W * min(lw, 16) + 6 * max(0, 13.5 - lw) ** 2
    return c


def conjugate_terminations(s):
    """Simultaneous-conjugate source and load impedances; nan where K <= 1."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    d = s11 * s22 - s12 * s21
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(d) ** 2
    b2 = 1 + abs(s22) ** 2 - abs(s11) ** 2 - abs(d) ** 2
    c1 = s11 - d * np.conj(s22)
    c2 = s22 - d * np.conj(s11)
    k, _ = rollett(s)
    with np.errstate(invalid="ignore"):
        gs = (b1 - np.sqrt(b1 ** 2 - 4 * abs(c1) ** 2 + 0j)) / (2 * c1)
        gl = (b2 - np.sqrt(b2 ** 2 - 4 * abs(c2) ** 2 + 0j)) / (2 * c2)
    zs = np.where(k > 1, Z0 * (1 + gs) / (1 - gs), np.nan)
    zl = np.where(k > 1, Z0 * (1 + gl) / (1 - gl), np.nan)
    return zs, zl


def transducer_gain(t, zg, zl):
    """Transducer gain of a two-port (ABCD t) between a generator zg and a load zl."""
    a, b, c, d = t[..., 0, 0], t[..., 0, 1], t[..., 1, 0], t[..., 1, 1]
    return 4 * zg.real * zl.real / abs(a * zl + b + c * zg * zl + d * zg) ** 2


def network_ends(stages, fb):
    """Each match's (zg, zl) over fb: 50 ohm at a pin, a stage's conjugate impedance."""
    idx = [int(np.argmin(abs(F - x))) for x in fb]
    zs, zl = zip(*(conjugate_terminations(st[idx]) for st in stages))
    z50 = np.full(len(fb), Z0, complex)
    return {"mi": (z50, np.conj(zs[0])), "m12": (np.conj(zl[0]), np.conj(zs[1])),
            "m23": (np.conj(zl[1]), np.conj(zs[2])), "mo": (np.conj(zl[2]), z50)}


def fit_network(m, zg, zl, fb, x0, cap="typ", temp=27.0):
    """(sizes, cost) of one match maximising its worst and mean transducer gain over fb."""
    names = [n for n in NAMES if n.startswith(m + "_")]
    lo, hi = np.array([b for n, b in zip(NAMES, bounds()) if n in names]).T
    scale = hi - lo

    def c(u):
        p = dict(zip(names, lo + np.clip(u, 0, 1) * scale))
        g = 10 * np.log10(transducer_gain(match_abcd(fb, m, p, cap, temp), zg, zl))
        return -np.min(g) - 0.3 * np.mean(g)

    best = None
    rng = np.random.default_rng(7)
    starts = [(x0 - lo) / scale] + [rng.uniform(0, 1, len(names)) for _ in range(16)]
    for u0 in starts:
        r = minimize(c, np.clip(u0, 0, 1), method="Powell", bounds=[(0, 1)] * len(names),
                     options={"maxfev": 3000, "xtol": 1e-4, "ftol": 1e-7})
        if best is None or r.fun < best[1]:
            best = (lo + r.x * scale, r.fun)
    return dict(zip(names, best[0])), best[1]


NET_CORNERS = ("tt", "slow_hot")     # where a network's loss is judged (typical, least gain)


def network_gain(m, p, ends, fb, corners):
    """{corner: transducer gain [dB] over fb} of match m between its ends (network_ends)."""
    out = {}
    for n, (zg, zl) in ends.items():
        c = corners[n]
        out[n] = 10 * np.log10(transducer_gain(match_abcd(fb, m, p, c["cap"], c["temp"]),
                                               zg, zl))
    return out


def fit_network_corners(m, ends, fb, corners, x0=None, nstarts=16, maxfev=3000, seed=7):
    """(sizes, {corner: gain dB over fb}) of one match fitted at several corners at once."""
    names = [n for n in NAMES if n.startswith(m + "_")]
    lo, hi = np.array([b for n, b in zip(NAMES, bounds()) if n in names]).T
    scale = hi - lo

    def c(u):
        p = dict(zip(names, lo + np.clip(u, 0, 1) * scale))
        g = np.concatenate(list(network_gain(m, p, ends, fb, corners).values()))
        return -np.min(g) - 0.3 * np.mean(g)

    rng = np.random.default_rng(seed)
    u0 = np.full(len(names), 0.5) if x0 is None else (np.asarray(x0) - lo) / scale
    best = None
    for u in [u0] + [rng.uniform(0, 1, len(names)) for _ in range(nstarts)]:
        r = minimize(c, np.clip(u, 0, 1), method="Powell", bounds=[(0, 1)] * len(names),
                     options={"maxfev": maxfev, "xtol": 1e-4, "ftol": 1e-7})
        if best is None or r.fun < best[1]:
            best = (lo + np.clip(r.x, 0, 1) * scale, r.fun)
    p = dict(zip(names, best[0]))
    return p, network_gain(m, p, ends, fb, corners)


def start_point():
    """Hand first guesses, X = Z0 sin(beta l) L sections."""
    p = {}
    for m in MATCHES:
        st = STUB[m]
        p.update({f"{m}_{st}_z0": 60, f"{m}_{st}_deg": 30 if m == "mi" else 40,
                  f"{m}_a_z0": 50, f"{m}_a_deg": 10, f"{m}_cb": 7e-6,
                  f"{m}_b_z0": 50, f"{m}_b_deg": 5})
    return np.array([p[n] for n in NAMES], float)


def prefit(sets, corners, x0):
    """Sizes of each match fitted alone at tt and slow_hot at once, as design/gmax.py."""
    fb = np.arange(125, 146, 5) * 1e9
    ends = {n: network_ends(sets[n], fb) for n in NET_CORNERS}
    p = dict(zip(NAMES, x0))
    for m in MATCHES:
        names = [n for n in NAMES if n.startswith(m + "_")]
        pm, g = fit_network_corners(m, {n: ends[n][m] for n in NET_CORNERS}, fb, corners,
                                    x0=np.array([p[n] for n in names]))
        p.update(pm)
        print(f"match: {m} alone: transducer gain " + "; ".join(
            f"{n} " + " ".join(f"{v:.2f}" for v in g[n]) for n in NET_CORNERS) +
            " dB at 125..145 GHz", flush=True)
    return np.array([p[n] for n in NAMES])


def network_losses(sets, corners, x):
    """{corner: {match: (worst, mean) loss [dB]}} at tt and slow_hot, with MAG sum less S21."""
    p = dict(zip(NAMES, x))
    fb = F[BAND]
    out = {}
    for n in NET_CORNERS:
        c = corners[n]
        ends = network_ends(sets[n], fb)
        row = {}
        for m in MATCHES:
            g = network_gain(m, p, {n: ends[m]}, fb, corners)[n]
            row[m] = (-float(np.min(g)), -float(np.mean(g)))
        # Sum the stages' MAG against S21
        mags = []
        for st in sets[n]:
            s = st[BAND]
            k, _ = rollett(s)
            with np.errstate(invalid="ignore"):
                mags.append(10 * np.log10(abs(s[:, 1, 0] / s[:, 0, 1]) *
                                          (k - np.sqrt(np.maximum(k * k - 1, 0)))))
        s21 = 20 * np.log10(abs(chain_s(fb, [st[BAND] for st in sets[n]], p, c["cap"],
                                        c["temp"])[:, 1, 0]))
        row["mag_sum_less_s21"] = (float(np.max(sum(mags) - s21)), float(np.mean(sum(mags) - s21)))
        out[n] = row
    return out


def fit(sets, corners, x0, maxfev=8000):
    """Sizes of the whole chain from x0: bounded Powell on cost()."""
    # Thin the grid outside the band
    fsel = F[((F <= 100e9) & (F % 2e9 == 1e9)) | ((F >= 110e9) & (F <= 160e9)) |
             (F % 5e9 == 0)]
    sets_sel = {n: s[:, np.isin(F, fsel)] for n, s in sets.items()}
    lo, hi = np.array(bounds()).T
    scale = hi - lo
    band = (fsel >= 125e9) & (fsel <= 145e9)
    zpow = power_load(sets_sel["tt"][2][band], corners["tt"]["vdd"]) if LOADLINE_W > 0 else None
    u = np.clip((x0 - lo) / scale, 0, 1)
    last = cost(lo + u * scale, fsel, sets_sel, corners, zpow)
    # Restart Powell while it still gains
    for _ in range(4):
        res = minimize(lambda v: cost(lo + v * scale, fsel, sets_sel, corners, zpow), u,
                       method="Powell", bounds=[(0, 1)] * len(x0),
                       options={"maxfev": maxfev, "xtol": 1e-4, "ftol": 1e-6})
        print(f"match: chain fit: cost {last:.3f} -> {res.fun:.3f} after {res.nfev} "
              "evaluations", flush=True)
        if res.fun >= last:
            break
        gain, last, u = last - res.fun, res.fun, np.clip(res.x, 0, 1)
        if gain < 0.005 * abs(last) + 0.01:
            break
    return lo + u * scale


def s21_floors(sets, corners, x):
    """Each corner's least S21 over 125-145 GHz [dB] in the cascade with the sizes x."""
    p = dict(zip(NAMES, x))
    out = {}
    for name, stages in sets.items():
        cc = corners[name]
        out[name] = float(figures(F, chain_s(F, stages, p, cc["cap"], cc["temp"]))["s21_min"])
    return out


def check_floor(fitted, floors, tol=FLOOR_TOL_DB):
    """Raise FloorError naming each corner under its floor by more than tol, or missing."""
    under = []
    for name, floor in floors.items():
        if name not in fitted:
            raise FloorError(f"the fit has no figure at {name}")
        if not fitted[name] >= floor - tol:
            under.append(f"{name} {fitted[name]:.3f} dB under its floor {floor:.3f} dB")
    if under:
        raise FloorError("fit refused: " + "; ".join(under))


def values_text(x, cmd):
    p = dict(zip(NAMES, x))
    out = ["* GENERATED by design/match.py (do not edit by hand): the sizes of Algem's four",
           f"* matches, fitted on the simulated stages. Command: {cmd}",
           "* Per match (mi = match_in, m12, m23, mo = match_out):",
           "*   _s_ / _f_ : shunt stub (input) or collector feed stub: z0 [ohm], deg [at 135 GHz]",
           "*   _a_, _b_  : series lines before and after the DC block",
           "*   _cb       : side of the square cap_cmim DC block [m]"]
    for m in MATCHES:
        items = []
        for n in NAMES:
            if n.startswith(m + "_"):
                v = p[n]
                items.append(f"{n}={v * 1e6:.2f}u" if n.endswith("_cb") else f"{n}={v:.2f}")
        out.append(".param " + " ".join(items))
    return "\n".join(out) + "\n"


def read_values(path):
    """Sizes from a match_values.spice file (the current ones), as an x vector."""
    p = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".param"):
            for item in line.split()[1:]:
                k, v = item.split("=")
                p[k] = float(v[:-1]) * 1e-6 if v.endswith("u") else float(v)
    missing = [n for n in NAMES if n not in p]
    if missing:
        raise SystemExit(f"match: {path} lacks {missing}")
    return np.array([p[n] for n in NAMES])


def report(sets, corners, x):
    p = dict(zip(NAMES, x))
    band = (F >= 125e9) & (F <= 145e9)
    zpow = power_load(sets["tt"][2][band], corners["tt"]["vdd"])
    zl = load_of_match_out(F[band], p)
    d = abs(gamma(zl) - gamma(zpow))
    i = int(np.argmin(abs(F[band] - 135e9)))
    print(f"  stage 3's load at 135 GHz {zl[i]:.1f} ohm, its load line {zpow[i]:.1f} ohm: "
          f"|Gamma_L - Gamma_pow| {d.mean():.3f} (mean 125-145 GHz, tt)")
    nl = network_losses(sets, corners, x)
    print("  network loss (transducer gain between the facing stages' conjugate terminations, "
          "125-145 GHz), dB: worst / mean")
    for n, row in nl.items():
        print(f"  {n:10s} " + "  ".join(f"{m} {row[m][0]:.2f} / {row[m][1]:.2f}"
                                         for m in MATCHES) +
              f"  | sum of worsts {sum(row[m][0] for m in MATCHES):.2f}, of means "
              f"{sum(row[m][1] for m in MATCHES):.2f}; stages' MAG sum less S21 "
              f"{row['mag_sum_less_s21'][1]:.2f} (mean), {row['mag_sum_less_s21'][0]:.2f} (most)")
    for name, stages in sets.items():
        cc = corners[name]
        s = chain_s(F, stages, p, cc["cap"], cc["temp"])
        g = figures(F, s)
        s21 = 20 * np.log10(abs(s[:, 1, 0]))
        pts = " ".join(f"{s21[np.argmin(abs(F - fq))]:.1f}" for fq in
                       (115e9, 125e9, 135e9, 145e9, 155e9))
        lm = [np.max(abs(lp[F >= 2e9])) for lp in plane_loops(F, stages, p, cc["cap"], cc["temp"])]
        print(f"  {name:10s} largest |L| at the six planes (2-300 GHz): " +
              " ".join(f"{v:.2f}" for v in lm))
        print(f"  {name:10s} S21 {g['s21_min']:.2f}..{g['s21_max']:.2f} dB  S11 "
              f"{g['s11_max']:.1f}  S22 {g['s22_max']:.1f}  K_min {g['k_min']:.3f} at "
              f"{g['f_kmin'] / 1e9:.0f} GHz  |D|max {g['delta_max']:.3f}  "
              f"S21 at 115/125/135/145/155: {pts}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--sdir", type=Path, help="read stages_CORNER.s from this folder")
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "match")
    ap.add_argument("--out", type=Path, help="write match_values.spice here")
    ap.add_argument("--cells", help="comma-separated cell files in place of cells/*.spice")
    ap.add_argument("--gmax", type=Path, default=ROOT / "design" / "gmax_values.spice",
                    help="embedding values to simulate the stages with")
    ap.add_argument("--values", type=Path, default=ROOT / "design" / "match_values.spice",
                    help="the current match sizes (the fit's starting point)")
    ap.add_argument("--loadline", type=float, default=LOADLINE_W,
                    help="weight of stage 3's load-line term (0: conjugate match only)")
    ap.add_argument("--prefit", action="store_true",
                    help="fit each match alone first (from fixed-seed starts)")
    ap.add_argument("--check", action="store_true", help="report the current values only")
    args = ap.parse_args(argv)
    # Read or simulate the stages
    corners = load_corners()
    if args.sdir:
        paths = {n: args.sdir / f"stages_{n}.s" for n in corners}
    else:
        cells = [str(Path(c).resolve()) for c in args.cells.split(",")] if args.cells else \
            [str(ROOT / "cells" / f"{c}.spice") for c in ("core1", "core2", "pa_out", "enable")]
        paths = simulate(corners, cells, args.gmax.resolve(), args.build)
    sets = {}
    for n, path in paths.items():
        cname, f, s = read_sfile(path)
        if cname != n or len(f) != len(F) or np.max(abs(f - F)) > 1:
            raise SFileError(f"{path}: corner {cname} or its frequencies do not fit")
        sets[n] = s
    # Report the current values
    current = read_values(args.values)
    print("match: the current values")
    report(sets, corners, current)
    if args.check:
        return 0
    # Take each corner's nominal S21 as its floor
    floors = s21_floors(sets, corners, current)
    print("match: floors (least S21, 125-145 GHz, cascade): " +
          ", ".join(f"{n} {v:.3f} dB" for n, v in floors.items()))
    globals()["LOADLINE_W"] = args.loadline
    # Fit the networks alone, then the chain
    x = current
    if args.prefit:
        x = prefit(sets, corners, current)
        print("match: after the networks alone")
        report(sets, corners, x)
    x = fit(sets, corners, x0=x)
    print("match: fitted")
    report(sets, corners, x)
    # Refuse a fit under a floor
    try:
        check_floor(s21_floors(sets, corners, x), floors)
    except FloorError as err:
        print(f"match: {err}; nothing written", file=sys.stderr)
        return 1
    # Write the values
    cmd = "python3 design/match.py" + "".join(f" {a}" for a in (argv or sys.argv[1:]))
    out = (args.out or ROOT / "design") / "match_values.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(values_text(x, cmd))
    print(f"match: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
