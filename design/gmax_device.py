"""Device runs of the Gmax cores."""

import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twoport as tp                                              # noqa: E402
from bias import DENSITY, IREF as IREF_PIN                       # noqa: E402
from yfile import YFileError, read_yfile, write_yfile             # noqa: E402

# Simulate each core's npn13G2 at its bias behind the netlists' wire loads, at the five
# corners of signoff/algem.limits.toml, through Y files (design/yfile.py)
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "algem.limits.toml"
DESIGN_CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
F_CHECK = (125e9, 135e9, 145e9)
PH_PER_UM = 0.8e-12             # route inductance rule, H per um

# The cores. Route lengths (until drawn) behind the wire inductances:
#   le:  emitter bar to the Metal1 ground plane through the via stack; core1 and core2 one
#        4 um strap; core3 (two Nx=5 halves) the drawn emitter bus, pa3_le of
#        layout/pa_out_routes.spice (circuit/stage3.spice puts the same at pa_out's e3 pin).
#   lx2: the two straps from X2's plates to the folded-back ends of X1 and X3, 8 um each.
# Wire loads inside the embedding, taken from where the netlists hold them (wire_loads):
#   cwb, cwc: base and collector wire capacitance (core1/core2: the cells' `* wire` lines;
#        stage 3: none, its drawn buses' capacitance comes from the extraction, below)
#   rwb, rwc, rwe: series resistance of the via stacks at base, collector and emitter
#        (core1/core2: the cells' `* wire` lines; stage 3: pa3_rb, pa3_rc, pa3_re of
#        layout/pa_out_routes.spice, which circuit/stage3.spice puts at pa_out's pins)
CELLS = ROOT / "cells"
ROUTES = ROOT / "layout" / "pa_out_routes.spice"
CORES = {
    "core1": {"nx": 4, "le": 4 * PH_PER_UM, "lx2": 16 * PH_PER_UM, "cell": "core1"},
    "core2": {"nx": 6, "le": 4 * PH_PER_UM, "lx2": 16 * PH_PER_UM, "cell": "core2"},
    "core3": {"nx": 10, "lx2": 16 * PH_PER_UM, "cwb": 0.0, "cwc": 0.0, "parts": 2,
              "routes": {"rwb": "pa3_rb", "rwc": "pa3_rc", "rwe": "pa3_re", "le": "pa3_le"},
              "extracted": "pa_out"},
}
# The drawn stage-3 core: its capacitances between the device's pins as Magic extracts them from
# the drawn pa_out (signoff extract writes build/extracted/pa_out.spice; `make design` runs it
# before this script), lumped at the device: base, collector and emitter bus to each other and
# to ground (core3's cwb and cwc are zero for it). Every capacitance of the extraction between
# two of these nets is summed; those to the mirror's and feeds' nets (under 1 fF each) are left out.
EXTRACTED = ROOT / "build" / "extracted"
EXT_PINS = {"b": "b", "c": "c", "e3": "e", "gnd": "0"}      # the cell's pin -> the deck's side
EXT_PAIRS = (("b", "e"), ("b", "0"), ("c", "e"), ("c", "0"), ("b", "c"), ("e", "0"))


def extracted_caps(path):
    """Capacitance [F] between the pins of EXT_PINS in an extracted netlist, by pair of EXT_PAIRS.
    A missing file, or one with no capacitance between b and c, is an error."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no extraction of the drawn stage 3 (run `signoff extract "
                           "signoff/pa_out.toml pa_out`, as `make design` does)")
    caps = {pair: 0.0 for pair in EXT_PAIRS}
    for line in path.read_text().splitlines():
        f = line.split()
        if len(f) < 4 or f[0][0].lower() != "c":
            continue
        a, b = EXT_PINS.get(f[1].lower()), EXT_PINS.get(f[2].lower())
        if a is None or b is None or a == b:
            continue
        key = (a, b) if (a, b) in caps else (b, a)
        if key not in caps:
            continue
        caps[key] += spice_number(f[3])
    if caps[("b", "c")] <= 0:
        raise RuntimeError(f"{path}: no capacitance between b and c: not pa_out's extraction")
    return caps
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
        ext = {}
        if "extracted" in cd:
            # the drawn core's extracted capacitances, at the device
            ext = extracted_caps(EXTRACTED / f"{cd['extracted']}.spice")
            lines.append(f"* {core}: extracted capacitances (build/extracted/{cd['extracted']}"
                         ".spice), F: " + ", ".join(f"{a}-{b} {c:.3g}" for (a, b), c in ext.items()))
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
            if ext:
                node = {"b": f"bi{k}{cp}", "c": f"ci{k}{cp}", "e": f"ei{k}{cp}", "0": "0"}
                lines += [f"cx{k}{cp}{a}{b} {node[a]} {node[b]} {c:.4e}"
                          for (a, b), c in ext.items() if c > 0]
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
