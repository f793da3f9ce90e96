"""Model sweeps"""
import argparse
import concurrent.futures
import csv
import datetime
import glob
import inspect
import io
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
OSDI = os.path.join(ROOT, "build", "model", "algem.osdi")
BENCH_OUT = "build/signoff/sweeps.model.{corner}"
SWEEP_DIR = "build/sweeps/{corner}"
FIG = os.path.join(ROOT, "doc", "figures")
RST = os.path.join(ROOT, "doc", "sweeps.rst")
TONE_FREQS = (125e9, 135e9, 145e9)
PIN_DBM = np.array([-40.0] + list(range(-30, 7)))    # level 0: small-signal
BAND = (125e9, 145e9)
LIMIT_DB = 1.0          # the specification's limit on both model rows
BENCH_ROWS = {"peak_gain_err_db": "model_gain_err_db", "wake_gain_err_db": "model_wake_gain_db"}


# --- measurements ---------------------------------------------------------------------------

def pae_pct(pin_dbm, pout_dbm, pdc_w):
    """Power-added efficiency in %: 100 (Pout - Pavail) / Pdc, powers from dBm."""
    pin, pout, pdc = (np.asarray(x, dtype=float) for x in (pin_dbm, pout_dbm, pdc_w))
    if pin.shape != pout.shape or pin.shape != pdc.shape:
        raise ValueError("pae_pct: unequal lengths")
    if not np.all(pdc > 0):
        raise ValueError("pae_pct: DC power not positive")
    return 100 * (10 ** (pout / 10) - 10 ** (pin / 10)) * 1e-3 / pdc


def op1db_dbm(pin_dbm, pout_dbm):
    """OP1dB against the first level, interpolated in input dB; None when not bracketed."""
    pin, pout = np.asarray(pin_dbm, dtype=float), np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.size < 3 or np.any(np.diff(pin) <= 0):
        raise ValueError("op1db_dbm: levels must be at least three and ascending")
    gain = pout - pin
    comp = gain[0] - gain
    past = np.flatnonzero(comp[1:] >= 1)
    if past.size == 0:
        return None
    i = int(past[0]) + 1
    if i < 2:
        return None
    # Interpolate in input dB
    x = (1 - comp[i - 1]) / (comp[i] - comp[i - 1])
    return float(pin[i - 1] + x * (pin[i] - pin[i - 1]) + gain[0] - 1)


def am_am_pm(tone):
    """AM-AM [dB] and AM-PM [deg] against the first level, the phase unwrapped."""
    pin, pout = np.asarray(tone["pin_dbm"], float), np.asarray(tone["pout_dbm"], float)
    ph = np.degrees(np.unwrap(np.radians(np.asarray(tone["phase_deg"], float))))
    g = pout - pin
    return g - g[0], ph - ph[0]


def peak_gain_db(freq_hz, s21, lo=BAND[0], hi=BAND[1]):
    """The greatest |S21| in dB over lo..hi (inclusive, to 1 kHz)."""
    f = np.asarray(freq_hz, float)
    m = (f >= lo - 1e3) & (f <= hi + 1e3)
    if not m.any():
        raise ValueError("peak_gain_db: no point in the band")
    return float(np.max(20 * np.log10(np.abs(np.asarray(s21)[m]))))


FIG_RE = re.compile(r"([A-Za-z_]\w*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)")


def read_bench_figures(out_dir, corner, stdout=""):
    """The model bench's figures from spec/values.csv, else its printed line; None if absent."""
    figs = {k: None for k in BENCH_ROWS}
    vals = os.path.join(out_dir, "spec", "values.csv")
    if os.path.isfile(vals):
        with open(vals, newline="") as f:
            for r in csv.DictReader(f):
                for k, row in BENCH_ROWS.items():
                    if r.get("row") == row and (r.get("where") or "").split()[:1] == [corner]:
                        figs[k] = float(r["value"])
    for line in stdout.splitlines():
        if line.startswith("model %s:" % corner):
            for name, v in FIG_RE.findall(line):
                if name in figs and figs[name] is None:
                    figs[name] = float(v)
    for k, v in figs.items():
        if v is not None and not math.isfinite(v):
            raise ValueError("model bench at %s: %s = %s" % (corner, k, v))
    return figs


# --- runs -----------------------------------------------------------------------------------

