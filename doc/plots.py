"""The datasheet's curves: PNGs in doc/figures/ from the runs that this script names.

    python3 doc/plots.py [--only records|model] [--pout-corners tt,slow_hot,...]

records (the transistors, review/datasheet.toml, pa_out extracted; `make datasheet-records`
makes the runs, one folder a bench and corner, build/signoff/datasheet.sim.BENCH.CORNER/, with
commit.txt, the commit it ran at):
  sparams.png     S21, S11 and S22 from 1 to 300 GHz at the five corners (rec_sp)
  stability.png   Rollett K and |Delta| from 1 to 300 GHz at the five corners (rec_sp)
  pout.png        output power, gain and PAE against available input power at 135 GHz (rec_pout)
  wake.png        the three stages' collector currents after EN rises, five corners (rec_wake)
  and doc/records/record_figures.rst, the figures that each record run printed
model (`make sweeps`: model/sweeps.py runs the model bench, whose run folder holds blocks.json,
the transistors' block runs, and the fitted card; then the model's own runs, saved in
build/sweeps/CORNER/results.json):
  model_s21.png   S21 of the model against the transistors' (blocks.json), five corners
  model_wake.png  the model's 135 GHz gain after EN rises, five corners

Each plot says, small, by what it was generated: the bench, its corners, the commit of the runs,
the view. A missing run folder or file, or a file without its columns, stops the script with a
message naming it (exit 1); no plot is left half drawn. A corner whose sweeps failed (recorded
as failed in its results.json) is named on the model's plots as failed.
"""
import argparse
import io
import json
import os
import re
import sys
import textwrap

import numpy as np
from PIL import Image

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FIG = os.path.join(ROOT, "doc", "figures")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {"tt": "k", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:cyan",
           "fast_hot": "tab:orange"}
RECORD = "build/signoff/datasheet.sim.{bench}.{corner}"
SWEEP = "build/sweeps/{corner}"
VIEW_TR = "transistors with pa_out extracted (review/datasheet.toml)"
BAND = (125, 145)
DPI = 100


class Missing(Exception):
    pass


def read_commit(folder):
    p = os.path.join(folder, "commit.txt")
    if not os.path.isfile(p):
        raise Missing(f"{p} not found: the run's commit is not recorded (make datasheet-records)")
    c = open(p).read().strip()
    if not c:
        raise Missing(f"{p} is empty")
    return c


