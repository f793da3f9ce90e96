# pa_out: current density and series resistance
# Cite the kit's process specification
# SG13G2 Process Specification Rev. 1.2 ($PDK_ROOT/ihp-sg13g2/libs.doc/doc), sections 2.13-2.15:
# the process's own figures for a drawn wire and cut. The tech LEF's are the digital flow's
# rounded-up ones, and the layout rules give no resistance.

# Set each cut's resistance [ohm]
# Section 2.14, target column.
R_CUT = {"Cont": 17.0, "V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1}
# Set each metal's sheet resistance [ohm/sq]
# Section 2.13, target column.
R_SH = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018,
        "TM2": 0.011}
# Set the maximum column
# The include's *_max values, for the review run (a via cut there is 2.2 times its target).
R_CUT_MAX = {"Cont": 22.0, "V1": 20.0, "V2": 20.0, "V3": 20.0, "V4": 20.0, "TV1": 4.0, "TV2": 2.2}
R_SH_MAX = {"M1": 0.135, "M2": 0.103, "M3": 0.103, "M4": 0.103, "M5": 0.103, "TM1": 0.021,
            "TM2": 0.0145}
FIGURES = {"target": (R_CUT, R_SH), "maximum": (R_CUT_MAX, R_SH_MAX)}
# Take the parasitic resistor's TC1 [1/K]
# Rparasitic in resistors_mod.lib: the include's resistors carry it to the 85 C corners.
TC1 = 3.53e-3
# Set the current limits
# Section 2.15, per cut [mA] and per um of width [mA/um], 11 years at 105 C.
I_CUT = {"Cont": 0.3, "V1": 0.4, "V2": 0.4, "V3": 0.4, "V4": 0.4, "TV1": 1.4, "TV2": 10.0}
J_LINE = {"M1": 1.0, "M2": 2.0, "M3": 2.0, "M4": 2.0, "M5": 2.0, "TM1": 15.0, "TM2": 16.0}
# Cap the narrow lines
# Metal1 0.16-0.36 um carries 0.36 mA; Metal2-5 0.2-0.3 um 0.6 mA.
I_NARROW = {"M1": (0.36, 0.36), "M2": (0.3, 0.6), "M3": (0.3, 0.6), "M4": (0.3, 0.6),
            "M5": (0.3, 0.6)}

# Set the currents drawn for [mA]
# Stage 3 in saturation at fast_cold, with 20% margin (doc/failures.rst).
IC3_SAT = 25.2                     # benches/p1db.sp, fast_cold, +5 dBm in, pa_out extracted
I3 = 1.2 * IC3_SAT                 # 30.2 mA, stage 3 in all
NX3 = 10                           # stage 3's units (cells/pa_out.spice)
I_UNIT = I3 / NX3                  # 3.02 mA a unit
I_HALF = I_UNIT * NX3 / 2          # a half's collector current
BETA_MIN = 50.0                    # a floor under the card's beta at wcs and in saturation
I_BASE = I_UNIT / BETA_MIN         # a unit's base current
IREF = 1.5                         # Qref at 1.5 mA a unit (design/bias.py)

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


def r_cuts(layer, n, fig="target"):
    return FIGURES[fig][0][layer] / n


def r_line(layer, length, width, fig="target"):
    return FIGURES[fig][1][layer] * length / width


def r_par(*rs):
    """Resistances in parallel."""
    return 1 / sum(1 / r for r in rs)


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


def r_stack(n, fig="target"):
    """Cut arrays in series: {cut: count}."""
    return sum(r_cuts(k, v, fig) for k, v in n.items())


