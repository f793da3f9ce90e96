"""Two-port algebra of the Gmax embedding."""

import numpy as np

# Conventions: 2x2 matrices are arrays of shape (..., 2, 2); Hz, ohm, S. Port 1 is the base
# side (stage input), port 2 the collector side (stage output).
# The embedding of one core (architecture.md, "The Gmax core and the design script"):
#     X1  line from the stage input to the base         (ABCD T1)
#     Y   the transistor with its emitter return         (ABCD Td)
#     X3  line from the collector to the stage output   (ABCD T3)
#     X2  series element between the stage input and output (feedback)
#     Yeq = Y(T1 Td T3) + (1/Z2) [[1, -1], [-1, 1]],     A = Yeq21 / Yeq12

F0 = 135e9            # frequency at which a tline's deg is given (models/tline.spice)
TLINE_SECTIONS = 4    # pi sections in models/tline.spice
TLINE_Q = 20.0        # series-inductor Q at F0 used for every line of Algem

# cap_cmim (capacitors_mod.lib of the kit): model cmim_core, CJ = cap_carea per um^2,
# CJSW = 40 aF per um of perimeter, TC1 = 3.6e-6 /K, TC2 = 2e-9 /K^2 around 27 C, and a
# 55 mohm series resistor. cornerCAP.lib scales only the area term: typ 1.0, wcs 1.1, bcs 0.9.
CMIM_AREA = 1.5e-15   # F per um^2 at typ
CMIM_PERIM = 40e-18   # F per um of perimeter (not scaled by the corner)
CMIM_TC1 = 3.6e-6
CMIM_TC2 = 2e-9
CMIM_RS = 55e-3
CMIM_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

_UNITY_FB = np.array([[1.0, -1.0], [-1.0, 1.0]])


# ---- matrix forms --------------------------------------------------------------------------

def series_abcd(z):
    """ABCD of a series impedance z (array of shape (n,) or scalar)."""
    z = np.asarray(z, dtype=complex)
    t = np.zeros(z.shape + (2, 2), dtype=complex)
    t[..., 0, 0] = 1.0
    t[..., 0, 1] = z
    t[..., 1, 1] = 1.0
    return t


def shunt_abcd(y):
    """ABCD of a shunt admittance y to ground."""
    y = np.asarray(y, dtype=complex)
    t = np.zeros(y.shape + (2, 2), dtype=complex)
    t[..., 0, 0] = 1.0
    t[..., 1, 0] = y
    t[..., 1, 1] = 1.0
    return t


def y_to_abcd(y):
    """ABCD of a two-port given by its Y matrix: A = -Y22/Y21, B = -1/Y21, C = -det/Y21,
    D = -Y11/Y21."""
    y = np.asarray(y, dtype=complex)
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    det = y11 * y22 - y12 * y21
    t = np.empty(y.shape, dtype=complex)
    t[..., 0, 0] = -y22 / y21
    t[..., 0, 1] = -1.0 / y21
    t[..., 1, 0] = -det / y21
    t[..., 1, 1] = -y11 / y21
    return t


def abcd_to_y(t):
    """Y of a two-port given by its ABCD: Y11 = D/B, Y12 = -det/B, Y21 = -1/B, Y22 = A/B."""
    t = np.asarray(t, dtype=complex)
    a, b, c, d = t[..., 0, 0], t[..., 0, 1], t[..., 1, 0], t[..., 1, 1]
    det = a * d - b * c
    y = np.empty(t.shape, dtype=complex)
    y[..., 0, 0] = d / b
    y[..., 0, 1] = -det / b
    y[..., 1, 0] = -1.0 / b
    y[..., 1, 1] = a / b
    return y


# ---- the elements --------------------------------------------------------------------------

