"""Gmax embedding of one core."""

import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twoport as tp                                              # noqa: E402
from gmax_device import *                                         # noqa: E402,F401,F403

MARGIN_CORNER = "fast_cold"     # largest U: the margin is set here (R4)
MATCH_CORNER = "tt"             # the nominal point, where the match is chosen
F_PEAKS = (125e9, 145e9)
KT_MIN = 1.2                    # R4: K_t >= 1.2 at fast_cold
K_GUARD = 0.01                  # the solve holds K 1% above K_t: this script's embedding and
                                # the stage netlists in ngspice agree within 0.3% in K
                                # (review/cores.py), and the netlists must hold K_t
Z0_RANGE = (30.0, 90.0)         # line impedance the layout can draw (TopMetal2 over Metal1)
DEG_RANGE = (1.0, 120.0)        # the 4-section ladder stays within 2.5% of a true line's
                                # ABCD up to 120 deg at 125-145 GHz
EXACT_TOL = 1e-7                # |A + G| / G below which a point meets A = -G
FAMILY_TOL_DB = 0.1             # no exact point: the family is the sides whose least MAG
                                # shortfall is within this of the best
PICK_TOL = 0.02                 # |Gamma| distance within which Cbc sensitivity decides
SIDE_RANGE = (1.5e-6, 14e-6)    # cap_cmim side: from above the kit minimum to a size that
                                # still fits between the two line ends
VKNEE = 0.525                   # V, npn13G2 knee at the density used: 0.39 V at 1.0 mA and
                                # 0.66 V at 2.0 mA per unit (architecture, revision 3), taken
                                # straight between them at 1.5 mA
IPK_FRACTION = 0.9              # class-A peak swing, a little under the quiescent current
F_OUT = 100e9                   # candidates: unconditionally stable from here to 299 GHz
Z_REF = 50.0


def y_to_s(y, z0=Z_REF):
    eye = np.eye(2)
    return np.array([(eye - z0 * yy) @ np.linalg.inv(eye + z0 * yy) for yy in y])



# ---- the solve --------------------------------------------------------------------------------