def commit():
    r = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                       capture_output=True, text=True)
    return r.stdout.strip() or "unknown"


def find_bench_folder(out_dir):
    """The model bench's run folder under its --out folder: the one holding blocks.json."""
    hits = sorted(glob.glob(os.path.join(out_dir, "**", "blocks.json"), recursive=True))
    if not hits:
        raise RuntimeError("no blocks.json under %s" % os.path.relpath(out_dir, ROOT))
    if len(hits) > 1:
        raise RuntimeError("more than one blocks.json under %s" % os.path.relpath(out_dir, ROOT))
    return os.path.dirname(hits[0])


def call(fn, *args, supplies=None, **kw):
    """A model/sim.py function, given the corner's supplies when it takes them."""
    params = inspect.signature(fn).parameters
    for k, v in (supplies or {}).items():
        if k in params:
            kw[k] = v
    return fn(*args, **kw)


def tolist(d):
    out = {}
    for k, v in d.items():
        if isinstance(v, np.ndarray):
            if np.iscomplexobj(v):
                out[k] = [[float(x.real), float(x.imag)] for x in v]
            else:
                out[k] = [float(x) for x in v]
        elif isinstance(v, (np.floating, float, int)):
            out[k] = float(v)
        else:
            out[k] = v
    return out


def sweep_corner(corner, rev, command="", started=""):
    """Every run at one corner; returns the results dict (also saved as results.json)."""
    import sim   # model/sim.py
    res = {"corner": corner, "commit": rev, "command": command, "started": started,
           "status": "ok", "errors": {}, "cpu_s": {}}
    out_dir = os.path.join(ROOT, BENCH_OUT.format(corner=corner))
    work = os.path.join(ROOT, SWEEP_DIR.format(corner=corner))
    os.makedirs(work, exist_ok=True)
    # Run the model bench at the corner
    print("sweeps %s: model bench" % corner, file=sys.stderr)
    t0 = time.time()
    cmd = ["signoff", "sim", "signoff/algem.toml", "model", "--corner", corner, "-j", "1",
           "--out", os.path.relpath(out_dir, ROOT)]
    res["bench_command"] = " ".join(cmd)
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    res["bench_output"] = (p.stdout + p.stderr).strip().splitlines()[-8:]
    res["cpu_s"]["bench_wall"] = time.time() - t0
    try:
        res["bench_figures"] = read_bench_figures(out_dir, corner, p.stdout)
    except ValueError as e:
        res["bench_figures"] = {k: None for k in BENCH_ROWS}
        res["errors"]["bench"] = str(e)
    if p.returncode != 0:
        res["errors"]["bench"] = "signoff sim exited %d: %s" % (
            p.returncode, " / ".join(res["bench_output"][-3:]))
    # Read its card and blocks
    try:
        folder = find_bench_folder(out_dir)
        card = os.path.join(folder, "algem_fit.spice")
        if not os.path.isfile(card):
            raise RuntimeError("no algem_fit.spice in %s (the fit failed?)"
                               % os.path.relpath(folder, ROOT))
        res["bench_folder"] = os.path.relpath(folder, ROOT)
        with open(os.path.join(folder, "blocks.json")) as f:
            b = json.load(f)
        supplies = {"vdd": float(b["vdd"]), "vddio": float(b["vddio"]),
                    "iref_a": float(b["iref_a"])}
        res["blocks"] = dict(supplies, temp_c=float(b["temp_c"]), corner=b.get("corner"))
        if b.get("corner") != corner:
            raise RuntimeError("blocks.json is of corner %s, not %s" % (b.get("corner"), corner))
        # Keep the transistors' tone for AM-AM and AM-PM
        comp = b["compression"]
        tr = {k: [float(x) for x in comp[k]] for k in ("pin_dbm", "pout_dbm", "phase_deg")}
        am, pm = am_am_pm(tr)
        res["tr_tone"] = dict(tr, am_db=[float(x) for x in am], pm_deg=[float(x) for x in pm])
        fb = np.asarray(b["sparam"]["freq_hz"], float)
        s21b = np.asarray(b["sparam"]["s21"], float)
        res["transistor_peak_db"] = peak_gain_db(fb, s21b[:, 0] + 1j * s21b[:, 1])
    except (RuntimeError, OSError, KeyError, ValueError, json.JSONDecodeError) as e:
        res["errors"]["card"] = str(e)
        res["status"] = "failed"
        return save(res, work)
    if not os.path.isfile(OSDI):
        res["errors"]["osdi"] = "%s not found: run `make model`" % os.path.relpath(OSDI, ROOT)
        res["status"] = "failed"
        return save(res, work)
    # Record the supplies each run takes
    res["supplies_passed"] = {}
    for name, fn in (("run_sp", sim.run_sp), ("run_tone", sim.run_tone),
                     ("run_wake", sim.run_wake)):
        res["supplies_passed"][name] = sorted(k for k in supplies
                                              if k in inspect.signature(fn).parameters)
    # Sweep S21, 100-170 GHz
    print("sweeps %s: S21" % corner, file=sys.stderr)
    t = time.time()
    try:
        sp = call(sim.run_sp, card, os.path.join(work, "sp"), 100e9, 170e9, 1e9, osdi=OSDI,
                  supplies=supplies)
        s21 = np.asarray(sp["s21"])
        res["sp"] = {"freq_hz": [float(x) for x in sp["freq_hz"]],
                     "s21_db": [float(x) for x in 20 * np.log10(np.abs(s21))],
                     "s21_deg": [float(x) for x in np.degrees(np.unwrap(np.angle(s21)))]}
        res["model_peak_db"] = peak_gain_db(sp["freq_hz"], s21)
    except (RuntimeError, ValueError) as e:
        res["errors"]["run_sp"] = str(e)
    res["cpu_s"]["run_sp_wall"] = time.time() - t
    # Step the tones
    print("sweeps %s: tones" % corner, file=sys.stderr)
    res["tone"] = {}
    for f in TONE_FREQS:
        key = "%g" % (f / 1e9)
        t = time.time()
        try:
            tone = call(sim.run_tone, card, os.path.join(work, "tone_" + key), f, PIN_DBM,
                        osdi=OSDI, supplies=supplies)
            am, pm = am_am_pm(tone)
            r = tolist(tone)
            r.update(am_db=[float(x) for x in am], pm_deg=[float(x) for x in pm],
                     pae_pct=[float(x) for x in pae_pct(tone["pin_dbm"], tone["pout_dbm"],
                                                         tone["pdc_w"])],
                     op1db_dbm=op1db_dbm(tone["pin_dbm"], tone["pout_dbm"]))
            res["tone"][key] = r
        except (RuntimeError, ValueError) as e:
            res["errors"]["run_tone_" + key] = str(e)
        res["cpu_s"]["run_tone_%s_wall" % key] = time.time() - t
    # Run the wake
    print("sweeps %s: wake" % corner, file=sys.stderr)
    t = time.time()
    try:
        res["wake"] = tolist(call(sim.run_wake, card, os.path.join(work, "wake"), 135e9,
                                  osdi=OSDI, supplies=supplies))
    except (RuntimeError, ValueError) as e:
        res["errors"]["run_wake"] = str(e)
    res["cpu_s"]["run_wake_wall"] = time.time() - t
    if res["errors"]:
        res["status"] = "failed"
    return save(res, work)


