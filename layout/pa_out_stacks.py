# pa_out's DC paths: the kit's current-density limits and resistances, and the check that
# layout/pa_out.py runs before it writes the GDS. Imported by layout/pa_out.py (no klayout here).
#
# Source of every figure: the kit's process specification (SG13G2 Process Specification
# Rev. 1.2, $PDK_ROOT/ihp-sg13g2/libs.doc/doc): section 2.13 (sheet resistances, target
# column), 2.14 (resistance per cut, target column) and 2.15 (maximum current densities,
# 11 years at 105 C). Why that source: it is the process's own figure for a drawn wire and
# cut; the tech LEF of the standard cells gives the digital flow's rounded-up figures
# (Via1-4 20 ohm a cut, the specification's maximum), and the layout rules give no
# resistance. The target is written, not the maximum: the include holds one figure for
# every corner, and the models' corners do not move the wiring either; at the
# specification's maximum a via cut is 2.2 times its target (20 against 9 ohm).

# ---- section 2.14: resistance per cut [ohm], target ----
R_CUT = {"Cont": 17.0, "V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1}
# ---- section 2.13: sheet resistance [ohm/sq], target ----
R_SH = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018,
        "TM2": 0.011}
# ---- section 2.15: current per cut [mA] and per um of width [mA/um] ----
I_CUT = {"Cont": 0.3, "V1": 0.4, "V2": 0.4, "V3": 0.4, "V4": 0.4, "TV1": 1.4, "TV2": 10.0}
J_LINE = {"M1": 1.0, "M2": 2.0, "M3": 2.0, "M4": 2.0, "M5": 2.0, "TM1": 15.0, "TM2": 16.0}
# narrow lines: a fixed current (Metal1 0.16-0.36 um: 0.36 mA; Metal2-5 0.2-0.3 um: 0.6 mA)
I_NARROW = {"M1": (0.36, 0.36), "M2": (0.3, 0.6), "M3": (0.3, 0.6), "M4": (0.3, 0.6),
            "M5": (0.3, 0.6)}

# ---- the currents drawn for [mA] ----
# Stage 3's largest average collector current: benches/p1db.sp at fast_cold, its drive
# levels' mean Ic read in the stage's X3 line (a /tmp copy of the deck with one echo added,
# pa_out extracted, commit 0ee9a6c): at the macro's 1.0 mA a unit 10.6 mA idle and at most
# 23.3 mA in saturation (+5 dBm in); with the reference source at 2.0 mA (2.0 mA a unit,
# the most that the density choice allows) 21.0 mA idle and at most 27.35 mA (-7 dBm in).
# Drawn for the second with 20% margin.
IC3_SAT = 27.35
I3 = 1.2 * IC3_SAT                 # 32.8 mA, stage 3 in all
NX3 = 10
I_UNIT = I3 / NX3                  # 3.28 mA a unit
I_HALF = I_UNIT * NX3 / 2
BETA_MIN = 50.0                    # a floor under the card's beta at wcs and in saturation
I_BASE = I_UNIT / BETA_MIN         # a unit's base current
IREF = 2.0                         # Qref at 2.0 mA a unit (IREF at most 2.0 mA)

OPEN = {}   # path: why it is still over (printed, not refused; each is an open item)
ROWS = []   # (path, segment, current mA, what: "cuts" or "width um" or "share", amount, limit mA)


def cuts(path, seg, i_ma, layer, n):
    """n cuts of layer carrying i_ma in all."""
    ROWS.append((path, seg, i_ma, f"{n} {layer}", n * I_CUT[layer]))


def line(path, seg, i_ma, layer, w):
    """A line of layer, w um wide, carrying i_ma."""
    lim = I_NARROW[layer][1] if layer in I_NARROW and w <= I_NARROW[layer][0] + 1e-9 else \
        J_LINE[layer] * w
    ROWS.append((path, seg, i_ma, f"{layer} {w:.2f} um", lim))


def r_cuts(layer, n):
    return R_CUT[layer] / n


def r_line(layer, length, width):
    return R_SH[layer] * length / width


def table():
    """Prints every path's current, its cuts or width and its limit; returns the rows over."""
    over = [r for r in ROWS if r[2] > r[4] + 1e-9]
    print(f"* current density (process specification 2.15), drawn for stage 3 at {I3:.1f} mA "
          f"({I_UNIT:.2f} mA a unit), Qref at {IREF:.1f} mA")
    print(f"* {'path':34s} {'segment':40s} {'I [mA]':>7s} {'cuts or width':>16s} {'limit':>7s}")
    for p, s, i, what, lim in ROWS:
        flag = ("  OVER" + (f" (open: {OPEN[p]})" if p in OPEN else "")) if i > lim + 1e-9 else ""
        print(f"* {p:34s} {s:40s} {i:7.2f} {what:>16s} {lim:7.2f}" + flag)
    return over
