#!/usr/bin/env python3
"""kick: the post script of benches/kick.sp. Does the chain's response to short kicks grow?

benches/kick.sp kicks the whole chain, enabled and biased, at the six planes between its
blocks, at VB and at the decoupled VCC node (eight 2 ps current pulses, 30.0 to 33.5 ns), and
writes the eight node voltages to kick.dat in its run folder ($SIGNOFF_DIR). This script:

 1. resamples each node on a uniform grid (STEP) and takes out its slow part, a centred
    moving average over AVG (1 ns): what is left is the ring above about 1 GHz, without the
    bias and thermal drift that still moves tens of ns after wake (a straight drift is taken
    out exactly; an exponential one of time constant tau leaves about AVG^2 / (24 tau^2) of
    itself);
 2. takes the ring's RMS in two late windows, W1 = 44-46 ns and W2 = 58-60 ns, 10.5 ns and
    more after the last kick, when the in-band ring (Q of a few, under 1 ns) has died;
 3. prints growth, the largest over the eight nodes of RMS(W2) / RMS(W1). A response that
    decays reads under 1; a mode that grows with any time constant reads over 1 (a mode that
    grows with tau = 50 ns reads 1.32; with tau = 4.8 ns, 18), however far under the early
    ring it starts.

The row (kick_growth in signoff/algem.toml) wants growth at most 1. Each node's two levels are
printed for the log (lines without '='). It fails (exit 1, no figure) when kick.dat is missing,
garbled or too short, or when a node's ring in W1 is under FLOOR, where a growth cannot be told
from the simulator's rounding.

Usage (by signoff, as the kick bench's post script): python3 benches/kick.py [KICK.DAT]
"""
import math
import os
import sys

import numpy as np

NODES = ["s1i", "s1o", "s2i", "s2o", "s3i", "s3o", "vb", "vccd"]
STEP = 0.5e-12        # the resampling grid: the deck's own largest time step
AVG = 1e-9            # moving average taken out: the drift below about 1 GHz
W1 = (44e-9, 46e-9)   # early late window
W2 = (58e-9, 60e-9)   # late window
FLOOR = 1e-12         # V: a ring under this in W1 is not measurable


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
    """RMS of the ring (v less its centred moving average over avg) in windows w1 and w2."""
    lo, hi = w1[0] - avg, w2[1] + avg / 2 + 2 * step
    if t[0] > lo or t[-1] < hi:
        raise KickError(f"kick: the data span {t[0]:.3g}-{t[-1]:.3g} s does not cover "
                        f"{lo:.3g}-{hi:.3g} s")
    grid = np.arange(lo, hi - step, step)
    vg = np.interp(grid, t, v)
    n = int(round(avg / step)) | 1                  # an odd count: centred
    ring = vg - np.convolve(vg, np.ones(n) / n, mode="same")

    def rms(w):
        m = (grid >= w[0]) & (grid < w[1])
        return float(np.sqrt(np.mean(ring[m] ** 2)))
    return rms(w1), rms(w2)


def growth(t, volts, floor=FLOOR):
    """The largest RMS(W2) / RMS(W1) over the nodes, the node that gives it, and each node's
    (RMS W1, RMS W2). Raises KickError where a node's W1 ring is under floor."""
    levels = {}
    worst, worst_node = -math.inf, None
    for node, v in volts.items():
        r1, r2 = ring_levels(t, v)
        if not r1 > floor:
            raise KickError(f"kick: node {node}: ring {r1:.3g} V in W1 is under the "
                            f"{floor:g} V floor, so its growth is undecided")
        levels[node] = (r1, r2)
        if r2 / r1 > worst:
            worst, worst_node = r2 / r1, node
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
        print(f"kick {n}: ring {r1:.3e} V at 44-46 ns, {r2:.3e} V at 58-60 ns, ratio {r2 / r1:.3f}")
    print(f"kick: the largest ratio is at {node}")
    print(f"growth = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
