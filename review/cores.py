"""Each Gmax stage alone between 50 ohm ports."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import twoport as tp                                # noqa: E402
from yfile import YFileError, read_yfile             # noqa: E402
from bias import DENSITY                             # noqa: E402
sys.path.insert(0, str(ROOT / "review"))
from run_dc import build_deck, load_config, spice_options  # noqa: E402  (one deck builder)

STAGES = {1: ("core1", 4), 2: ("core2", 6), 3: ("core3", 10)}
# each stage's instance in review/cores.sp (the @STAGE@ line): stage 3 holds pa_out's mirror pins
INSTANCES = {1: "xs in out vb vcc enb 0 stage1",
             2: "xs in out vb enb 0 stage2",
             3: "xs in out vb iref vcc vccd vddio enbhv enb 0 stage3"}
F_SHOW = (125e9, 135e9, 145e9)
F_PEAKS = (125e9, 145e9)
K_MARGIN, MARGIN_CORNER = 1.2, "fast_cold"
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
OPLINE = re.compile(r"^CORESOP\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class RunError(Exception):
    """A review run that failed or produced unreadable output."""


# ---- figures from S -----------------------------------------------------------------------

def s_figures(s):
    """K, |Delta|, MAG (nan where K < 1) and |S21| in dB from S of shape (n, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    msg = abs(s21 / s12)
    mag = np.where(k >= 1, msg * (k - np.sqrt(np.maximum(k * k - 1, 0))), np.nan)
    return {"k": k, "delta": abs(delta), "mag_db": 10 * np.log10(mag),
            "s21_db": 20 * np.log10(abs(s21))}


def read_sdata(path):
    """The wrdata file of S_1_1 S_1_2 S_2_1 S_2_2 (frequency, then re im of each)."""
    try:
        a = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        raise RunError(f"{path}: cannot read the S-parameters ({exc})") from None
    if a.shape[1] != 9 or a.shape[0] < 3:
        raise RunError(f"{path}: expected 9 columns and rows, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise RunError(f"{path}: a value is not finite")
    s = np.empty((a.shape[0], 2, 2), dtype=complex)
    s[:, 0, 0] = a[:, 1] + 1j * a[:, 2]
    s[:, 0, 1] = a[:, 3] + 1j * a[:, 4]
    s[:, 1, 0] = a[:, 5] + 1j * a[:, 6]
    s[:, 1, 1] = a[:, 7] + 1j * a[:, 8]
    return a[:, 0], s


def read_op(log):
    """(VB, Ic, ln-error of the current search) from the deck's CORESOP line."""
    m = OPLINE.findall(log)
    if len(m) != 1:
        raise RunError("the run printed no bias line (CORESOP)")
    try:
        return tuple(float(x) for x in m[0])
    except ValueError:
        raise RunError(f"bias line is not numbers: {m[0]}") from None


def at(f, values, fq):
    i = int(np.argmin(abs(f - fq)))
    if abs(f[i] - fq) > 1e3:
        raise RunError(f"no point at {fq / 1e9:g} GHz")
    return values[i]


# ---- building and running -------------------------------------------------------------------

# Build the deck as review/run_dc.py does (kit libraries, corner, [spice] includes, leaf
# cells, the deck inlined) and run it in build/review/cores/STAGE/CORNER/, one thread.
def run_one(stage, corner, includes, options, cells, pdk):
    d = ROOT / "build" / "review" / "cores" / f"stage{stage}" / corner["name"]
    # Report the run as it starts
    print(f"cores: stage{stage} at {corner['name']}", file=sys.stderr)
    d.mkdir(parents=True, exist_ok=True)
    for old in ("s.txt", "run.log"):
        (d / old).unlink(missing_ok=True)
    deck = build_deck("review/cores.sp", corner, includes, cells, str(ROOT), pdk, options)
    for mark, text in (("@STAGE@", INSTANCES[stage]), ("@ITARGET@", f"{STAGES[stage][1] * DENSITY:.6g}")):
        if deck.count(mark) != 1:
            raise RunError(f"review/cores.sp holds {mark} {deck.count(mark)} times, not once")
        deck = deck.replace(mark, text)
    (d / "run.sp").write_text(deck)
    init = Path(f"{pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (d / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, env=env, capture_output=True,
                       text=True, timeout=600)
    log = p.stdout + p.stderr
    (d / "run.log").write_text(log)
    bad = [ln for ln in log.splitlines() if ln.lower().startswith("error")]
    if p.returncode != 0 or bad:
        raise RunError(f"stage{stage} at {corner['name']}: ngspice exit {p.returncode} "
                       + "; ".join(bad[:3]))
    vb, ic, err = read_op(log)
    if abs(err) > 1e-3:
        raise RunError(f"stage{stage} at {corner['name']}: Ic search missed ({ic:.4e} A)")
    f, s = read_sdata(d / "s.txt")
    return {"vb": vb, "ic": ic, "f": f, **s_figures(s)}


# ---- what design/gmax.py predicted ------------------------------------------------------------

def read_values(path):
    vals = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".param"):
            for name, val in re.findall(r"(\w+)=(\S+)", line):
                vals[name] = float(val)
    return vals


# Set K beside what design/gmax.py predicted, where its Y files and values are there.
def predicted_k(core, corner, vals):
    """K at the peaks of the core as design/gmax.py embedded it, from its Y file; None where
    the files are not there."""
    path = ROOT / "build" / "gmax" / f"{core}_{corner['name']}.y"
    if not path.exists() or f"{core}_x1_z0" not in vals:
        return None
    ys = read_yfile(path)
    f = np.array(F_PEAKS)
    z2 = tp.x2_impedance(f, vals[f"{core}_c2_side"], vals[f"{core}_lx2"],
                         corner.get("cap", "typ"), corner["temp"])
    y = tp.embed(ys.at(f), f, (vals[f"{core}_x1_z0"], vals[f"{core}_x1_deg"]),
                 (vals[f"{core}_x3_z0"], vals[f"{core}_x3_deg"]), z2)
    return tp.rollett_k(y)


# ---- main -----------------------------------------------------------------------------------

# Check K >= 1.2 at both peaks at fast_cold (R2, R4), the one check here. A core alone is
# not expected to hold K > 1 below the band; the matches' damped stubs do (R6).
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--config", default="signoff/algem.toml")
    ap.add_argument("--corners", help="comma-separated corner names (default: all)")
    ap.add_argument("--stages", default="1,2,3")
    args = ap.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    corners, includes, cells = load_config(args.config, str(ROOT))
    options = spice_options(args.config, str(ROOT))
    if args.corners:
        want = args.corners.split(",")
        corners = [c for c in corners if c["name"] in want]
    stages = [int(x) for x in args.stages.split(",")]
    vals = read_values(ROOT / "design" / "gmax_values.spice")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as ex:
        for st in stages:
            for c in corners:
                jobs[(st, c["name"])] = ex.submit(run_one, st, c, includes, options, cells, pdk)
    failed, missed = [], []
    print("stage  corner      Ic/mA   S21 dB @125/135/145   K @125/135/145      "
          "MAG dB @125/135/145   Kmin 1-300 (GHz)  |D|max   gmax.py K @125/145")
    for st in stages:
        core = STAGES[st][0]
        for c in corners:
            try:
                r = jobs[(st, c["name"])].result()
            except (RunError, subprocess.TimeoutExpired, OSError) as exc:
                failed.append(str(exc))
                print(f"stage{st} {c['name']:<10} FAILED: {exc}")
                continue
            f = r["f"]
            s21 = [at(f, r["s21_db"], q) for q in F_SHOW]
            k = [at(f, r["k"], q) for q in F_SHOW]
            mag = [at(f, r["mag_db"], q) for q in F_SHOW]
            i = int(np.argmin(r["k"]))
            try:
                pk = predicted_k(core, c, vals)
            except YFileError as exc:
                pk = None
                print(f"  (no prediction: {exc})")
            ptxt = "-" if pk is None else f"{pk[0]:.3f} {pk[1]:.3f}"
            print(f"stage{st} {c['name']:<10} {r['ic'] * 1e3:5.2f}   "
                  + " ".join(f"{v:6.2f}" for v in s21) + "   "
                  + " ".join(f"{v:6.3f}" for v in k) + "   "
                  + " ".join(f"{v:6.2f}" for v in mag)
                  + f"   {r['k'][i]:6.3f} ({f[i] / 1e9:3.0f})   {np.max(r['delta']):6.3f}"
                  + f"   {ptxt}")
            if c["name"] == MARGIN_CORNER and min(k[0], k[2]) < K_MARGIN:
                missed.append(f"stage{st}: K {min(k[0], k[2]):.3f} < {K_MARGIN} at a peak at "
                              f"{MARGIN_CORNER} (R4)")
    for m in missed:
        print("MISS:", m)
    print(f"cores: {len(failed)} failed runs, {len(missed)} misses of K >= {K_MARGIN} at "
          f"{MARGIN_CORNER}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