# Embed X1 and X3 as models/tline.spice's lossy ladder, X2 as cap_cmim with its straps
# (design/twoport.py); aim |A| at G from U and K_t; pick by the load-line criterion.
class CoreProblem:
    """One core: its Y at every corner, its wire inductances, the target K_t."""

    def __init__(self, core, ysets, corners, kt, nx=None, lx2=None):
        self.core, self.corners, self.kt = core, corners, kt
        self.kd = kt * (1 + K_GUARD)    # the K that the solve aims at
        self.cd = dict(CORES.get(core, {}))
        if nx is not None:
            self.cd["nx"] = nx
        if lx2 is not None:
            self.cd["lx2"] = lx2
        self.y = {n: ysets[(core, n)].at(F_CHECK) for n in corners}
        self.fp = np.array(F_PEAKS)
        self.fc = np.array(F_CHECK)
        ym = ysets[(core, MARGIN_CORNER)]
        self.ymargin = ym.at(F_PEAKS)
        # the band at the margin corner: every row of the file from the first to the last peak
        inband = (ym.f >= F_PEAKS[0] - 1e3) & (ym.f <= F_PEAKS[1] + 1e3)
        self.fband, self.yband = ym.f[inband], ym.y[inband]
        # above the band at the margin corner, every third row (6 GHz) from F_OUT on: where
        # a candidate must stay unconditionally stable (K > 1, |Delta| < 1) by itself
        out = np.flatnonzero(ym.f >= F_OUT - 1e3)[::3]
        self.fout, self.yout = ym.f[out], ym.y[out]
        self.ipeaks = [int(np.argmin(np.abs(self.fband - fq))) for fq in F_PEAKS]
        self._cache = {}
        self.x1_max = DEG_RANGE[1]      # X1's and X3's longest lines in the solve (the
        self.x3_max = DEG_RANGE[1]      # candidate sweeps cap them)
        # MAG that A = -G would give at the peaks, G from the device's own U (the lossless
        # ideal): what a point that misses is measured against
        self.mag_target = tp.mag_of(tp.target_gain(tp.mason_u(self.ymargin), kt), kt)

    def z2(self, f, side, corner):
        c = self.corners[corner]
        return tp.x2_impedance(f, side, self.cd["lx2"], c["cap"], c["temp"])

    def yeq(self, corner, x1, x3, side, f=None, ydev=None):
        f = self.fc if f is None else f
        ydev = self.y[corner] if ydev is None else ydev
        return tp.embed(ydev, f, x1, x3, self.z2(f, side, corner))

    def embedded_margin(self, p, side, band=False):
        """Yeq at the margin corner over the band (band=True) or at the two peaks; the last
        band evaluation is kept, since the optimiser asks for the same point twice (its
        objective and its constraint)."""
        if not band:
            return tp.embed(self.ymargin, self.fp, (p[0], p[1]), (p[2], p[3]),
                            self.z2(self.fp, side, MARGIN_CORNER))
        key = (tuple(float(v) for v in p), float(side))
        y = self._cache.get(key)
        if y is None:
            if len(self._cache) > 64:
                self._cache.clear()
            y = tp.embed(self.yband, self.fband, (p[0], p[1]), (p[2], p[3]),
                         self.z2(self.fband, side, MARGIN_CORNER))
            self._cache[key] = y
        return y

    def residual(self, p, side):
        """(A + G)/G at both peaks at the margin corner, G from the embedded U and K_t, so
        that a zero residual is A = -G with K = K_t exactly."""
        y = self.embedded_margin(p, side)
        u = tp.mason_u(y)
        if np.any(u <= 1.001):
            return np.full(4, 10.0)
        g = tp.target_gain(u, self.kd)
        r = (tp.ratio_a(y) + g) / g
        return np.concatenate([r.real, r.imag])

    def shortfall(self, p, side):
        """MAG below the target at both peaks [dB] (MAG taken at K >= 1)."""
        y = self.embedded_margin(p, side, band=True)[self.ipeaks]
        mag = tp.mag_of(np.abs(tp.ratio_a(y)), np.maximum(tp.rollett_k(y), 1.0))
        return 10 * np.log10(self.mag_target / mag)

    def stable_out(self, p, side):
        """Least K and greatest |Delta| of the embedded core at the margin corner from F_OUT
        to the top of the Y file (the stages must not lean on the networks there)."""
        if len(self.fout) == 0:
            return np.inf, 0.0
        y = tp.embed(self.yout, self.fout, (p[0], p[1]), (p[2], p[3]),
                     self.z2(self.fout, side, MARGIN_CORNER))
        s = y_to_s(y)
        d = abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
        return float(np.min(tp.rollett_k(y))), float(np.max(d))

    def k_band(self, p, side):
        return tp.rollett_k(self.embedded_margin(p, side, band=True))

    def starts(self, side):
        """Starting points from the pure-reactance curves, X = Z0 sin(beta l) fitted at both
        peaks, one per branch, and two fixed ones (long X1, long X3)."""
        ym = self.ymargin
        g = tp.target_gain(tp.mason_u(ym), self.kt)
        x2 = self.z2(self.fp, side, MARGIN_CORNER).imag
        sols = [tp.solve_reactive(ym[i], g[i], x2[i]) for i in range(2)]
        out = []
        if len(sols[0]) == 2 and len(sols[1]) == 2:
            for b in range(2):
                out.append(np.array(fit_line(sols[0][b][0], sols[1][b][0])
                                    + fit_line(sols[0][b][1], sols[1][b][1])))
        out += [np.array([45.0, 110.0, 35.0, 45.0]), np.array([60.0, 30.0, 50.0, 100.0])]
        return out

    def solve_exact(self, side, starts):
        """Lines for a given C2 side that put A at -G at both peaks: the best over the
        starting points as (p, miss), miss the largest |A + G| / G."""
        lo = np.array([Z0_RANGE[0], DEG_RANGE[0]] * 2)
        hi = np.array([Z0_RANGE[1], DEG_RANGE[1]] * 2)
        best = None
        for p0 in starts:
            p0 = np.clip(p0, lo + 1e-6, hi - 1e-6)
            r = least_squares(self.residual, p0, args=(side,), bounds=(lo, hi),
                              x_scale=[30, 20, 30, 20], xtol=1e-12, ftol=1e-12,
                              gtol=1e-12, max_nfev=120)
            miss = float(np.max(np.abs(r.fun)))
            if best is None or miss < best[1]:
                best = (r.x, miss)
            if miss < EXACT_TOL:
                break
        return best

    def solve_closest(self, side, starts):
        """Lines for a given C2 side with the least MAG shortfall at the peaks that keep
        K >= K_t across the band at the margin corner: (p, rms shortfall in dB) or None."""
        bounds = [Z0_RANGE, (DEG_RANGE[0], self.x1_max), Z0_RANGE,
                  (DEG_RANGE[0], self.x3_max)]
        cons = [{"type": "ineq", "fun": lambda p: self.k_band(p, side) - self.kd}]
        best = None
        for p0 in starts:
            p0 = np.clip(p0, [b[0] + 1e-6 for b in bounds], [b[1] - 1e-6 for b in bounds])
            r = minimize(lambda p: float(np.sum(self.shortfall(p, side) ** 2)), p0,
                         method="SLSQP", bounds=bounds, constraints=cons,
                         options={"maxiter": 150, "ftol": 1e-9})
            if np.min(self.k_band(r.x, side)) < self.kd - 1e-4:
                continue
            sf = float(np.sqrt(np.mean(self.shortfall(r.x, side) ** 2)))
            if best is None or sf < best[1]:
                best = (r.x, sf)
        return best

    def metrics(self, p, side):
        """Selection figures at the match corner: the Smith-chart distance between the
        simultaneous-conjugate load and the load-line power match (mean over 125/135/145
        GHz; inf where K <= 1), and |A|'s sensitivity to Cbc in dB per fF (largest of the
        two peaks)."""
        x1, x3 = (p[0], p[1]), (p[2], p[3])
        c = self.corners[MATCH_CORNER]
        y = self.yeq(MATCH_CORNER, x1, x3, side)
        k = tp.rollett_k(y)
        ic = self.cd["nx"] * IREF
        ropt = (c["vdd"] - VKNEE) / (IPK_FRACTION * ic)
        if np.any(k <= 1):
            dist = np.inf
        else:
            ys, yl = tp.conjugate_match(y)
            yout = tp.output_admittance(y, ys)
            ypow = 1.0 / ropt - 1j * yout.imag
            dist = float(np.mean(np.abs(tp.gamma_of_y(yl) - tp.gamma_of_y(ypow))))
        sens = float(np.max(np.abs(self.dadc(MATCH_CORNER, p, side, self.fp))))
        return dist, sens, ropt

    def dadc(self, corner, p, side, f, dc=0.05e-15):
        """d(10 log10 |A|)/dCbc in dB per fF by a central difference of +-dc."""
        x1, x3 = (p[0], p[1]), (p[2], p[3])
        ydev = self.y[corner][[list(self.fc).index(fq) for fq in f]]
        val = []
        for s in (+1, -1):
            y = self.yeq(corner, x1, x3, side, f=np.array(f),
                         ydev=tp.add_feedback_cap(ydev, f, s * dc))
            val.append(10 * np.log10(np.abs(tp.ratio_a(y))))
        return (val[0] - val[1]) / (2 * dc * 1e15)