def stage3_r(d, fig="target"):
    """Stage 3's series resistance at its pins from the drawing's figures d, at one column of
    the process specification (fig): ({param: ohm}, {per-unit path: ohm}, Qref's own emitter
    path [ohm]). Per half, then the halves in parallel. Base and collector: each cut array of
    the half's stack in series, then the TopMetal1 bus from the half's centroid to the pin over
    Qref. Emitter: the PCell's own Via1 (8 a unit, emitter to the Metal2 strip: Magic's C-only
    extraction and the device card see neither), then to each landing on the Metal2 strip, in
    parallel with the way up the half's Via2 array, along the Metal3-5 strips (a ladder through
    their Via3 and Via4 arrays) and down the landing's Via2 array, then down the landing's
    Metal2-5 to the seam over the ground bar."""
    STACKS, YC, YCB, YT, HALF_C, QX, NXH = (d[k] for k in ("STACKS", "YC", "YCB", "YT", "HALF_C", "QX", "NXH"))
    LAND, YE, YE3, YL, LCUTS, QE = (d[k] for k in ("LAND", "YE", "YE3", "YL", "LCUTS", "QE"))
    cA, bA, eA = STACKS["xq3a"]
    l_bus = abs(HALF_C[0] - QX)
    r_c = (r_stack(cA, fig) + r_line("TM1", l_bus, YC - YT, fig)) / 2
    r_b = (r_stack(bA, fig) + r_line("TM1", l_bus, YCB - YT, fig)) / 2
    ends = []
    for n in ("w", "aq"):
        l_end = abs(HALF_C[0] - sum(LAND[n]) / 2)
        lw = LAND[n][1] - LAND[n][0]
        r2 = r_line("M2", l_end, 2 * YE, fig)
        # Ladder the upper strips from the top
        # Metal5 beside Metal4 through the Via4 arrays, that beside Metal3 through the Via3 ones.
        z = r_line("M5", l_end, 2 * YE3, fig)
        for m, k in (("M4", "V4"), ("M3", "V3")):
            z = r_par(r_line(m, l_end, 2 * YE3, fig), r_cuts(k, eA[k], fig) + z + r_cuts(k, LCUTS[n][k], fig))
        r3 = r_cuts("V2", eA["V2"], fig) + z + r_cuts("V2", LCUTS[n]["V2"], fig)
        down = r_par(*(r_line(m, YL - YE, lw, fig) for m in ("M2", "M3", "M4", "M5")))
        ends.append(r_par(r2, r3) + down)
    r_e_half = r_cuts("V1", 8 * NXH, fig) + r_par(*ends)
    unit = {"collector": r_stack(cA, fig) * NXH, "base": r_stack(bA, fig) * NXH,
            "emitter": r_e_half * NXH}
    # Add Qref's own emitter path
    # The PCell's Via1, its Via2 array and the Metal3 strip on to the landing qb.
    r_q = r_cuts("V1", 8, fig) + r_cuts("V2", QE["V2"], fig) + r_line("M3", QE["len"], QE["w"], fig)
    return {"pa3_rb": r_b, "pa3_rc": r_c, "pa3_re": r_e_half / 2}, unit, r_q


