"""Rail-step gain envelope."""
import math
import os
import sys

import numpy as np

# Read $SIGNOFF_DIR/railstep.txt (time, v(rfout), the tone's EMF, VCC's source) and print
# gain_step_dev_db, gain_settle_ns and the settled gains around each edge.
F_TONE = 135e9
SAMPLES_PER_PERIOD = 32
ENV_STEP_S = 0.1e-9
SETTLED_S = 10e-9
MIN_SPAN_S = 30e-9
BAND_DB = 0.1
EDGE_V = 1e-3
DRIFT_DB = 0.05


class BenchError(Exception):
    """A table or a run that the figures cannot be taken from: the bench fails."""


def read_table(path):
    """time, vo, ve, vs from a wrdata table with a header line of names."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} not found")
    with open(path) as f:
        header = f.readline().split()
    need = ["time", "vo", "ve", "vs"]
    for n in need:
        if n not in header:
            raise BenchError(f"{path}: no column '{n}' (columns: {' '.join(header)})")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise BenchError(f"{path}: {e}") from None
    if data.shape[0] < 100 or data.shape[1] != len(header):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not a run")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value that is not finite")
    cols = [data[:, header.index(n)] for n in need]
    if np.any(np.diff(cols[0]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return cols


# Demodulate over a sliding window of exactly one period: a steady tone reads 2 sqrt(I^2 + Q^2)
# exactly, a step is a one-period ramp.
def envelope(t, v, f=F_TONE, spp=SAMPLES_PER_PERIOD):
    """(times, amplitude) of the tone at f in v(t): one-period sliding I/Q demodulation on a
    uniform grid of spp points a period; each time is the window's end."""
    dt = 1.0 / (f * spp)
    tg = np.arange(t[0], t[-1], dt)
    if len(tg) < 2 * spp:
        raise BenchError("the run is shorter than two periods of the tone")
    vg = np.interp(tg, t, v)
    w = 2 * math.pi * f * tg
    ci = np.concatenate(([0.0], np.cumsum(vg * np.cos(w))))
    cq = np.concatenate(([0.0], np.cumsum(vg * np.sin(w))))
    i = (ci[spp:] - ci[:-spp]) / spp
    q = (cq[spp:] - cq[:-spp]) / spp
    return tg[spp - 1:], 2 * np.hypot(i, q)


# Pout = Ao^2 / (2 R), Pavail = Ae^2 / (8 R): G = 20 log10(Ao / Ae) + 6.02 dB.
def gain_db(t, vo, ve, step=ENV_STEP_S):
    """(times, gain in dB) of the power into 50 ohm over the available power, on a step grid."""
    te, ao = envelope(t, vo)
    _, ae = envelope(t, ve)
    if np.any(ae <= 0) or np.any(ao <= 0):
        raise BenchError("a tone amplitude of zero: no gain")
    g = 20 * np.log10(ao / ae) + 10 * math.log10(4)
    tk = np.arange(te[0], te[-1], step)
    return tk, np.interp(tk, te, g)


# Start an edge where vs first leaves its level by more than 1 mV.
def edges(t, vs, edge_v=EDGE_V):
    """Start times of the two steps of vs: where it first leaves its level by over edge_v,
    then (after the first step's level is reached) where it leaves that level."""
    out = []
    level = vs[0]
    i = 0
    n = len(vs)
    while len(out) < 2 and i < n:
        off = np.nonzero(np.abs(vs[i:] - level) > edge_v)[0]
        if len(off) == 0:
            break
        k = i + off[0]
        out.append(t[k])
        # the new level: where vs stops moving (two samples within edge_v / 10 over 0.5 ns)
        j = k
        while j < n - 1:
            later = np.nonzero(t >= t[j] + 0.5e-9)[0]
            if len(later) == 0:
                j = n
                break
            if abs(vs[later[0]] - vs[j]) < edge_v / 10:
                break
            j = later[0]
        if j >= n - 1:
            break
        level = vs[j]
        i = j
    if len(out) != 2:
        raise BenchError(f"{len(out)} steps of the VCC source found; the run needs two")
    return out


# Settle each span on its last SETTLED_S; a gain still moving there fails the run.
def step_figures(tk, g, starts, t_end, settled=SETTLED_S, band=BAND_DB):
    """Per edge: (gain before, settled gain after, largest |G - settled|, settle time)."""
    res = []
    bounds = list(starts) + [t_end]
    for k, t0 in enumerate(starts):
        t1 = bounds[k + 1]
        if t1 - t0 < MIN_SPAN_S:
            raise BenchError(f"the span after the edge at {t0 * 1e9:.1f} ns is shorter than "
                             f"{MIN_SPAN_S * 1e9:.0f} ns")
        before = (tk >= t0 - settled) & (tk < t0)
        if not before.any():
            raise BenchError(f"no gain before the edge at {t0 * 1e9:.1f} ns")
        last = (tk >= t1 - settled) & (tk < t1)
        gset = float(np.mean(g[last]))
        if np.ptp(g[last]) > DRIFT_DB:
            raise BenchError(f"the gain still moves {np.ptp(g[last]):.3f} dB over the last "
                             f"{settled * 1e9:.0f} ns after the edge at {t0 * 1e9:.1f} ns")
        # from the last grid time before the edge's start (the gain it leaves)
        span = (tk >= t0 - ENV_STEP_S) & (tk < t1)
        dev = np.abs(g[span] - gset)
        out = np.nonzero(dev > band)[0]
        ts = float(tk[span][out[-1]] - t0) if len(out) else 0.0
        res.append((float(np.mean(g[before])), gset, float(dev.max()), ts))
    return res


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, vo, ve, vs = read_table(os.path.join(folder, "railstep.txt"))
        tk, g = gain_db(t, vo, ve)
        starts = edges(t, vs)
        res = step_figures(tk, g, starts, tk[-1])
    except BenchError as e:
        print(f"railstep: {e}", file=sys.stderr)
        return 1
    # the first step is down when the level between the two steps is under the last level
    vmid = np.interp(0.5 * (starts[0] + starts[1]), t, vs)
    d1 = "down" if vs[-1] > vmid else "up"
    d2 = "up" if d1 == "down" else "down"
    for (gb, ga, dev, ts), name, t0 in zip(res, (d1, d2), starts):
        print(f"railstep: {name} step at {t0 * 1e9:.2f} ns: gain {gb:.3f} -> {ga:.3f} dB, "
              f"largest distance {dev:.3f} dB, within {BAND_DB} dB after {ts * 1e9:.2f} ns")
    print(f"gain_before_{d1}_db = {res[0][0]:.4f}")
    print(f"gain_after_{d1}_db = {res[0][1]:.4f}")
    print(f"gain_after_{d2}_db = {res[1][1]:.4f}")
    print(f"gain_static_db = {max(abs(r[1] - r[0]) for r in res):.4f}")
    print(f"gain_step_dev_db = {max(r[2] for r in res):.4f}")
    print(f"gain_settle_ns = {max(r[3] for r in res) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
