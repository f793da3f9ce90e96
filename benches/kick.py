#!/usr/bin/env python3
"""kick: the post script of benches/kick.sp. Does the chain's response to short kicks grow?

benches/kick.sp kicks the whole chain, enabled and biased, at the six planes between its
blocks, at VB and at the decoupled VCC node (eight 2 ps current pulses, 30.0 to 33.5 ns), and
writes the eight node voltages to kick.dat in its run folder ($SIGNOFF_DIR). This script:

 1. resamples each node on a uniform grid (STEP) and takes out its slow part, a centred
    cubic least-squares fit over AVG (1 ns, a Savitzky-Golay filter): what is left is the ring
    above about 2 GHz, without the bias and thermal drift that still moves tens of ns after
    wake (a drift up to a cubic in time is taken out exactly; a plain moving average left the
    curvature of an exponential drift, which read as a ring of up to 1e-7 V);
 2. takes the ring's RMS in two late windows, W1 = 38-40 ns and W2 = 58-60 ns, 4.5 ns and
    more after the last kick, when the in-band ring (Q of a few at 135 GHz, under 0.1 ns) has
    died and the slower rings (the rail's few GHz) still stand above the floor at some nodes;
 3. prints growth, the largest of max(RMS(W2), FLOOR) / max(RMS(W1), FLOOR) over the nodes
    whose ring stands above FLOOR (1 nV) in either window. A response that decays reads under
    1; a mode that grows with any time constant reads over 1 once it stands above FLOOR in W2
    (a mode that grows with tau = 50 ns reads 1.49; with tau = 4.8 ns, 64), however far under
    the early ring it starts. A node whose ring is under FLOOR in both windows has nothing to
    show and is left out. FLOOR stands five times over what a stable chain leaves in its late
    windows, 1e-10 to 2e-10 V at every corner (the simulator's own rounding; the waveforms are
    written with 12 digits, about 1e-12 V at 1 V), so that rounding cannot read as growth.
    A mode that stays under 1 nV at 58-60 ns is not seen.

The row (kick_growth in signoff/algem.toml) wants growth at most 1. Each node's two levels are
printed for the log (lines without '='). It fails (exit 1, no figure) when kick.dat is missing,
garbled or too short, or when no node's ring stands above FLOOR in either window (undecided).

Usage (by signoff, as the kick bench's post script): python3 benches/kick.py [KICK.DAT]
"""
import math
import os
import sys

import numpy as np
from scipy.signal import savgol_filter

NODES = ["s1i", "s1o", "s2i", "s2o", "s3i", "s3o", "vb", "vccd"]
STEP = 0.5e-12        # the resampling grid: the deck's own largest time step
AVG = 1e-9            # span of the cubic fit taken out: the drift below about 2 GHz
W1 = (38e-9, 40e-9)   # early late window
W2 = (58e-9, 60e-9)   # late window
FLOOR = 1e-9          # V: a ring under this is not told from the simulator's rounding


class KickError(Exception):
    """The data cannot give a figure: the bench must fail."""


def read_kick(path, nodes=NODES):
    """time and one voltage array per node from ngspice `wrdata` (a time column before each
    vector). Raises KickError on a missing, garbled or inconsistent file."""
    if not os.path.isfile(path):
        raise KickError(f"kick: no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise KickError(f"kick: {path} is garbled: {err}") from err
    if data.shape[1] != 2 * len(nodes) or data.shape[0] < 10:
        raise KickError(f"kick: {path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                        f"expected {2 * len(nodes)} columns")
    if not np.all(np.isfinite(data)):
        raise KickError(f"kick: {path} holds a value that is not a number")
    t = data[:, 0]
    for k in range(1, len(nodes)):
        if not np.array_equal(data[:, 2 * k], t):
            raise KickError(f"kick: {path}: the time columns differ")
    if np.any(np.diff(t) <= 0):
        raise KickError(f"kick: {path}: time does not rise")
    return t, {n: data[:, 2 * k + 1] for k, n in enumerate(nodes)}


def ring_levels(t, v, w1=W1, w2=W2, step=STEP, avg=AVG):
    """RMS of the ring (v less its centred cubic fit over avg) in windows w1 and w2."""
    lo, hi = w1[0] - avg, w2[1] + avg / 2 + 2 * step
    if t[0] > lo or t[-1] < hi:
        raise KickError(f"kick: the data span {t[0]:.3g}-{t[-1]:.3g} s does not cover "
                        f"{lo:.3g}-{hi:.3g} s")
    grid = np.arange(lo, hi - step, step)
    vg = np.interp(grid, t, v)
    n = int(round(avg / step)) | 1                  # an odd count: centred
    ring = vg - savgol_filter(vg, n, 3)

    def rms(w):
        m = (grid >= w[0]) & (grid < w[1])
        return float(np.sqrt(np.mean(ring[m] ** 2)))
    return rms(w1), rms(w2)


def growth(t, volts, floor=FLOOR):
    """The largest max(RMS W2, floor) / max(RMS W1, floor) over the nodes whose ring stands
    above floor in either window, the node that gives it, and each node's (RMS W1, RMS W2).
    Raises KickError when no node's ring stands above floor."""
    levels = {}
    worst, worst_node = -math.inf, None
    for node, v in volts.items():
        r1, r2 = ring_levels(t, v)
        levels[node] = (r1, r2)
        if max(r1, r2) <= floor:
            continue
        ratio = max(r2, floor) / max(r1, floor)
        if ratio > worst:
            worst, worst_node = ratio, node
    if worst_node is None:
        raise KickError(f"kick: no node's ring stands above the {floor:g} V floor in either "
                        "window, so growth is undecided")
    return worst, worst_node, levels


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("kick: SIGNOFF_DIR is unset and no file was named", file=sys.stderr)
            return 1
        path = os.path.join(folder, "kick.dat")
    try:
        t, volts = read_kick(path)
        worst, node, levels = growth(t, volts)
    except KickError as err:
        print(err, file=sys.stderr)
        return 1
    for n, (r1, r2) in levels.items():
        what = (f"ratio {max(r2, FLOOR) / max(r1, FLOOR):.3f}" if max(r1, r2) > FLOOR
                else "under the floor in both, left out")
        print(f"kick {n}: ring {r1:.3e} V at 38-40 ns, {r2:.3e} V at 58-60 ns, {what}")
    print(f"kick: the largest ratio is at {node}")
    print(f"growth = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