def stage3(d):
    """Stage 3's series resistance at its pins and every row-path's current density, from the
    drawing's figures d (layout/pa_out.py's names): returns RES {param: (ohm, what)} and the
    per-unit stack resistance; appends the include's lines to d["lines"]."""
    STACKS, YC, YCB, YT, NXH = (d[k] for k in ("STACKS", "YC", "YCB", "YT", "NXH"))
    LAND, YE, YE3, YL, LCUTS, ROW1, QE, BAR, lines = (
        d[k] for k in ("LAND", "YE", "YE3", "YL", "LCUTS", "ROW1", "QE", "BAR", "lines"))
    cA, bA, eA = STACKS["xq3a"]
    r, R_UNIT, r_q = stage3_r(d)
    r_max = stage3_r(d, "maximum")[0]
    WHAT = {"pa3_rb": "base: the stacks (Via1-4, TopVia1 arrays) and the TopMetal1 bus",
            "pa3_rc": "collector: the stacks (Via1-4, TopVia1 arrays) and the TopMetal1 bus",
            "pa3_re": "emitter: the PCell's Via1, the Metal2 strip and the Metal3-5 ladder to the "
                      "landings, down the landings' Metal2-5 to the seams over the ground bar"}
    RES = {k: (v, WHAT[k]) for k, v in r.items()}
    BUDGET = {"pa3_rb": 0.3, "pa3_rc": 0.3, "pa3_re": 0.1}
    hot = 1 + TC1 * (85 - 27)
    lines.append("* Series resistance drawn at stage 3's pins (cut arrays and routes; both halves in "
                 "parallel), from the kit's process specification Rev. 1.2, sections 2.13-2.14 (target "
                 "column:")
    lines.append(f"* Via1-4 {R_CUT['V1']} ohm, TopVia1 {R_CUT['TV1']} ohm a cut; Metal2-5 "
                 f"{R_SH['M2']}, TopMetal1 {R_SH['TM1']} ohm/sq): the process's own figures; the "
                 "tech LEF's are the digital flow's rounded-up ones. circuit/stage3.spice puts them in "
                 "series (rb3, rc3, re3) with the temperature coefficient pa_tc1.")
    for k, (v, what) in RES.items():
        lines.append(f"* {k}: {what}; {v:.3f} ohm at 27 C, {v * hot:.3f} ohm at 85 C (budget "
                     f"{BUDGET[k]} ohm); {r_max[k]:.3f} ohm at the specification's maximum")
    lines.append(".param " + " ".join(f"{k}={v:.4f}" for k, (v, _) in RES.items()))
    lines.append(f"* the kit's parasitic resistor (resistors_mod.lib, Rparasitic): TC1 = {TC1} per K, "
                 f"x{hot:.3f} at 85 C against 27 C")
    lines.append(f".param pa_tc1={TC1}")
    lines.append("* the same paths at the specification's maximum column (Via1-4 "
                 f"{R_CUT_MAX['V1']} ohm, TopVia1 {R_CUT_MAX['TV1']} ohm a cut; Metal2-5 "
                 f"{R_SH_MAX['M2']}, TopMetal1 {R_SH_MAX['TM1']} ohm/sq), for the review run")
    lines.append(".param " + " ".join(f"{k}_max={v:.4f}" for k, v in r_max.items()))
    lines.append("* per npn13G2 unit (a half's stack times its 5 units; the estimated wire load of core 1's "
                 "and core 2's units): " + ", ".join(f"{k} {v:.2f} ohm" for k, v in R_UNIT.items()))
    # Check every DC path's current density
    IU, IH, IB = I_UNIT, I_HALF, I_BASE
    nxr1 = ROW1["xq3a"] / NXH                  # the collector Via1 row over the PCell's contact bar
    line("stage 3 collector, a unit", "Metal1 past the Via1 row over the contact", max(0, IU - nxr1 * 0.4), "M1", 1.85)
    for k, v in cA.items():
        cuts("stage 3 collector, a half", f"{k} array", IH, k, v)
    line("stage 3 collector bus", "TopMetal1, a half to the pin", IH, "TM1", YC - YT)
    for k, v in bA.items():
        cuts("stage 3 base, a half", f"{k} array", IB * NXH, k, v)
    line("stage 3 base strip, a unit", "Metal1 (the PCell's, 0.24 um)", IB, "M1", 0.24)
    cuts("stage 3 emitter, a unit (PCell's own)", "Via1 of the npn13G2 cell: not drawn here", IU + IB, "V1", 8)
    IEH = (IU + IB) * NXH
    WS = {m: 2 * (YE if m == "M2" else YE3) for m in ("M2", "M3", "M4", "M5")}
    SH = {m: w / sum(WS.values()) for m, w in WS.items()}        # each strip's share
    UP = {"V2": SH["M3"] + SH["M4"] + SH["M5"], "V3": SH["M4"] + SH["M5"], "V4": SH["M5"]}
    for k, v in eA.items():   # the cuts carry the shares of the strips above them
        cuts("e3: stage 3 emitter, a half", f"{k} array over the emitters", IEH * UP[k], k, v)
    for m, w in WS.items():   # the four strips in parallel, each its share by width
        line("e3: stage 3 emitter strips, to a landing", f"{m} (its share of the four)", IEH / 2 * w / sum(WS.values()), m, w)
    # Carry each landing's share to the seam
    # Half a half's return, and at the landing qb Qref's too.
    for n, v in LCUTS.items():
        i_l = IEH / 2 + (IREF if n == "qb" else 0.0)
        lw = LAND[n][1] - LAND[n][0]
        for k, c in v.items():
            cuts(f"e3: emitter landing {n}", f"{k} array", i_l * UP[k], k, c)
        for m in ("M2", "M3", "M4", "M5"):   # four metals of the same width: a quarter each
            line(f"e3: emitter landing {n}", f"{m}, down to the seam", i_l / 4, m, lw)
            line(f"e3 to gnd: the seam under landing {n}", f"{m} (the level above's join)", i_l / 4, m, lw)
    # Check Qref's emitter path
    cuts("e3: Qref emitter (PCell's own)", "Via1 of the npn13G2 cell: not drawn here", IREF, "V1", 8)
    cuts("e3: Qref emitter", "Via2 array to its Metal3 strip", IREF, "V2", QE["V2"])
    line("e3: Qref emitter", "Metal3 strip on to the landing qb", IREF, "M3", QE["w"])
    # Share the ground bar's current
    # Its metals share it by sheet conductance; a cut array carries the shares of those below.
    i_bar = IEH + IREF
    g = {m: 1 / R_SH[m] for m in ("M1", "M2", "M3", "M4", "M5")}
    for m, gm in g.items():
        line("gnd: the ground bar, a half to its end", f"{m} ({BAR['h']:.2f} um tall)", i_bar * gm / sum(g.values()), m, BAR["h"])
    for side, arr in BAR["cuts"].items():
        if side == "middle":   # between the slots: by symmetry no half's return crosses it
            continue
        below = 0.0
        for k, m in zip(("V1", "V2", "V3", "V4"), ("M1", "M2", "M3", "M4")):
            below += g[m] / sum(g.values())
            cuts(f"gnd: the ground bar, {side} piece", f"{k} array", i_bar * below, k, arr[k])
    lines.append(f"* Qref's emitter is on e3, stage 3's return, and meets half B's at the landing qb: its own "
                 f"path {r_q:.2f} ohm, a stage-3 unit's {R_UNIT['emitter']:.2f} ohm (a "
                 f"{(r_q - R_UNIT['emitter']) * IREF:.2f} mV Vbe difference at {IREF} mA a unit, not in "
                 "the netlist: there Qref sits on e3 behind re3, as every unit)")
    return RES, R_UNIT, BUDGET