def tline_elements(z0, deg, q=TLINE_Q, f0=F0, nsec=TLINE_SECTIONS):
    """Per-section ls, cs, rs of models/tline.spice: L_total = z0 theta / w0,
    C_total = theta / (z0 w0), each split in nsec; rs = w0 ls / q (0 for q = inf)."""
    w0 = 2 * np.pi * f0
    th = np.deg2rad(deg)
    ls = z0 * th / w0 / nsec
    cs = th / (z0 * w0) / nsec
    rs = 0.0 if np.isinf(q) else w0 * ls / q
    return ls, cs, rs


def _mul(a, b):
    """Product of two 2x2 matrices held as 4-tuples of arrays (a11, a12, a21, a22)."""
    return (a[0] * b[0] + a[1] * b[2], a[0] * b[1] + a[1] * b[3],
            a[2] * b[0] + a[3] * b[2], a[2] * b[1] + a[3] * b[3])


def _stack(t):
    """A 4-tuple of arrays of shape (n,) as an array of shape (n, 2, 2)."""
    out = np.empty(np.shape(t[0]) + (2, 2), dtype=complex)
    out[..., 0, 0], out[..., 0, 1], out[..., 1, 0], out[..., 1, 1] = t
    return out


def _tline_tuple(w, z0, deg, q, f0, nsec):
    """The ladder as a 4-tuple: one symmetric pi section M (shunt cs/2, series rs + j w ls,
    shunt cs/2; det M = 1, M11 = M22 = a) raised to nsec by Chebyshev's identity
    M^n = U_{n-1}(a) M - U_{n-2}(a) I (U of the second kind)."""
    w0 = 2 * np.pi * f0
    th = deg * np.pi / 180
    ls = z0 * th / w0 / nsec
    cs = th / (z0 * w0) / nsec
    zs = (w0 * ls / q if q != np.inf else 0.0) + 1j * w * ls
    yh = 1j * w * cs / 2
    a = 1 + zs * yh
    c = yh * (a + 1)
    u_prev, u = np.ones_like(a), 2 * a          # U_0, U_1
    for _ in range(nsec - 2):
        u_prev, u = u, 2 * a * u - u_prev
    d = u * a - u_prev
    return (d, u * zs, u * c, d)


def tline_abcd(f, z0, deg, q=TLINE_Q, f0=F0, nsec=TLINE_SECTIONS):
    """ABCD of the lumped line of models/tline.spice at frequencies f: nsec pi sections,
    each cs/2 shunt, rs + j w ls series, cs/2 shunt (adjacent halves make the ladder's cs)."""
    w = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    return _stack(_tline_tuple(w, z0, deg, q, f0, nsec))


def cmim_capacitance(side, cap="typ", temp=27.0):
    """Capacitance [F] of a square cap_cmim of the given side [m] at a cap corner and
    temperature [C], as the kit's cmim_core computes it."""
    if cap not in CMIM_CORNER:
        raise ValueError(f"unknown cap corner {cap!r}")
    s = side * 1e6
    c = CMIM_AREA * CMIM_CORNER[cap] * s * s + CMIM_PERIM * 4 * s
    dt = temp - 27.0
    return c * (1 + CMIM_TC1 * dt + CMIM_TC2 * dt * dt)


def x2_impedance(f, side, lx2, cap="typ", temp=27.0):
    """Series impedance of X2: cap_cmim (55 mohm + C) in series with its straps' lx2."""
    w = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    return CMIM_RS + 1.0 / (1j * w * cmim_capacitance(side, cap, temp)) + 1j * w * lx2


# ---- embeddings ----------------------------------------------------------------------------