def read_columns(path, need):
    """A wrdata file with a header line of names: name -> array; every name in `need` must be
    there, every row complete and every value a finite number."""
    if not os.path.isfile(path):
        raise Missing(f"{path} not found")
    lines = [l for l in open(path).read().splitlines() if l.strip()]
    if len(lines) < 3:
        raise Missing(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    for n in need:
        if n not in names:
            raise Missing(f"{path}: no column '{n}' (columns: {' '.join(names)})")
    for n, l in enumerate(lines[1:], 2):
        if len(l.split()) != len(names):
            raise Missing(f"{path} line {n}: rows of unequal length, not {len(names)} columns")
    try:
        data = np.array([[float(x) for x in l.split()] for l in lines[1:]])
    except ValueError as e:
        raise Missing(f"{path}: {e}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise Missing(f"{path}: rows of unequal length or not {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise Missing(f"{path}: a value that is not finite")
    return {n: data[:, i] for i, n in enumerate(names)}


def record(bench, corner, fname, need):
    """The curves of one record run, and the commit it ran at."""
    top = os.path.join(ROOT, RECORD.format(bench=bench, corner=corner))
    if not os.path.isdir(top):
        raise Missing(f"{os.path.relpath(top, ROOT)} not found: run `make datasheet-records`")
    run = os.path.join(top, "spec", bench, corner)
    return read_columns(os.path.join(run, fname), need), read_commit(top)


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RECORD_FIGURES = os.path.join(ROOT, "doc", "records", "record_figures.rst")


def printed_figures(bench, corner):
    """The `name = number` lines that a record run printed (its run.log), in order."""
    top = os.path.join(ROOT, RECORD.format(bench=bench, corner=corner))
    log = os.path.join(top, "spec", bench, corner, "run.log")
    if not os.path.isfile(log):
        raise Missing(f"{os.path.relpath(log, ROOT)} not found: run `make datasheet-records`")
    figs = {}
    for line in open(log).read().splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    if not figs:
        raise Missing(f"{os.path.relpath(log, ROOT)}: no figure printed (the run failed?)")
    return figs, read_commit(top)


def write_record_figures(pout_corners):
    """doc/records/record_figures.rst: what each record run printed, one table a bench."""
    out = [".. Generated by doc/plots.py from the record runs' logs "
           "(build/signoff/datasheet.sim.BENCH.CORNER/run.log); do not edit.",
           "   Command: python3 doc/plots.py (make plots), after make datasheet-records.", ""]
    for bench, deck, corners in (("rec_sp", "review/records/sp_curves.sp", CORNERS),
                                 ("rec_pout", "review/records/pout_curve.sp", pout_corners),
                                 ("rec_wake", "review/records/wake_curve.sp", CORNERS)):
        runs = {c: printed_figures(bench, c) for c in corners}
        names = list(dict.fromkeys(n for f, _ in runs.values() for n in f))
        out += [".. list-table:: %s (%s), ``signoff sim review/datasheet.toml %s --corner C``"
                % (bench, deck, bench), "   :header-rows: 1", "",
                "   * - corner\n" + "".join("     - %s\n" % n for n in names)
                + "     - commit"]
        for c, (f, rev) in runs.items():
            out.append("   * - %s\n" % c + "".join(
                "     - %s\n" % ("%.4g" % f[n] if n in f else "not printed") for n in names)
                + "     - %s" % rev)
        out.append("")
    with open(RECORD_FIGURES, "w") as fh:
        fh.write("\n".join(out))
    print(f"wrote {os.path.relpath(RECORD_FIGURES, ROOT)}")


def stamp(fig, bench, corners, commits, view):
    """The small note at the foot of each plot."""
    cs = sorted(set(commits))
    txt = ("generated by doc/plots.py from %s at %s, commit %s, %s"
           % (bench, ", ".join(corners), ", ".join(cs), view))
    fig.text(0.01, 0.005, "\n".join(textwrap.wrap(txt, 150)), fontsize=5.5, color="0.35",
             ha="left", va="bottom")


def save(fig, name):
    """The figure as a palette PNG (64 colours: line plots need no more), to keep it small."""
    path = os.path.join(FIG, name)
    buf = io.BytesIO()
    fig.savefig(buf, dpi=DPI)
    plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=64)
    img.save(path, optimize=True)
    print(f"wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def band(ax):
    ax.axvspan(*BAND, color="0.9", zorder=0)


def plot_sparams():
    cols = ("frequency", "s21_db", "s11_db", "s22_db", "k", "delta")
    runs = {c: record("rec_sp", c, "sp_curves.txt", cols) for c in CORNERS}
    commits = [v[1] for v in runs.values()]
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.6), sharex=True)
    for c, (d, _) in runs.items():
        f = d["frequency"] / 1e9
        ax[0].plot(f, d["s21_db"], color=COLOURS[c], lw=1, label=c)
        ax[1].plot(f, d["s11_db"], color=COLOURS[c], lw=1)
        ax[2].plot(f, d["s22_db"], color=COLOURS[c], lw=1)
    for a, lab in zip(ax, ("S21 [dB]", "S11 [dB]", "S22 [dB]")):
        band(a)
        a.set_ylabel(lab)
        a.grid(True, lw=0.3)
    ax[0].axhline(10, color="0.4", ls="--", lw=0.8)
    ax[0].set_ylim(-40, 45)
    ax[1].axhline(-10, color="0.4", ls="--", lw=0.8)
    ax[0].legend(fontsize=7, ncol=5, loc="upper center")
    ax[2].set_xlabel("frequency [GHz]")
    ax[2].set_xlim(0, 300)
    ax[0].set_title("Algem S-parameters, 50 ohm ports, nominal rail feed (band shaded)", fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(fig, "rec_sp", CORNERS, commits, VIEW_TR)
    save(fig, "sparams.png")

    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for c, (d, _) in runs.items():
        f = d["frequency"] / 1e9
        ax[0].semilogy(f, d["k"], color=COLOURS[c], lw=1, label=c)
        ax[1].plot(f, d["delta"], color=COLOURS[c], lw=1)
    ax[0].axhline(1, color="0.4", ls="--", lw=0.8)
    ax[1].axhline(1, color="0.4", ls="--", lw=0.8)
    ax[0].set_ylabel("Rollett K")
    ax[1].set_ylabel("|Delta|")
    ax[1].set_ylim(0, 1.05)
    ax[1].set_xlabel("frequency [GHz]")
    ax[1].set_xlim(0, 300)
    for a in ax:
        band(a)
        a.grid(True, lw=0.3, which="both")
    ax[0].legend(fontsize=7, ncol=5)
    ax[0].set_title("Algem stability, 1-300 GHz, nominal rail feed", fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(fig, "rec_sp", CORNERS, commits, VIEW_TR)
    save(fig, "stability.png")


def plot_pout(corners):
    cols = ("pin_dbm", "pout_dbm", "gain_db", "pae_pct")
    runs = {c: record("rec_pout", c, "pout_curve.txt", cols) for c in corners}
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.6), sharex=True)
    for c, (d, _) in runs.items():
        # level 0 (-40 dBm) is the small-signal reference; the curves start at -30 dBm
        p = d["pin_dbm"][1:]
        ax[0].plot(p, d["pout_dbm"][1:], "o-", ms=2.5, color=COLOURS[c], lw=1, label=c)
        ax[1].plot(p, d["gain_db"][1:], "o-", ms=2.5, color=COLOURS[c], lw=1)
        ax[2].plot(p, d["pae_pct"][1:], "o-", ms=2.5, color=COLOURS[c], lw=1)
    ax[0].axhline(0, color="0.4", ls="--", lw=0.8)
    ax[2].axhline(5, color="0.4", ls="--", lw=0.8)
    ax[2].set_ylim(bottom=0)
    for a, lab in zip(ax, ("Pout [dBm]", "gain [dB]", "PAE [%]")):
        a.set_ylabel(lab)
        a.grid(True, lw=0.3)
    ax[0].legend(fontsize=7, ncol=5)
    ax[2].set_xlabel("available input power [dBm], 135 GHz, 50 ohm source and load")
    ax[0].set_title("Algem large signal at 135 GHz (800 ps levels, 2 dB steps)", fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(fig, "rec_pout", corners, [v[1] for v in runs.values()], VIEW_TR)
    save(fig, "pout.png")


def plot_wake():
    cols = ("t_s", "ic1_a", "ic2_a", "ic3_a")
    runs = {c: record("rec_wake", c, "wake_curve.txt", cols) for c in CORNERS}
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    for c, (d, _) in runs.items():
        t = d["t_s"] * 1e9
        for k in range(3):
            ax[k].plot(t, d["ic%d_a" % (k + 1)] * 1e3, color=COLOURS[c], lw=1, label=c)
    for k in range(3):
        ax[k].set_ylabel("stage %d Ic [mA]" % (k + 1))
        ax[k].axvline(100, color="0.4", ls="--", lw=0.8)
        ax[k].grid(True, lw=0.3)
    ax[0].legend(fontsize=7, ncol=5, loc="lower right")
    ax[2].set_xlim(-10, 120)
    ax[2].set_xlabel("time after EN rises [ns] (EN through 1 kohm, 100 ps edge)")
    ax[0].set_title("Algem wake-up: collector currents (the row: within 5% by 100 ns)", fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(fig, "rec_wake", CORNERS, [v[1] for v in runs.values()], VIEW_TR)
    save(fig, "wake.png")


def sweep_results(corner):
    """model/sweeps.py's saved results at one corner. A corner whose sweeps failed is kept
    (its plots name it as failed); a missing or unreadable file stops the script."""
    p = os.path.join(ROOT, SWEEP.format(corner=corner), "results.json")
    if not os.path.isfile(p):
        raise Missing(f"{os.path.relpath(p, ROOT)} not found: run `make sweeps`")
    try:
        r = json.load(open(p))
    except json.JSONDecodeError as e:
        raise Missing(f"{p}: {e}") from None
    for k in ("commit", "status"):
        if k not in r:
            raise Missing(f"{p}: no '{k}'")
    return r


def load_blocks_s21(folder):
    p = os.path.join(ROOT, folder, "blocks.json")
    if not os.path.isfile(p):
        raise Missing(f"{p} not found (the model bench's run folder)")
    b = json.load(open(p))
    try:
        f = np.asarray(b["sparam"]["freq_hz"], float)
        s21 = np.asarray(b["sparam"]["s21"], float)
    except (KeyError, TypeError, ValueError) as e:
        raise Missing(f"{p}: no sparam.freq_hz / s21 ({e})") from None
    if s21.shape != (len(f), 2):
        raise Missing(f"{p}: sparam.s21 is not {len(f)} [re, im] pairs")
    return f, s21[:, 0] + 1j * s21[:, 1]


def failed_note(ax, failed):
    if failed:
        ax.text(0.99, 0.02, "failed (doc/sweeps.rst): " + ", ".join(failed), fontsize=7,
                color="tab:red", ha="right", va="bottom", transform=ax.transAxes)


def plot_model():
    res = {c: sweep_results(c) for c in CORNERS}
    commits = [r["commit"] for r in res.values()]
    with_sp = [c for c, r in res.items() if "sp" in r and "bench_folder" in r]
    with_wake = [c for c, r in res.items() if "wake" in r]
    if not with_sp and not with_wake:
        raise Missing("no corner of build/sweeps/ has a model run: every corner failed "
                      "(doc/sweeps.rst)")
    blocks = {c: load_blocks_s21(res[c]["bench_folder"]) for c in with_sp}
    fig, ax = plt.subplots(1, 1, figsize=(6.4, 4.0))
    for c in with_sp:
        f, s21 = blocks[c]
        r = res[c]
        ax.plot(f / 1e9, 20 * np.log10(np.abs(s21)), color=COLOURS[c], lw=1.2, label=c)
        fm = np.asarray(r["sp"]["freq_hz"], float)
        ax.plot(fm / 1e9, np.asarray(r["sp"]["s21_db"], float), color=COLOURS[c], lw=1, ls="--")
    band(ax)
    failed_note(ax, [c for c in CORNERS if c not in with_sp])
    ax.set_xlabel("frequency [GHz]")
    ax.set_ylabel("|S21| [dB]")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=5, title="solid: transistors (blocks.json); dashed: model",
              title_fontsize=7)
    ax.set_title("Algem S21: Verilog-A model against the transistors", fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    stamp(fig, "model (signoff/algem.toml) and model/sim.py run_sp", with_sp,
          [res[c]["commit"] for c in with_sp], "model against transistors with pa_out extracted")
    save(fig, "model_s21.png")

    fig, ax = plt.subplots(1, 1, figsize=(6.4, 3.8))
    for c in with_wake:
        w = res[c]["wake"]
        t = np.asarray(w["t_s"], float) * 1e9
        g = np.asarray(w["gain_db"], float)
        ax.plot(t, g, color=COLOURS[c], lw=1, label=c)
        ax.axhline(w["gsettled_db"], color=COLOURS[c], lw=0.6, ls=":")
    failed_note(ax, [c for c in CORNERS if c not in with_wake])
    # before the stages wake the model's output is zero (run_wake floors it at -250 dB): the
    # axis shows the last 20 dB of the rise
    gs = [res[c]["wake"]["gsettled_db"] for c in with_wake]
    if gs:
        ax.set_ylim(min(gs) - 20, max(gs) + 5)
    ax.axvline(100, color="0.4", ls="--", lw=0.8)
    ax.set_xlabel("time after EN rises [ns]")
    ax.set_ylabel("135 GHz gain [dB]")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=5)
    ax.set_title("Algem model: gain after enable (dotted: EN high throughout)", fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    stamp(fig, "model/sim.py run_wake", with_wake, [res[c]["commit"] for c in with_wake],
          "model")
    save(fig, "model_wake.png")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--only", choices=("records", "model"))
    ap.add_argument("--pout-corners", default=",".join(CORNERS),
                    help="corners of the rec_pout runs (default all five)")
    a = ap.parse_args(argv)
    pc = tuple(c for c in a.pout_corners.split(",") if c)
    if not pc or any(c not in CORNERS for c in pc):
        ap.error("--pout-corners takes corners of " + ", ".join(CORNERS))
    os.makedirs(FIG, exist_ok=True)
    try:
        if a.only in (None, "records"):
            plot_sparams()
            plot_pout(pc)
            plot_wake()
            write_record_figures(pc)
        if a.only in (None, "model"):
            plot_model()
    except Missing as e:
        plt.close("all")
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
