#!/usr/bin/env python3
"""Model bench"""
import cmath
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "design"))
from bias import IREF                                             # noqa: E402

Z0 = 50.0
F_TONE = 135e9
# Take the macro's levels above its cells
CIRCUIT = "circuit/algem.spice"
# Sweep tr_sparam on the contract's 71 points
SP_START, SP_STOP, SP_POINTS = 100e9, 170e9, 71
BAND = (125e9, 145e9)
# Step tr_current's reference, the nominal first
IREF_FRACTIONS = (1.0, 0.9, 0.8, 0.7, 0.5)
IREF_SWEEP = [f * IREF for f in IREF_FRACTIONS]
# Step tr_tone's power; the top level 8 dB past the least input P1dB (slow_hot)
LEVELS_DBM = [-40.0, -24.0, -18.0, -14.0, -11.0, -8.0, -5.0, -3.0]
# Hold each level past the matches' start-up and most of the bias shift
FIRST_LEVEL_S = 0.4e-9      # the matches settle in 0.3 ns
LEVEL_S = 0.6e-9            # past the base feeds' 0.5 ns lag
# Cap the trapezoidal step: the phase error grows with it
TONE_STEP_CAP = "0.15p"
WINDOW_PERIODS = 20
# Place tr_wake's edge, grid and enabled window
T_EN = 200e-9
WAKE_STEP = 0.1e-9
WAKE_BEFORE, WAKE_AFTER = 10e-9, 1500e-9    # three runs of a 500 ns slow lag
WAKE_STOP = "1700n"
ON_WINDOW = (1650e-9, 1700e-9)
# Place tr_off's sleeping window
OFF_WINDOW = (1.5e-6, 2.0e-6)


class BenchError(Exception):
    """A simulation, a table or a fit that the bench cannot use: it fails."""


# ---------------------------------------------------------------- the transistor decks
FIXTURE_DC = """\
* the rails through their feed, at the corner's supplies
vvcc vccs 0 {{vdd}}
xfvcc vccs vcc railfeed
vvio vios 0 {{vddio}}
xfvio vios vddio railfeed
* the reference current from its own supply at {{vddio}}; viref senses the IREF pin's current
vref refs 0 {{vddio}}
xiref irefs refs 0 irefsrc iref={{irefv}}
viref irefs iref dc 0
* EN high through 1 kohm
ven ens 0 {{vdd}}
ren ens en 1k
"""

# Ramp the rails and the reference's supply in 20 ns
FIXTURE_RAMP = """\
vvcc vccs 0 pwl(0 0 20n {{vdd}})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {{vddio}})
xfvio vios vddio railfeed
* the reference current from its own supply; viref senses the IREF pin's current
vref refs 0 pwl(0 0 20n {{vddio}})
xiref irefs refs 0 irefsrc
viref irefs iref dc 0
"""

# Add the 50 ohm ports, the macro and the table format
PORTS_SP = """\
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc vddio iref en 0 algem
.control
set wr_singlescale
set wr_vecnames
"""

DECKS = {}