def fit_line(xa, xb):
    """(z0, deg at 135 GHz) of a line whose series reactance z0 sin(theta) is xa at 125 GHz
    and xb at 145 GHz (the pure-line starting point); the nearest such line where none fits
    exactly (a line's ratio xb/xa lies between 0 and 145/125)."""
    fa, fb = F_PEAKS
    if xa <= 0 or xb <= 0:
        return (60.0, 20.0)
    thetas = np.deg2rad(np.linspace(DEG_RANGE[0], DEG_RANGE[1], 600))
    rr = np.sin(thetas * fb / tp.F0) / np.sin(thetas * fa / tp.F0)
    th = thetas[int(np.argmin(np.abs(rr - xb / xa)))]
    z0 = xa / np.sin(th * fa / tp.F0)
    return (float(np.clip(z0, *Z0_RANGE)), float(np.rad2deg(th)))


def pick_point(prob, family):
    """Within the family: the least Smith-chart distance between the simultaneous-conjugate
    load and the power match; among points within PICK_TOL of it, the least Cbc
    sensitivity (R10)."""
    for m in family:
        m["dist"], m["sens"], _ = prob.metrics(m["p"], m["side"])
    ok = [m for m in family if np.isfinite(m["dist"])] or family
    dmin = min(m["dist"] for m in ok)
    near = [m for m in ok if m["dist"] <= dmin + PICK_TOL]
    return min(near, key=lambda m: m["sens"])


def design_core(prob, nside=12):
    """The family over C2's side, then the chosen point. For each side of a sweep, first the
    lines with the least MAG shortfall that keep K >= K_t across the band at the margin
    corner, then from there the lines that put A at -G at both peaks, if any do. The family
    is the exact points if there are any, else the sides whose least shortfall is within
    FAMILY_TOL_DB of the best. Returns a dict: family, pick, exact, miss, sweep."""
    sides = np.geomspace(SIDE_RANGE[0], SIDE_RANGE[1], nside)
    closest, exact, prev = [], [], None
    for s in sides:
        starts = ([prev] if prev is not None else prob.starts(s)[:2]) + prob.starts(s)[2:]
        sol = prob.solve_closest(s, starts)
        if sol is None:
            continue
        closest.append({"side": s, "p": sol[0], "miss": sol[1]})
        prev = sol[0]
        p, miss = prob.solve_exact(s, [sol[0]])
        if miss < EXACT_TOL:
            exact.append({"side": s, "p": p, "miss": 0.0})
    if exact:
        return {"family": exact, "pick": pick_point(prob, exact), "exact": True,
                "miss": 0.0, "sweep": closest}
    if not closest:
        raise RuntimeError(f"{prob.core}: no embedding keeps K >= {prob.kt} at "
                           f"{MARGIN_CORNER} across the band")
    # a finer sweep between the neighbours of the best side, warm-started from it
    i = int(np.argmin([m["miss"] for m in closest]))
    lo, hi = closest[max(i - 1, 0)]["side"], closest[min(i + 1, len(closest) - 1)]["side"]
    for s in np.geomspace(lo, hi, 9)[1:-1]:
        if any(abs(s / m["side"] - 1) < 1e-6 for m in closest):
            continue
        sol = prob.solve_closest(s, [closest[i]["p"]])
        if sol is not None:
            closest.append({"side": s, "p": sol[0], "miss": sol[1]})
    closest.sort(key=lambda m: m["side"])
    least = min(m["miss"] for m in closest)
    family = [m for m in closest if m["miss"] <= least + FAMILY_TOL_DB]
    return {"family": family, "pick": pick_point(prob, family), "exact": False,
            "miss": least, "sweep": closest}
