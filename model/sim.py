"""Model runs in ngspice"""
import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "design"))
from bias import IREF                                             # noqa: E402

Z0 = 50.0
T_EN = 20e-9
NWIN = 20            # periods in a window
T_LEVEL = 400e-12    # twice the slowest section's settling
# Cap the step per period: trapezoidal shifts a section by (pi/N)^2/3
PTS_TONE = 64        # the tone's phase within 1.3 deg
PTS_WAKE = 32        # a difference of two runs on one grid


def _bench(card, osdi, vdd, vddio, iref_a, en_src):
    # Hold ideal rails, the reference current and EN
    return [
        ".include %s" % os.path.abspath(card),
        "vvcc vcc 0 %.6g" % vdd,
        "vvio vddio 0 %.6g" % vddio,
        "* the reference current, from its own supply at vddio",
        "vref refs 0 %.6g" % vddio,
        "iiref refs iref %.6g" % iref_a,
        "* EN through 1 kohm",
        "ven ens 0 %s" % en_src,
        "ren ens en 1k",
        "nalg rfin rfout vcc vddio iref en 0 algem_fit",
    ], (["pre_osdi %s" % os.path.abspath(osdi)] if osdi else [])


def _run(folder, name, lines, control, out_file):
    """The text of out_file after ngspice -b on NAME.sp; RuntimeError when it fails."""
    # Write the deck
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    out = os.path.join(folder, out_file)
    if os.path.exists(out):
        os.remove(out)
    text = "\n".join(lines + [".control", "set num_threads=1"] + control
                     + [".endc", ".end", ""])
    with open(deck, "w") as fh:
        fh.write(text)
    # Run it on one thread, timing its CPU
    print("sim: running %s" % deck, file=sys.stderr)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                           text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise RuntimeError("ngspice on %s: %s" % (deck, e))
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    # Log it with its CPU time last
    with open(log, "w") as fh:
        fh.write(p.stdout + p.stderr + "cpu_s = %.2f\n" % cpu)
    if p.returncode != 0 or not os.path.exists(out):
        tail = "\n".join((p.stdout + p.stderr).strip().split("\n")[-8:])
        raise RuntimeError("ngspice on %s failed (exit %d, see %s):\n%s"
                           % (deck, p.returncode, log, tail))
    with open(out) as fh:
        return fh.read()


def _table(text, ncol):
    v = np.fromstring(text, sep=" ")
    if v.size == 0 or v.size % ncol or not np.all(np.isfinite(v)):
        raise RuntimeError("ngspice output: %d numbers, not rows of %d finite ones"
                           % (v.size, ncol))
    return v.reshape(-1, ncol)


def run_sp(card, folder, f_start_hz, f_stop_hz, f_step_hz, osdi=None,
           vdd=1.2, vddio=3.3, iref_a=IREF):
    """The model's S-parameters between 50 ohm ports on a linear grid."""
    n = int(round((f_stop_hz - f_start_hz) / f_step_hz)) + 1
    if n < 1:
        raise RuntimeError("run_sp: empty frequency range")
    lines, pre = _bench(card, osdi, vdd, vddio, iref_a, "%.6g" % vdd)
    lines = ["Algem model: S-parameters, 50 ohm ports"] + lines + [
        "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
        "vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"]
    control = pre + ["sp lin %d %.9g %.9g" % (n, f_start_hz, f_stop_hz),
                     "wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2"]
    d = _table(_run(folder, "sp", lines, control, "sp.txt"), 12)
    if len(d) != n:
        raise RuntimeError("run_sp: %d points, expected %d" % (len(d), n))
    return {"freq_hz": d[:, 0],
            "s11": d[:, 1] + 1j * d[:, 2], "s21": d[:, 4] + 1j * d[:, 5],
            "s12": d[:, 7] + 1j * d[:, 8], "s22": d[:, 10] + 1j * d[:, 11]}


def _windows(t, cols, freq_hz, ends, pts=PTS_TONE):
    """(a_cos, b_sin, mean) [window, column] over NWIN periods before each end time."""
    per = 1.0 / freq_hz
    tw = NWIN * per
    m = pts * 4 * NWIN
    a, b, mu = [], [], []
    for we in ends:
        tg = we - tw + (np.arange(m) + 0.5) * tw / m
        if tg[0] < t[0] or tg[-1] > t[-1]:
            raise RuntimeError("window ending at %.4g s outside the run" % we)
        # Correlate with cos and sin
        c, s = np.cos(2 * np.pi * freq_hz * tg), np.sin(2 * np.pi * freq_hz * tg)
        ys = np.array([np.interp(tg, t, col) for col in cols])
        a.append(2 * ys @ c / m)
        b.append(2 * ys @ s / m)
        mu.append(ys.mean(axis=1))
    return np.array(a), np.array(b), np.array(mu)


def _tone_lines(freq_hz, times, amps):
    pwl = " ".join("%.6g %.6g" % tv for tv in zip(times, amps))
    return ["vamp amp 0 pwl(%s)" % pwl,
            "* the tone's EMF and its 50 ohm source; RFOUT into 50 ohm",
            "bsig s 0 v = v(amp) * sin(2 * 3.14159265358979 * %.9g * time)" % freq_hz,
            "rs s rfin 50",
            "rl rfout 0 50"]


