"""Kick bench post-processing."""
import math
import os
import sys

import numpy as np
from scipy.signal import savgol_filter

# the eight nodes that benches/kick.sp writes to kick.dat, in its order
NODES = ["s1i", "s1o", "s2i", "s2o", "s3i", "s3o", "vb", "vccd"]
STEP = 0.5e-12        # the resampling grid: the deck's own largest time step
# A centred cubic fit (Savitzky-Golay) takes out a drift up to a cubic exactly; a plain
# moving average left an exponential drift's curvature, read as a ring of up to 1e-7 V.
AVG = 1e-9            # span of the cubic fit taken out: the drift below about 2 GHz
# Both windows start 4.5 ns or more after the last kick (33.5 ns): the in-band ring (Q of a
# few, under 0.1 ns) has died, the rail's few-GHz ring may still stand.
W1 = (38e-9, 40e-9)   # early late window
W2 = (58e-9, 60e-9)   # late window
# A stable chain leaves 1e-10 to 2e-10 V of rounding in its late windows at every corner;
# the floor stands five times over it. A mode under 1 nV at 58-60 ns is not seen.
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
    # Check the columns, the numbers and the time axis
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
    # Check that the data cover both windows and the fit's span
    lo, hi = w1[0] - avg, w2[1] + avg / 2 + 2 * step
    if t[0] > lo or t[-1] < hi:
        raise KickError(f"kick: the data span {t[0]:.3g}-{t[-1]:.3g} s does not cover "
                        f"{lo:.3g}-{hi:.3g} s")
    # Resample on the grid and take out the drift
    grid = np.arange(lo, hi - step, step)
    vg = np.interp(grid, t, v)
    n = int(round(avg / step)) | 1                  # an odd count: centred
    ring = vg - savgol_filter(vg, n, 3)

    # Take the ring's RMS in a window
    def rms(w):
        m = (grid >= w[0]) & (grid < w[1])
        return float(np.sqrt(np.mean(ring[m] ** 2)))
    return rms(w1), rms(w2)


def growth(t, volts, floor=FLOOR):
    """The largest max(RMS W2, floor) / max(RMS W1, floor) over the nodes above floor, its
    node, and each node's (RMS W1, RMS W2); a mode growing with tau = 50 ns reads 1.49."""
    levels = {}
    worst, worst_node = -math.inf, None
    for node, v in volts.items():
        r1, r2 = ring_levels(t, v)
        levels[node] = (r1, r2)
        # Leave out a node under the floor in both windows: it has nothing to show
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
    # Read kick.dat from the run folder, or the file named
    if argv:
        path = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("kick: SIGNOFF_DIR is unset and no file was named", file=sys.stderr)
            return 1
        path = os.path.join(folder, "kick.dat")
    # Fail with no figure on missing, garbled or undecided data
    print(f"kick: reading {path}", file=sys.stderr)
    try:
        t, volts = read_kick(path)
        worst, node, levels = growth(t, volts)
    except KickError as err:
        print(err, file=sys.stderr)
        return 1
    # Print each node's two levels for the log, then the figure
    for n, (r1, r2) in levels.items():
        what = (f"ratio {max(r2, FLOOR) / max(r1, FLOOR):.3f}" if max(r1, r2) > FLOOR
                else "under the floor in both, left out")
        print(f"kick {n}: ring {r1:.3e} V at 38-40 ns, {r2:.3e} V at 58-60 ns, {what}")
    print(f"kick: the largest ratio is at {node}")
    print(f"growth = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