def save(res, work):
    with open(os.path.join(work, "results.json"), "w") as f:
        json.dump(res, f, indent=1)
    return res


# --- the record: doc/sweeps.rst and its PNGs ------------------------------------------------

COLOURS = {"tt": "k", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:cyan",
           "fast_hot": "tab:orange"}


def save_png(fig, name):
    from PIL import Image
    import matplotlib.pyplot as plt
    buf = io.BytesIO()
    fig.savefig(buf, dpi=100)
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=64).save(os.path.join(FIG, name),
                                                            optimize=True)
    print("wrote %s" % os.path.relpath(os.path.join(FIG, name), ROOT))


def stamp(fig, what, corners, rev):
    fig.text(0.01, 0.005, "generated by model/sweeps.py from %s at %s, commit %s, model"
             % (what, ", ".join(corners), rev), fontsize=5.5, color="0.35")


def plots(results, rev):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(FIG, exist_ok=True)
    made = []
    ok = [c for c, r in results.items() if "sp" in r]
    if ok:
        fig, ax = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
        for c in ok:
            sp = results[c]["sp"]
            f = np.asarray(sp["freq_hz"]) / 1e9
            ax[0].plot(f, sp["s21_db"], color=COLOURS[c], lw=1, label=c)
            ax[1].plot(f, sp["s21_deg"], color=COLOURS[c], lw=1)
        for a in ax:
            a.axvspan(125, 145, color="0.9", zorder=0)
            a.grid(True, lw=0.3)
        ax[0].set_ylabel("|S21| [dB]")
        ax[1].set_ylabel("S21 phase [deg] (unwrapped)")
        ax[1].set_xlabel("frequency [GHz]")
        ax[0].legend(fontsize=7, ncol=5)
        ax[0].set_title("Algem model: gain and phase, 50 ohm ports", fontsize=9)
        fig.tight_layout(rect=(0, 0.02, 1, 1))
        stamp(fig, "run_sp", ok, rev)
        save_png(fig, "sweeps_gain_phase.png")
        made.append("sweeps_gain_phase.png")
    keys = ["%g" % (f / 1e9) for f in TONE_FREQS]
    toned = [c for c, r in results.items() if any(k in r.get("tone", {}) for k in keys)]
    if toned:
        fig, ax = plt.subplots(2, 3, figsize=(7.2, 4.8), sharex=True, sharey="row")
        for j, key in enumerate(keys):
            for c in toned:
                tr = results[c].get("tone", {}).get(key)
                if not tr:
                    continue
                p = np.asarray(tr["pin_dbm"])[1:]
                ax[0, j].plot(p, np.asarray(tr["am_db"])[1:], color=COLOURS[c], lw=1, label=c)
                ax[1, j].plot(p, np.asarray(tr["pm_deg"])[1:], color=COLOURS[c], lw=1)
                tt = results[c].get("tr_tone")
                if key == "135" and tt:
                    # Mark the transistors' tone
                    ax[0, j].plot(tt["pin_dbm"][1:], tt["am_db"][1:], "o", ms=2.5,
                                  color=COLOURS[c])
                    ax[1, j].plot(tt["pin_dbm"][1:], tt["pm_deg"][1:], "o", ms=2.5,
                                  color=COLOURS[c])
            ax[0, j].set_title("%s GHz" % key, fontsize=8)
            ax[0, j].axhline(-1, color="0.4", ls="--", lw=0.8)
            ax[1, j].set_xlabel("Pavail [dBm]", fontsize=8)
            for i in range(2):
                ax[i, j].grid(True, lw=0.3)
                ax[i, j].tick_params(labelsize=7)
        ax[0, 0].set_ylabel("AM-AM: gain change [dB]", fontsize=8)
        ax[1, 0].set_ylabel("AM-PM: phase change [deg]", fontsize=8)
        ax[0, 0].legend(fontsize=6)
        fig.suptitle("Algem model: AM-AM and AM-PM (lines: model; dots at 135 GHz: transistors)",
                     fontsize=9)
        fig.tight_layout(rect=(0, 0.02, 1, 1))
        stamp(fig, "run_tone", toned, rev)
        save_png(fig, "sweeps_am_pm.png")
        made.append("sweeps_am_pm.png")
    with135 = [c for c, r in results.items() if "135" in r.get("tone", {})]
    if with135:
        fig, ax = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
        for c in with135:
            r = results[c]["tone"]["135"]
            p = np.asarray(r["pin_dbm"])[1:]
            ax[0].plot(p, np.asarray(r["pout_dbm"])[1:], color=COLOURS[c], lw=1, label=c)
            ax[1].plot(p, np.asarray(r["pae_pct"])[1:], color=COLOURS[c], lw=1)
        ax[0].axhline(0, color="0.4", ls="--", lw=0.8)
        ax[1].axhline(5, color="0.4", ls="--", lw=0.8)
        ax[1].set_ylim(bottom=0)
        ax[0].set_ylabel("Pout [dBm]")
        ax[1].set_ylabel("PAE [%]")
        ax[1].set_xlabel("available input power [dBm], 135 GHz")
        for a in ax:
            a.grid(True, lw=0.3)
        ax[0].legend(fontsize=7, ncol=5)
        ax[0].set_title("Algem model: output power and PAE at 135 GHz", fontsize=9)
        fig.tight_layout(rect=(0, 0.02, 1, 1))
        stamp(fig, "run_tone", with135, rev)
        save_png(fig, "sweeps_pout_pae.png")
        made.append("sweeps_pout_pae.png")
    return made