def _emf(pin_dbm):
    """EMF amplitude for an available power into 50 ohm: sqrt(8 z0 P)."""
    return np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10))


def run_tone(card, folder, freq_hz, pin_dbm, osdi=None, vdd=1.2, vddio=3.3, iref_a=IREF):
    """Output power, phase and DC power for each level of available input power."""
    pin = np.atleast_1d(np.asarray(pin_dbm, dtype=float))
    if pin.size < 1 or not np.all(np.isfinite(pin)):
        raise RuntimeError("run_tone: no finite levels")
    # Step the EMF in levels
    amp = _emf(pin)
    times, amps = [], []
    for k, a in enumerate(amp):
        t0 = k * T_LEVEL
        times += [t0 + (1e-12 if k else 0.0), t0 + T_LEVEL]
        amps += [a, a]
    tstop = len(pin) * T_LEVEL
    lines, pre = _bench(card, osdi, vdd, vddio, iref_a, "%.6g" % vdd)
    lines = ["Algem model: a %.4g GHz tone in levels" % (freq_hz / 1e9)] + lines \
        + _tone_lines(freq_hz, times, amps) + [".options method=trap"]
    # Run the tone with its step capped
    step = 1.0 / (freq_hz * PTS_TONE)
    control = pre + ["tran %.4g %.6g 0 %.4g" % (step, tstop, step),
                     "let pdc = -(vvcc#branch * %.6g + vvio#branch * %.6g + vref#branch * %.6g)"
                     % (vdd, vddio, vddio),
                     "wrdata tone.txt v(rfout) pdc"]
    d = _table(_run(folder, "tone", lines, control, "tone.txt"), 4)
    t, vo, pdc = d[:, 0], d[:, 1], d[:, 3]
    # Read each level's last window
    ends = (np.arange(len(pin)) + 1) * T_LEVEL - 2e-12
    a, b, mu = _windows(t, [vo, pdc], freq_hz, ends)
    va = np.hypot(a[:, 0], b[:, 0])
    if np.any(va <= 0):
        raise RuntimeError("run_tone: no output at a level")
    return {"pin_dbm": pin,
            "pout_dbm": 10 * np.log10(va ** 2 / (2 * Z0) / 1e-3),
            "phase_deg": np.degrees(np.arctan2(a[:, 0], b[:, 0])),
            "pdc_w": mu[:, 1]}


def _wake_run(card, folder, name, freq_hz, osdi, en_src, vdd, vddio, iref_a, ends, awake=True):
    # Run a -40 dBm tone from the first window on
    a = float(_emf(-40.0))
    tstop = ends[-1] + 1e-12
    lines, pre = _bench(card, osdi, vdd, vddio, iref_a, en_src)
    lines = ["Algem model: the gain of a -40 dBm tone after EN"] + lines \
        + _tone_lines(freq_hz, [0.0, tstop], [a, a]) + [".options method=trap"]
    step = 1.0 / (freq_hz * PTS_WAKE)
    tstart = ends[0] - NWIN / freq_hz - 1e-12
    control = pre + ["tran %.4g %.6g %.6g %.4g" % (step, tstop, max(tstart, 0.0), step),
                     "wrdata %s.txt v(rfout)" % name]
    d = _table(_run(folder, name, lines, control, name + ".txt"), 2)
    # Drop the waveform (some 15 MB)
    os.remove(os.path.join(folder, name + ".txt"))
    ca, sb, _ = _windows(d[:, 0], [d[:, 1]], freq_hz, ends, PTS_WAKE)
    va = np.hypot(ca[:, 0], sb[:, 0])
    # Refuse a silent last window where the amplifier must be awake (EN high throughout); after
    # EN rises, silence is a stage whose delay outlasts the windows
    if not np.all(np.isfinite(va)) or (awake and not va[-1] > 0):
        raise RuntimeError(f"run_wake: no output in the last window of the {name} run")
    # Floor a silent window at 1 fV (-250 dB)
    return 10 * np.log10(np.maximum(va, 1e-15) ** 2 / (2 * Z0) / 1e-3) - (-40.0)


def run_wake(card, folder, freq_hz=135e9, osdi=None, vdd=1.2, vddio=3.3, iref_a=IREF):
    """The 135 GHz gain after EN rises, window by window; g100_db and gsettled_db."""
    # End the windows 100 ns after EN's edge
    tw = NWIN / freq_hz
    t100 = T_EN + 100e-9
    nwin = int((t100 - T_EN) / tw)
    ends = t100 - tw * np.arange(nwin)[::-1]
    en = "pwl(0 0 %.6g 0 %.6g %.6g)" % (T_EN, T_EN + 100e-12, vdd)
    # Run with EN rising, then with EN high
    g = _wake_run(card, folder, "wake", freq_hz, osdi, en, vdd, vddio, iref_a, ends, awake=False)
    gs = _wake_run(card, folder, "settled", freq_hz, osdi, "%.6g" % vdd, vdd, vddio, iref_a,
                   ends[-1:])
    return {"t_s": ends - T_EN, "gain_db": g, "g100_db": float(g[-1]),
            "gsettled_db": float(gs[-1])}