def embed(ydev, f, x1, x3, z2, q=TLINE_Q):
    """Yeq of the core in its embedding: lines x1 = (z0, deg) from the input to the base and
    x3 = (z0, deg) from the collector to the output (lossy ladders of models/tline.spice), and
    the series element z2 (array over f) from the input to the output."""
    w = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    ydev = np.asarray(ydev, dtype=complex)
    y11, y12, y21, y22 = ydev[..., 0, 0], ydev[..., 0, 1], ydev[..., 1, 0], ydev[..., 1, 1]
    td = (-y22 / y21, -1.0 / y21, -(y11 * y22 - y12 * y21) / y21, -y11 / y21)
    a, b, c, d = _mul(_mul(_tline_tuple(w, x1[0], x1[1], q, F0, TLINE_SECTIONS), td),
                      _tline_tuple(w, x3[0], x3[1], q, F0, TLINE_SECTIONS))
    y2 = 1.0 / np.asarray(z2, dtype=complex)
    det = a * d - b * c
    return _stack((d / b + y2, -det / b - y2, -1.0 / b - y2, a / b + y2))


def embed_reactive(ydev, x1, x2, x3):
    """Yeq with pure reactances: X1, X3 in series with base and collector, X2 the feedback
    element: Y' = inv(inv(Y) + diag(jX1, jX3)), Yeq = Y' + (1/jX2) [[1,-1],[-1,1]]."""
    ydev = np.asarray(ydev, dtype=complex)
    z = np.linalg.inv(ydev)
    x1 = np.asarray(x1, dtype=float)
    x3 = np.asarray(x3, dtype=float)
    z = z.copy()
    z[..., 0, 0] += 1j * x1
    z[..., 1, 1] += 1j * x3
    yp = np.linalg.inv(z)
    return yp + (1.0 / (1j * np.asarray(x2, dtype=float)))[..., None, None] * _UNITY_FB


def add_feedback_cap(ydev, f, dc):
    """Y of the device with dc [F] more between base and collector (a change of Cbc)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return ydev + (1j * w * dc)[..., None, None] * _UNITY_FB


# ---- figures of merit ----------------------------------------------------------------------

def ratio_a(y):
    """A = Y21 / Y12 (its magnitude is the maximum stable gain)."""
    return y[..., 1, 0] / y[..., 0, 1]


def rollett_k(y):
    """Rollett's K from Y: (2 Re Y11 Re Y22 - Re(Y12 Y21)) / |Y12 Y21|."""
    p = y[..., 0, 1] * y[..., 1, 0]
    return (2 * y[..., 0, 0].real * y[..., 1, 1].real - p.real) / np.abs(p)


def mason_u(y):
    """Mason's unilateral gain from Y: |Y21 - Y12|^2 / (4 (Re Y11 Re Y22 - Re Y12 Re Y21))."""
    num = np.abs(y[..., 1, 0] - y[..., 0, 1]) ** 2
    den = 4 * (y[..., 0, 0].real * y[..., 1, 1].real - y[..., 0, 1].real * y[..., 1, 0].real)
    return num / den


def gmax_of_u(u):
    """The largest |A| at which K = 1 under a lossless embedding: (sqrt(U) + sqrt(U - 1))^2."""
    u = np.asarray(u, dtype=float)
    if np.any(u <= 1):
        raise ValueError(f"U = {u} is not above 1: the device has no power gain to embed")
    return (np.sqrt(u) + np.sqrt(u - 1)) ** 2


class TargetError(ValueError):
    """A target that would put |A| below Gmax (K below 1): refused."""


def target_gain(u, kt):
    """|A| = G above Gmax for a target K_t: the larger root of G + 1/G = 2 U (K_t + 1) - 2.
    A target K_t below 1 would put G below Gmax and is refused."""
    if not np.all(np.isfinite(kt)) or np.any(np.asarray(kt) < 1.0):
        raise TargetError(f"target K_t = {kt} is below 1: |A| would be below Gmax, where "
                          "the embedded core is potentially unstable (R2); refused")
    u = np.asarray(u, dtype=float)
    gmax_of_u(u)
    s = 2 * u * (np.asarray(kt, dtype=float) + 1) - 2
    return (s + np.sqrt(s * s - 4)) / 2