def f2(v, unit=""):
    return "" if v is None else ("%.2f" % v) + (" " + unit if unit else "")


def verdict(v):
    if v is None:
        return "no figure"
    return "met" if v <= LIMIT_DB else "**missed**"


def para(text):
    return textwrap.wrap(" ".join(text.split()), 96) + [""]


def bench_printed(r, name):
    """A reading aid that the model bench printed on its `model CORNER:` line, or None."""
    for line in r.get("bench_output", []):
        if line.startswith("model %s:" % r["corner"]):
            for n, v in FIG_RE.findall(line):
                if n == name:
                    return float(v)
    return None


def write_rst(results, rev, made, command, started):
    L = [".. Generated by model/sweeps.py; do not edit. Command:", "   " + command, "",
         "Sweeps of the Verilog-A model", "=============================", ""]
    L += para("Made by ``make sweeps`` (``%s``) at commit %s, started %s UTC, on the model "
              "(model/algem.va compiled to build/model/algem.osdi, in ngspice through "
              "model/sim.py), with the card that the model bench fitted at each corner from its "
              "own transistor runs (pa_out extracted): ``signoff sim signoff/algem.toml model "
              "--corner C -j 1 --out build/signoff/sweeps.model.C``. The runs' files stay under "
              "build/; none is in the repository. The model's runs use the corner's supplies "
              "and reference current from blocks.json." % (command, rev, started))
    L += ["The model bench at each corner", "------------------------------", ""]
    L += para("The specification's limit is 1 dB on both of the bench's figures (rows "
              "model_gain_err_db and model_wake_gain_db), printed here as the bench printed "
              "them. Peak \\|S21\\|: the greatest from 125 to 145 GHz (1 GHz grid), of the "
              "transistors (blocks.json) and of the model (its run_sp here). Gain after EN: "
              "the model's 135 GHz gain in the window ending 100 ns after EN rises, and with "
              "EN high throughout (run_wake). OP1dB at 135 GHz: the model's (run_tone, 1 dB "
              "steps) and the transistors' as the bench's own stepped tone gives it "
              "(op1db_tr_dbm, a reading aid; the sign-off row's figure is benches/p1db.sp's). "
              "Psat and the greatest PAE: the model's over its levels, at 135 GHz.")
    L += [".. list-table::", "   :header-rows: 1", "",
          "   * - corner\n     - status\n     - peak_gain_err_db\n     - wake_gain_err_db"
          "\n     - peak \\|S21\\|, transistors / model\n     - gain after EN, 100 ns / settled"
          "\n     - OP1dB, model / transistors\n     - Psat, PAE max (model)"]
    for c, r in results.items():
        bf = r.get("bench_figures") or {}
        cells = []
        for k in ("peak_gain_err_db", "wake_gain_err_db"):
            v = bf.get(k)
            cells.append("no figure" if v is None else "%g dB (%s)" % (v, verdict(v)))
        tp, mp = r.get("transistor_peak_db"), r.get("model_peak_db")
        cells.append("%s / %s" % (f2(tp, "dB") or "none", f2(mp, "dB") or "none")
                     if tp is not None or mp is not None else "")
        w = r.get("wake") or {}
        cells.append(("%.2f / %.2f dB" % (w["g100_db"], w["gsettled_db"])) if w else "")
        t135 = (r.get("tone") or {}).get("135") or {}
        op, optr = t135.get("op1db_dbm"), bench_printed(r, "op1db_tr_dbm")
        if t135:
            cells.append("%s / %s" % (f2(op, "dBm") if op is not None else "not reached",
                                      f2(optr, "dBm") if optr is not None else "not printed"))
            cells.append("%.2f dBm, %.1f %%" % (max(t135["pout_dbm"]), max(t135["pae_pct"])))
        else:
            cells += ["", ""]
        L.append("   * - %s\n     - %s\n" % (c, r["status"])
                 + "\n".join("     - %s" % x for x in cells))
    L += ["", "Failures", "--------", ""]
    fails = [(c, k, e) for c, r in results.items() for k, e in r.get("errors", {}).items()]
    if not fails:
        L.append("None: every corner's bench, fit and runs finished.")
    for c, k, e in fails:
        L.append("- %s, %s: ``%s``" % (c, k, " ".join(str(e).split())[:600].replace("`", "'")))
    L += ["", "Curves", "------", ""]
    caps = {"sweeps_gain_phase.png": "Gain and phase from 100 to 170 GHz at each corner (run_sp).",
            "sweeps_am_pm.png": "AM-AM and AM-PM against available input power at 125, 135 and "
                                "145 GHz at each corner (run_tone, 400 ps levels), against the "
                                "-40 dBm level; dots at 135 GHz: the transistors' own stepped "
                                "tone from the model bench (blocks.json), against its first "
                                "level. The model's compression is memoryless and real "
                                "(model/algem.va: no AM-PM), so its AM-PM stays at zero to "
                                "rounding; the transistors' AM-PM is not modelled.",
            "sweeps_pout_pae.png": "Output power and PAE against available input power at "
                                   "135 GHz (run_tone; PAE = (Pout - Pavail) / Pdc, Pdc from "
                                   "every supply)."}
    for m in made:
        L += [".. figure:: figures/%s" % m, ""] + ["   " + x for x in para(caps[m])]
    L += ["The model against the transistors (S21) and its gain after EN rises at each corner are",
          "drawn by ``python3 doc/plots.py --only model`` from the same results:", "",
          ".. figure:: figures/model_s21.png", "",
          "   S21 of the model (dashed) against the transistors' (blocks.json, solid).", "",
          ".. figure:: figures/model_wake.png", "",
          "   The model's 135 GHz gain after EN rises (run_wake), and with EN high throughout.",
          "", "Run times (wall clock, seconds)", "-------------------------------", ""]
    for c, r in results.items():
        L.append("- %s: %s" % (c, ", ".join("%s %.0f" % (k.replace("_wall", ""), v)
                                            for k, v in r.get("cpu_s", {}).items())))
    with open(RST, "w") as f:
        f.write("\n".join(L) + "\n")
    print("wrote %s" % os.path.relpath(RST, ROOT))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=1, help="corners at a time (one core each)")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--report-only", action="store_true",
                    help="no runs: doc/sweeps.rst and the PNGs again from the saved results")
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    if not corners or any(c not in CORNERS for c in corners):
        ap.error("--corners takes corners of " + ", ".join(CORNERS))
    sys.path.insert(0, os.path.join(ROOT, "model"))
    rev = commit()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    command = "python3 model/sweeps.py " + " ".join(argv if argv is not None else sys.argv[1:])
    results = {}
    if a.report_only:
        for c in corners:
            p = os.path.join(ROOT, SWEEP_DIR.format(corner=c), "results.json")
            if not os.path.isfile(p):
                print("sweeps: %s not found: run the sweeps first" % os.path.relpath(p, ROOT),
                      file=sys.stderr)
                return 1
            with open(p) as f:
                results[c] = json.load(f)
        revs = sorted({r.get("commit", "unknown") for r in results.values()})
        starts = sorted({r.get("started", "not recorded") for r in results.values()})
        cmds = sorted({r.get("command", "not recorded") for r in results.values()})
        made = plots(results, ", ".join(revs))
        write_rst(results, ", ".join(revs), made, "; ".join(cmds), ", ".join(starts))
        return subprocess.run([sys.executable, os.path.join(ROOT, "doc", "plots.py"), "--only",
                               "model"], cwd=ROOT).returncode
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.j)) as ex:
        futs = {c: ex.submit(sweep_corner, c, rev, command.strip(), started) for c in corners}
        for c in corners:
            try:
                results[c] = futs[c].result()
            except Exception as e:       # record a crash of this script too
                results[c] = {"corner": c, "commit": rev, "status": "failed",
                              "errors": {"sweeps": "%s: %s" % (type(e).__name__, e)}}
                save(results[c], os.path.join(ROOT, SWEEP_DIR.format(corner=c)))
            r = results[c]
            print("sweeps %s: %s %s" % (c, r["status"], r.get("bench_figures", "")))
    made = plots(results, rev)
    write_rst(results, rev, made, command.strip(), started)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "plots.py"), "--only",
                        "model"], cwd=ROOT)
    failed = [c for c, r in results.items() if r["status"] != "ok"]
    if failed:
        print("sweeps: failed at %s (recorded in doc/sweeps.rst)" % ", ".join(failed))
    return 1 if failed or p.returncode else 0


if __name__ == "__main__":
    sys.exit(main())