DECKS["tr_sparam"] = """\
Algem model bench, transistors: S-parameters of the macro, 100-170 GHz
* EN high, nominal rail feed; 50 ohm port sources at RFIN (1) and RFOUT (2).
.include {root}/benches/lib/sources.spice
.include {circuit}
.param irefv={irefv_nom}
""" + FIXTURE_DC + PORTS_SP + """\
sp lin {sp_points} {sp_start} {sp_stop}
wrdata tr_sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""

DECKS["tr_current"] = """\
Algem model bench, transistors: idle Ic and S21 at 135 GHz against the reference current
* irefsrc's bench current irefv stepped by alterparam; at each, an operating point (each
* stage's Ic in the first series inductor of its X3 line) and S21 at 135 GHz.
.include {root}/benches/lib/sources.spice
.include {circuit}
.param irefv={irefv_nom}
""" + FIXTURE_DC + PORTS_SP + """\
{current_steps}.endc
.end
"""

DECKS["tr_tone"] = """\
Algem model bench, transistors: a 135 GHz tone stepped in available power
* From the enabled operating point, the tone's EMF (amplitude sqrt(8 x 50 ohm x P)) through a
* 50 ohm source; RFOUT into 50 ohm. Levels: {levels_note}.
* Integration: trapezoidal, reltol=1e-4, steps capped at {step_cap}s (doc/failures.rst: the model bench's trials).
.include {root}/benches/lib/sources.spice
.include {circuit}
.param irefv={irefv_nom}
""" + FIXTURE_DC + """\
vamp amp 0 pwl({amp_pwl})
bsig s 0 v = v(amp) * sin(2 * 3.14159265358979 * {f_tone} * time)
rs s rfin 50
rl rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem
.options method=trap trtol=7 reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save s rfout vccs vios refs vvcc#branch vvio#branch viref#branch
tran {step_cap} {t_stop} 0 {step_cap}
let vemf = v(s)
let vout = v(rfout)
let pdc = -(v(vccs) * vvcc#branch + v(vios) * vvio#branch) + v(refs) * viref#branch
wrdata tr_tone.dat vemf vout pdc
.endc
.end
"""

DECKS["tr_wake"] = """\
Algem model bench, transistors: wake-up after EN rises (as benches/wake.sp)
* Rails and the reference's supply ramp from 0 in 20 ns with EN low; EN rises at 200 ns
* through 1 kohm with a 100 ps edge; {wake_stop}s. No RF: RFIN and RFOUT in 50 ohm.
.include {root}/benches/lib/sources.spice
.include {circuit}
""" + FIXTURE_RAMP + """\
ven ens 0 pwl(0 0 200n 0 200.1n {{vdd}})
ren ens en 1k
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem
.control
set wr_singlescale
set wr_vecnames
save l.xdut.xs1.xx3.l1#branch l.xdut.xs2.xx3.l1#branch l.xdut.xs3.xx3.l1#branch
save vvcc#branch vvio#branch viref#branch iref
tran 0.1n {wake_stop}
let ic1 = -l.xdut.xs1.xx3.l1#branch
let ic2 = -l.xdut.xs2.xx3.l1#branch
let ic3 = -l.xdut.xs3.xx3.l1#branch
let ivcc = -vvcc#branch
let ivio = -vvio#branch
let iiref = viref#branch
let viref_pin = v(iref)
wrdata tr_wake.dat ic1 ic2 ic3 ivcc ivio iiref viref_pin
.endc
.end
"""

DECKS["tr_off"] = """\
Algem model bench, transistors: the sleeping macro's pin currents (as benches/off.sp)
* EN held low through 1 kohm; rails and the reference's supply ramp from 0 in 20 ns; 2 us.
* Gear: the trapezoidal rule leaves a point-to-point ringing of a few nA on the rail currents.
.include {root}/benches/lib/sources.spice
.include {circuit}
""" + FIXTURE_RAMP + """\
ven ens 0 0
ren ens en 1k
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem
.option method=gear
.control
set wr_singlescale
set wr_vecnames
save vvcc#branch vvio#branch viref#branch iref
tran 1n 2u
let ivcc = -vvcc#branch
let ivio = -vvio#branch
let iiref = viref#branch
let viref_pin = v(iref)
wrdata tr_off.dat ivcc ivio iiref viref_pin
.endc
.end
"""


def tone_schedule():
    """[(pin_dbm, start_s, end_s)] of the stepped tone (LEVELS_DBM, FIRST_LEVEL_S, LEVEL_S)."""
    levels, first, length = LEVELS_DBM, FIRST_LEVEL_S, LEVEL_S
    out, t = [], 0.0
    for k, p in enumerate(levels):
        d = first if k == 0 else length
        out.append((p, t, t + d))
        t += d
    return out


def emf_amplitude(pin_dbm, r=Z0):
    """EMF amplitude of a source of resistance r whose available power is pin_dbm."""
    return math.sqrt(8.0 * r * 1e-3 * 10.0 ** (pin_dbm / 10.0))


def amp_pwl(schedule):
    """PWL of the EMF amplitude: each level held, 1 ps steps between levels."""
    pts = []
    for k, (p, t0, t1) in enumerate(schedule):
        a = emf_amplitude(p)
        pts.append((t0 + (1e-12 if k else 0.0), a))
        pts.append((t1, a))
    return " ".join(f"{t:.6g} {a:.8g}" for t, a in pts)


CURRENT_STEP = """\
* irefsrc's bench current {iref:g} A
alterparam irefv = {iref:g}
reset
op
let ic1 = -l.xdut.xs1.xx3.l1#branch
let ic2 = -l.xdut.xs2.xx3.l1#branch
let ic3 = -l.xdut.xs3.xx3.l1#branch
let iiref = i(viref)
wrdata tr_current_op_{k}.dat ic1 ic2 ic3 iiref
sp lin 2 {f_tone:g} {f_tone2:g}
wrdata tr_current_sp_{k}.dat S_2_1
"""


def write_deck(name, folder, header, netlist, root):
    """Path of DECKS[name] written as NAME.sp, header and netlist after the title."""
    sched = tone_schedule()
    text = DECKS[name].format(
        root=root, circuit=os.path.join(root, CIRCUIT), irefv_nom=f"{IREF:g}", sp_points=SP_POINTS, sp_start=f"{SP_START:g}", sp_stop=f"{SP_STOP:g}",
        current_steps="".join(CURRENT_STEP.format(iref=i, k=k, f_tone=F_TONE, f_tone2=F_TONE + 1e9)
                              for k, i in enumerate(IREF_SWEEP)), f_tone=f"{F_TONE:g}",
        f_tone2=f"{F_TONE + 1e9:g}", wake_stop=WAKE_STOP, amp_pwl=amp_pwl(sched), step_cap=TONE_STEP_CAP, t_stop=f"{sched[-1][2]:.6g}",
        levels_note=", ".join(f"{p:g}" for p in LEVELS_DBM) + f" dBm, {FIRST_LEVEL_S * 1e9:g} ns "
                    f"then {LEVEL_S * 1e9:g} ns each")
    lines = text.split("\n")
    lines[1:1] = [f".include {header}", f".include {netlist}"]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines))
    return path


def check_log(text, name):
    """Raise BenchError on an ngspice error or a failed operating point in a run's log."""
    for line in text.splitlines():
        s = line.strip()
        if re.match(r"(error|fatal)\b", s, re.I) or "Transient op" in s or \
                re.search(r"\b(simulation\(s\) aborted|timestep too small)", s, re.I):
            raise BenchError(f"{name}: ngspice: {s[:120]}")


def run_deck(name, folder, header, netlist, root):
    """Write and run one transistor deck in folder; raises BenchError when ngspice fails."""
    folder, header, netlist = (os.path.abspath(p) for p in (folder, header, netlist))
    deck = write_deck(name, folder, header, netlist, root)
    # Drop the deck's old tables
    for f in os.listdir(folder):
        if f.startswith(name) and f.endswith(".dat"):
            os.remove(os.path.join(folder, f))
    # Run it, then check its log
    print("model: running %s" % name, file=sys.stderr)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    if r.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {r.returncode}; see {log}")
    check_log(text, name)


# ---------------------------------------------------------------- reading the tables
def read_wrdata(path, names):
    """{"scale": array, name: array} of a wrdata table (complex where a name heads two
    columns); BenchError when missing, garbled or not finite."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no table (the simulation did not write it)")
    with open(path) as f:
        lines = [l for l in f.read().splitlines() if l.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no rows")
    # Read the rows under the header
    head = lines[0].split()
    rows = []
    for n, line in enumerate(lines[1:], 2):
        try:
            vals = [float(x) for x in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{n}: a line that is not numbers: {line.strip()[:60]}")
        if len(vals) != len(head):
            raise BenchError(f"{path}:{n}: {len(vals)} columns under {len(head)} names")
        rows.append(vals)
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise BenchError(f"{path}: a value that is not finite")
    # Pick each name's column or pair
    out = {"scale": a[:, 0]}
    lower = [h.lower() for h in head]
    for name in names:
        cols = [i for i, h in enumerate(lower) if i > 0 and h == name.lower()]
        if len(cols) == 1:
            out[name] = a[:, cols[0]]
        elif len(cols) == 2 and cols[1] == cols[0] + 1:
            out[name] = a[:, cols[0]] + 1j * a[:, cols[1]]
        else:
            raise BenchError(f"{path}: no column (or a garbled one) for {name}")
    return out


def _window(t, y, t0, t1):
    """The samples of y(t) (linear between points) on [t0, t1], ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if t0 < t[0] - 1e-18 or t1 > t[-1] + 1e-18 or t1 <= t0:
        raise BenchError(f"window {t0:.4g}-{t1:.4g} s outside the run {t[0]:.4g}-{t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tw, yw


def window_mean(t, y, t0, t1):
    """Mean of y(t) over [t0, t1], y linear between the simulator's points (trapezoids)."""
    tw, yw = _window(t, y, t0, t1)
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (t1 - t0))


def fundamental(t, v, freq, t0, t1):
    """Complex amplitude P at freq of v(t) over [t0, t1], v ~ Re(P exp(j 2 pi freq t))."""
    # Sum v cos and v sin by trapezoids
    tw, vw = _window(t, v, t0, t1)
    w = 2 * math.pi * freq
    yc, ys = vw * np.cos(w * tw), vw * np.sin(w * tw)
    dt = np.diff(tw)
    ca = np.sum(0.5 * (yc[1:] + yc[:-1]) * dt)
    sa = np.sum(0.5 * (ys[1:] + ys[:-1]) * dt)
    return 2.0 * (ca - 1j * sa) / (t1 - t0)


def resample(t, y, grid):
    """y(t) on grid, linear between the simulator's points; the grid must lie in the run."""
    t = np.asarray(t, dtype=float)
    if grid[0] < t[0] - 1e-18 or grid[-1] > t[-1] + 1e-18:
        raise BenchError("the resampling grid lies outside the run")
    if np.any(np.diff(t) < 0):
        raise BenchError("the run's time points are not in order")
    return np.interp(grid, t, y)


# ---------------------------------------------------------------- the blocks
def sparam_block(folder):
    d = read_wrdata(os.path.join(folder, "tr_sparam.dat"), ["S_1_1", "S_2_1", "S_1_2", "S_2_2"])
    f = d["scale"]
    want = np.linspace(SP_START, SP_STOP, SP_POINTS)
    if len(f) != SP_POINTS or np.max(np.abs(f - want)) > 1e3:
        raise BenchError(f"tr_sparam.dat: {len(f)} frequencies where {SP_POINTS} from "
                         f"{SP_START:g} to {SP_STOP:g} Hz are run")
    cx = lambda z: [[float(v.real), float(v.imag)] for v in z]
    return {"freq_hz": [float(x) for x in want], "s11": cx(d["S_1_1"]), "s21": cx(d["S_2_1"]),
            "s12": cx(d["S_1_2"]), "s22": cx(d["S_2_2"])}


def current_block(folder):
    ic, s21 = [], []
    for k in range(len(IREF_SWEEP)):
        tag = str(k)
        op = read_wrdata(os.path.join(folder, f"tr_current_op_{tag}.dat"), ["ic1", "ic2", "ic3"])
        sp = read_wrdata(os.path.join(folder, f"tr_current_sp_{tag}.dat"), ["S_2_1"])
        if abs(sp["scale"][0] - F_TONE) > 1e3:
            raise BenchError(f"tr_current_sp_{tag}.dat: first frequency {sp['scale'][0]:g} Hz")
        ic.append([float(op[k][0]) for k in ("ic1", "ic2", "ic3")])
        z = sp["S_2_1"][0]
        s21.append([float(z.real), float(z.imag)])
    return {"iref_a": list(IREF_SWEEP), "ic_a": ic, "s21_135": s21}


def tone_measure(t, vemf, vout, pdc, schedule, freq=F_TONE, periods=WINDOW_PERIODS, r=Z0):
    """(pout_dbm, phase_deg, pdc_w) per level over its last periods; phase unwrapped."""
    tw = periods / freq
    pout, ph, pw = [], [], []
    for _, t0, t1 in schedule:
        if t1 - tw < t0:
            raise BenchError("a level is shorter than its measuring window")
        po = fundamental(t, vout, freq, t1 - tw, t1)
        pe = fundamental(t, vemf, freq, t1 - tw, t1)
        if abs(pe) == 0 or abs(po) == 0:
            raise BenchError("no tone at a level")
        pout.append(10 * math.log10(abs(po) ** 2 / (2 * r) / 1e-3))
        ph.append(math.degrees(np.angle(po / pe)))
        pw.append(window_mean(t, pdc, t1 - tw, t1))
    ph = list(np.degrees(np.unwrap(np.radians(ph))))
    return pout, [float(x) for x in ph], pw


def op1db(pin, pout):
    """OP1dB against the first level, interpolated in input dB; None if not bracketed."""
    g0 = pout[0] - pin[0]
    comp = [g0 - (po - pi) for pi, po in zip(pin, pout)]
    for k in range(1, len(pin)):
        if comp[k] >= 1:
            if k < 2:
                return None
            x = (1 - comp[k - 1]) / (comp[k] - comp[k - 1])
            return pin[k - 1] + x * (pin[k] - pin[k - 1]) + g0 - 1
    return None


def compression_block(folder):
    d = read_wrdata(os.path.join(folder, "tr_tone.dat"), ["vemf", "vout", "pdc"])
    sched = tone_schedule()
    pout, ph, pdc = tone_measure(d["scale"], d["vemf"], d["vout"], d["pdc"], sched)
    return {"freq_hz": F_TONE, "pin_dbm": list(LEVELS_DBM), "pout_dbm": pout, "phase_deg": ph,
            "pdc_w": pdc}


def wake_grid():
    n0 = int(round(WAKE_BEFORE / WAKE_STEP))
    n1 = int(round(WAKE_AFTER / WAKE_STEP))
    return np.arange(-n0, n1 + 1) * WAKE_STEP


def wake_block(folder):
    names = ["ic1", "ic2", "ic3", "ivcc", "ivio", "iiref", "viref_pin"]
    d = read_wrdata(os.path.join(folder, "tr_wake.dat"), names)
    t = d["scale"]
    g = wake_grid()
    # Resample the currents; average the enabled bias
    rs = {k: resample(t, d[k], g + T_EN) for k in names[:5]}
    on = {"i_vcc_a": window_mean(t, d["ivcc"], *ON_WINDOW),
          "i_vddio_a": window_mean(t, d["ivio"], *ON_WINDOW),
          "i_iref_a": window_mean(t, d["iiref"], *ON_WINDOW),
          "v_iref_v": window_mean(t, d["viref_pin"], *ON_WINDOW)}
    wake = {"t_s": [float(x) for x in g],
            "ic_a": [[float(x) for x in rs[k]] for k in ("ic1", "ic2", "ic3")],
            "i_vcc_a": [float(x) for x in rs["ivcc"]], "i_vddio_a": [float(x) for x in rs["ivio"]]}
    return wake, on


def off_block(folder):
    d = read_wrdata(os.path.join(folder, "tr_off.dat"), ["ivcc", "ivio", "iiref", "viref_pin"])
    t = d["scale"]
    return {"i_vcc_a": window_mean(t, d["ivcc"], *OFF_WINDOW),
            "i_vddio_a": window_mean(t, d["ivio"], *OFF_WINDOW),
            "i_iref_a": window_mean(t, d["iiref"], *OFF_WINDOW),
            "v_iref_v": window_mean(t, d["viref_pin"], *OFF_WINDOW)}


def corner_env():
    """corner, temp_c, vdd, vddio from signoff's environment."""
    try:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDIO"]))
    except (KeyError, ValueError) as err:
        raise BenchError(f"signoff's corner environment is incomplete: {err}")


def transistor_blocks(folder, header, netlist, root):
    """Run the five transistor decks in folder and return the blocks (format algem-blocks-1)."""
    for name in ("tr_sparam", "tr_current", "tr_tone", "tr_wake", "tr_off"):
        run_deck(name, folder, header, netlist, root)
    corner, temp, vdd, vddio = corner_env()
    wake, on = wake_block(folder)
    return {"format": "algem-blocks-1", "corner": corner, "temp_c": temp, "vdd": vdd,
            "vddio": vddio, "iref_a": IREF_SWEEP[0], "sparam": sparam_block(folder),
            "current_sweep": current_block(folder), "compression": compression_block(folder),
            "wake": wake, "bias": {"on": on, "off": off_block(folder)}}


# ---------------------------------------------------------------- the figures
def peak_db(freq, s21, band=BAND):
    """Greatest |S21| in dB over the band's points (ends included)."""
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21)
    if s21.ndim == 2:
        s21 = s21[:, 0] + 1j * s21[:, 1]
    sel = (freq >= band[0] - 1e3) & (freq <= band[1] + 1e3)
    if np.count_nonzero(sel) < 2:
        raise BenchError("no S21 points in the band")
    mag = np.abs(s21[sel])
    if not np.all(np.isfinite(mag)) or np.min(mag) <= 0:
        raise BenchError("an S21 in the band is zero or not finite")
    return float(20 * np.log10(np.max(mag)))


def model_modules(root):
    """The project's model.fit and model.sim."""
    import importlib
    # Drop this folder from the path: model.py would hide model/
    here = os.path.dirname(os.path.abspath(__file__))
    sys.path[:] = [root] + [p for p in sys.path if os.path.abspath(p or os.curdir) != here]
    if "model" in sys.modules and not hasattr(sys.modules["model"], "__path__"):
        del sys.modules["model"]
    return importlib.import_module("model.fit"), importlib.import_module("model.sim")


def cpu_s():
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model: run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST unset",
              file=sys.stderr)
        return 2
    try:
        # Run the transistors' decks
        blocks = transistor_blocks(folder, header, netlist, root)
        path = os.path.join(folder, "blocks.json")
        with open(path, "w") as f:
            json.dump(blocks, f, indent=1)
        comp = blocks["compression"]
        p1 = op1db(comp["pin_dbm"], comp["pout_dbm"])
        # Check the tone's first level against S21 at the same bias
        s21 = complex(*blocks["current_sweep"]["s21_135"][0])
        ss_db = comp["pout_dbm"][0] - comp["pin_dbm"][0] - 20 * math.log10(abs(s21))
        ss_deg = (comp["phase_deg"][0] - math.degrees(cmath.phase(s21)) + 180) % 360 - 180
        print(f"transistors: blocks written to {path}; cpu so far {cpu_s():.1f} s")
        # Fit the card
        print("model: fitting the card", file=sys.stderr)
        fit, sim = model_modules(root)
        blocks = fit.load_blocks(path)
        params = fit.fit_model(blocks)
        card = os.path.join(folder, "algem_fit.spice")
        fit.write_card(params, card, blocks)
        # Run the model at the corner's supplies and reference
        print("model: running the model", file=sys.stderr)
        sp_dir = os.path.join(folder, "model_sp")
        wk_dir = os.path.join(folder, "model_wake")
        os.makedirs(sp_dir, exist_ok=True)
        os.makedirs(wk_dir, exist_ok=True)
        at = {"vdd": blocks["vdd"], "vddio": blocks["vddio"], "iref_a": blocks["iref_a"]}
        msp = sim.run_sp(card, sp_dir, BAND[0], BAND[1], 1e9, **at)
        mwk = sim.run_wake(card, wk_dir, freq_hz=F_TONE, **at)
        # Compare the peaks and the wake gains
        pk_tr = peak_db(blocks["sparam"]["freq_hz"], blocks["sparam"]["s21"])
        pk_mod = peak_db(msp["freq_hz"], msp["s21"])
        g100, gset = float(mwk["g100_db"]), float(mwk["gsettled_db"])
        if not (math.isfinite(g100) and math.isfinite(gset)):
            raise BenchError("the model's wake gains are not finite")
    except (BenchError, ValueError, RuntimeError, OSError, KeyError, ImportError) as err:
        print(f"model: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    # Print the reading aids, then the figures
    print(f"s21_peak_tr_db = {pk_tr:.4f}")
    print(f"s21_peak_model_db = {pk_mod:.4f}")
    print(f"wake_g100_db = {g100:.4f}")
    print(f"wake_gsettled_db = {gset:.4f}")
    if p1 is not None:
        print(f"op1db_tr_dbm = {p1:.3f}")
    print(f"tone_ss_gain_minus_s21_db = {ss_db:.3f}")
    print(f"tone_ss_phase_minus_s21_deg = {ss_deg:.2f}")
    for k in sorted(params):
        if re.fullmatch(r"(td|tau|taus|ws)\d*", k.lower()):
            print(f"{k} = {params[k]:.6g}")
    print(f"peak_gain_err_db = {abs(pk_mod - pk_tr):.4f}")
    print(f"wake_gain_err_db = {abs(g100 - gset):.4f}")
    print(f"cpu_s = {cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