def check_target(g, u):
    """Refuse a target |A| = g below Gmax(U)."""
    gm = gmax_of_u(u)
    if np.any(np.asarray(g) < gm * (1 - 1e-9)):
        raise TargetError(f"target |A| = {10 * np.log10(g)} dB is below Gmax = "
                          f"{10 * np.log10(gm)} dB (K would be below 1, R2); refused")
    return g


def mag_of(g, k):
    """Maximum available gain of a two-port with |A| = g and K = k >= 1: g (k - sqrt(k^2-1))."""
    k = np.asarray(k, dtype=float)
    return g * (k - np.sqrt(np.maximum(k * k - 1, 0.0)))


def k_at_minus_g(g, u):
    """Closed form of K for A = -G under a lossless embedding: (G + 1)^2 / (2 G U) - 1."""
    return (g + 1) ** 2 / (2 * g * u) - 1


# ---- the pure-reactance curves (the starting point) -----------------------------------------

def solve_reactive(ydev, g, x2):
    """X1 and X3 (pure series reactances) that put A = Yeq21/Yeq12 at -g for a given X2.

    With Z = inv(Y) and D = det(Z + diag(jX1, jX3)), A = (Z21 + D/jX2) / (Z12 + D/jX2), so
    A = -g needs D = -jX2 (Z21 + g Z12) / (1 + g), i.e. (Z11 + jX1)(Z22 + jX3) = P with
    P = D + Z12 Z21. With Z11 + jX1 = r1 + jt, Re(P / (r1 + jt)) = Re Z22 =: r2 is the
    quadratic r2 t^2 - Im(P) t + r2 r1^2 - Re(P) r1 = 0. Returns a list of (X1, X3), one per
    real root (none, one or two)."""
    z = np.linalg.inv(np.asarray(ydev, dtype=complex))
    z11, z12, z21, z22 = z[0, 0], z[0, 1], z[1, 0], z[1, 1]
    d = -1j * x2 * (z21 + g * z12) / (1 + g)
    p = d + z12 * z21
    r1, r2 = z11.real, z22.real
    qa, qb, qc = r2, -p.imag, r2 * r1 * r1 - p.real * r1
    disc = qb * qb - 4 * qa * qc
    if disc < 0:
        return []
    out = []
    for sgn in (-1.0, 1.0):
        t = (-qb + sgn * np.sqrt(disc)) / (2 * qa)
        u = r1 + 1j * t
        out.append((t - z11.imag, (p / u).imag - z22.imag))
    return out


# ---- matching --------------------------------------------------------------------------------

def conjugate_match(y):
    """Simultaneous-conjugate source and load admittances (Ys, Yl) of a two-port with K > 1:
    Gs = sqrt((2 g11 g22 - Re P)^2 - |P|^2) / (2 g22), Bs = -b11 + Im P / (2 g22) and the same
    with 1 and 2 swapped for the load, P = Y12 Y21."""
    y11, y22 = y[..., 0, 0], y[..., 1, 1]
    p = y[..., 0, 1] * y[..., 1, 0]
    root = np.sqrt((2 * y11.real * y22.real - p.real) ** 2 - np.abs(p) ** 2)
    ys = root / (2 * y22.real) + 1j * (-y11.imag + p.imag / (2 * y22.real))
    yl = root / (2 * y11.real) + 1j * (-y22.imag + p.imag / (2 * y11.real))
    return ys, yl


def output_admittance(y, ys):
    """Admittance looking into port 2 with a source admittance ys at port 1."""
    return y[..., 1, 1] - y[..., 0, 1] * y[..., 1, 0] / (y[..., 0, 0] + ys)


def input_admittance(y, yl):
    """Admittance looking into port 1 with a load admittance yl at port 2."""
    return y[..., 0, 0] - y[..., 0, 1] * y[..., 1, 0] / (y[..., 1, 1] + yl)


def gamma_of_y(yl, z0=50.0):
    """Reflection coefficient of a load admittance yl against z0."""
    y0 = 1.0 / z0
    return (y0 - yl) / (y0 + yl)
