# pa_out: drawn output stage and bias mirror
import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pa_out_stacks as ST  # noqa: E402  the kit's figures and the density check
import pa_out_fill as PF  # noqa: E402  the fill
import pa_out_draw as PD  # noqa: E402  the drawing primitives

OUT = globals().get("out", "build/gds")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# Read X2's side
def _c2_side():
    """X2's side from design/gmax_values.spice (core3_c2_side), on the 5 nm grid, as '2.49u'."""
    for ln in open(os.path.join(ROOT, "design", "gmax_values.spice")):
        for kv in ln.split():
            if kv.startswith("core3_c2_side="):
                return f"{round(float(kv.split('=')[1]) * 1e6 / 0.005) * 0.005:.3f}u"
    raise RuntimeError("design/gmax_values.spice: no core3_c2_side")


C2_SIDE = _c2_side()  # core3_c2_side, which design/gmax.py writes, on the 5 nm grid
# List the devices
# Keep the table equal to cells/pa_out.spice: the check below prints each difference.
DEV = {
    "xq3a": ("npn13G2", {"Nx": 5}), "xq3b": ("npn13G2", {"Nx": 5}),
    "xqref": ("npn13G2", {"Nx": 1}), "xqd": ("npn13G2", {"Nx": 1}),   # xqd: the row's dummies
    "xc23": ("cmim", {"w": C2_SIDE, "l": C2_SIDE}),
    # Split each array unit in two pieces: R_B's (and the dummies') meet at m3, R_ref's at mq
    "xrb3a": ("rppd", {"w": "0.5u", "l": "19u", "b": "0"}), "xrb3b": ("rppd", {"w": "0.5u", "l": "19u", "b": "0"}),
    "xrrefa": ("rppd", {"w": "0.5u", "l": "12.5u", "b": "0"}), "xrrefb": ("rppd", {"w": "0.5u", "l": "25.5u", "b": "0"}),
    "xri3": ("rppd", {"w": "0.5u", "l": "1u", "b": "0"}), "xci3": ("cmim", {"w": "14.45u", "l": "14.45u"}),
    "xmsh3": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "xmsw": ("pmosHV", {"w": "20u", "l": "0.45u", "ng": "2"}),
    "xmf": ("nmosHV", {"w": "40u", "l": "0.45u", "ng": "4"}), "xrs": ("rppd", {"w": "1u", "l": "14u", "b": "0"}),
    "xmc": ("nmosHV", {"w": "40u", "l": "0.45u", "ng": "4"}), "xmd": ("nmosHV", {"w": "24u", "l": "0.45u", "ng": "1"}),
    "xrd": ("rppd", {"w": "0.5u", "l": "17.5u", "b": "0"}), "xmcl": ("nmosHV", {"w": "10u", "l": "0.45u", "ng": "1"}),
    "xmcv": ("pmosHV", {"w": "40u", "l": "0.45u", "ng": "4"}), "xrz": ("rppd", {"w": "4u", "l": "4u", "b": "0"}),
    "xcrep": ("cmim", {"w": "5u", "l": "5u"}), "xrrep": ("rppd", {"w": "0.5u", "l": "12.5u", "b": "0"}),
    # Draw Ccomp and the VB decoupling as 2 x 2 arrays of half-side units (LVS merges them)
    "xcc": ("cmim", {"w": "50u", "l": "50u"}), "xcvb": ("cmim", {"w": "10u", "l": "10u"}),
    "xrdmp": ("rppd", {"w": "40u", "l": "0.5u", "b": "0"}), "xcd": ("cmim", {"w": "40u", "l": "40u"}),  # xcd1..4
}
# Set each MOS's largest average current [mA]
# The cascode and the clamps carry IREF; the follower its sink and the stages' base currents.
MOS_I = {"xmc": ST.IREF, "xmcl": ST.IREF, "xmcv": ST.IREF, "xmf": 0.6, "xmsw": 0.7, "xmd": 0.15,
         "xmsh3": 0.05}
N_RB = 10              # R_B units (vb to b); R_ref is the array's middle unit
RB_PITCH = 2.0         # rppd array pitch [um]
PH_PER_UM = 0.8        # route inductance estimate [pH/um]

# Check the table against the schematic
# Read each device line up to its end-of-line comment (` ; `), whose words are no sizes.
print("pa_out: checking the device table against cells/pa_out.spice")
for ln in open(os.path.join(ROOT, "cells", "pa_out.spice")):
    ln = ln.split(";")[0]
    f = ln.split()
    if not f or not f[0].startswith("x") or "=" not in ln:
        continue
    key = f[0] if f[0] in DEV else f[0].rstrip("0123456789")     # xrb3a7 -> xrb3a, xcd2 -> xcd
    for k, v in (kv.split("=") for kv in f if "=" in kv and "{" not in kv):
        mine = str(DEV.get(key, ("", {}))[1].get(k, v)).replace("u", "")
        if key in DEV and k in DEV[key][1] and float(mine) != float(v.replace("u", "")):
            print(f"size differs: {f[0]} {k}={v} in cells/pa_out.spice, {DEV[key][1][k]} here")

# Open the cell
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("pa_out")
CV = PD.canvas(ly, top, DEV)        # the drawing primitives (layout/pa_out_draw.py)
L, LAST, DROPS = CV.L, CV.LAST, CV.DROPS
box, um, place, via, cut_array, stack, label, drop, rppd = (
    CV.box, CV.um, CV.place, CV.via, CV.cut_array, CV.stack, CV.label, CV.drop, CV.rppd)
METALS, CUTS = PD.METALS, PD.CUTS


def mos(key, x, y, pmos=False):
    """A MOS of DEV with its straps (layout/pa_out_draw.py), a substrate tie in the mirror band."""
    return PD.mos(CV, ST, key, x, y, MOS_I[key], RAIL, y < YR - 20, pmos)


# Draw the npn row
print("pa_out: drawing the npn row, its buses and the emitter return")
YR = 205.25                     # row's device centre line (RTOP + YG2 + 0.7: the ground bar above the R_B array)
RAIL = 106.9                    # ground rail under the mirror band
X0 = 50.0
YBUS = 3.45                     # collector and base TopMetal1 buses' centre lines, off YR
NXH = DEV["xq3a"][1]["Nx"]        # a half's emitters (the halves are equal)
assert DEV["xq3b"][1]["Nx"] == NXH, "stage 3's halves differ"
EXT = (NXH - 1) * 1.85          # a half's emitter spread (7.4 um at Nx=5)
GAP = 6.7                       # emitter to emitter across each gap of the row
XDW = X0 + 3.35                 # the west dummy; then half A, Qref, half B, the east dummy
XA = XDW + GAP
QX = XA + EXT + GAP
XB = QX + GAP
XDE = XB + EXT + GAP
row = [("xqd", XDW, 0), ("xq3a", XA, EXT), ("xqref", QX, 0), ("xq3b", XB, EXT), ("xqd", XDE, 0)]
YC, YB1 = 4.6, 2.45              # the collector stack's outer edge and the base Metal1 plate's, off YR
YCB = 5.4                        # the base stack's outer edge, off YR: 0.25 ohm at 27 C (0.3 at 85 C)
YU, YT = 1.6, 1.9                # the upper plates' and the TopMetal1 buses' inner edges, off YR
YE, YE3 = 0.8, 0.6               # the emitter strips' half heights: Metal2, Metal3-5
YL = 7.0                         # the emitter landings' bottom, off YR (1.6 um under the base stack)
YG2 = 10.51                      # the ground bar's bottom, off YR (3.27 um tall under the seam)
ROW1 = {}                        # per device: the collector Via1 array's columns
STACKS = {}                      # per device: {cut: count} of collector, base and emitter
for key, x, ext in row:
    place(key, x, YR)
    # Stack the same metal over every device
    # The halves go on to Metal5 and up TopVia1 arrays to the TopMetal1 buses.
    hi = "M5" if ext else "M3"
    x1, x2 = x - 0.925, x + ext + 0.925
    ycs = 1.02 if ext else 1.01
    box("M1", x1, YR + ycs, x2, YR + YC)
    box("M2", x1, YR + 1.05, x2, YR + YC)
    c = {"V1": cut_array("V1", x1, YR + 1.05, x2, YR + YC)}
    ROW1[key] = LAST[1]
    c.update(stack(x1, YR + YU, x2, YR + YC, "M2", hi))
    box("M1", x1 - 0.05, YR - YB1, x2 + 0.05, YR - 1.02)
    box("M2", x1 - 0.05, YR - YCB, x2 + 0.05, YR - 1.3)    # Metal2 nearer: three Via1 rows
    b = {"V1": cut_array("V1", x1 - 0.05, YR - YB1, x2 + 0.05, YR - 1.3)}
    b.update(stack(x1 - 0.05, YR - YCB, x2 + 0.05, YR - YU, "M2", hi))
    box("M2", x1, YR - YE, x2, YR + YE)
    e = stack(x1, YR - YE3, x2, YR + YE3, "M2", hi)
    if ext:
        c["TV1"] = cut_array("TV1", x1, YR + YT, x2, YR + YC)
        b["TV1"] = cut_array("TV1", x1, YR - YCB, x2, YR - YT)
    STACKS[key] = (c, b, e)
    # Contact the ring's bottom segment
    k = x - 2.9
    while k <= x + ext + 2.9:
        box("Cont", k - 0.08, YR - 2.96, k + 0.08, YR - 2.8)
        k += 0.4
XW, XE = X0, XDE + 3.35
# Lay the ground under the row
# None under the base stacks: their capacitance to ground loads stage 3's input.
box("M1", XW - 1.2, YR - 3.1, XE, YR - 2.68)
box("M1", XW - 1.2, YR - YG2, XA - 1.775 - 1.0, YR - 2.68)
box("M1", XB + EXT + 1.775 + 1.0, YR - YG2, XE, YR - 2.68)
# Run the TopMetal1 buses
# Thick and far from the substrate; their coupling across the 2.4 um gap adds to X2.
BX1, BX2 = XA - 0.85, XB + EXT + 0.85
XRB = XW - 2.6                   # the R_B feed's riser, west of the row
box("TM1", BX1, YR + YT, BX2, YR + YC)                        # collector bus c
box("TM1", XRB - 0.82, YR - YCB, BX2, YR - YT)                 # base bus b
label("TM1", "c", QX, YR + (YT + YC) / 2)
label("TM1", "b", QX, YR - (YT + YCB) / 2)
# Return the emitters to the landings
# e3 stays a pin apart from gnd: the seams over the ground bar are the level above's join.
QCX = QX - 1.75                  # Qref's collector drop (Metal2, then Metal4), west of Qref
QBX = QX + 1.55                  # Qref's base drop (Metal2), east of Qref
LAND = {"w": (XDW + 1.775, XA - 1.775), "aq": (XA + EXT + 1.775, QCX - 0.75),
        "qb": (QX + 2.45, XB - 1.775), "e": (XB + EXT + 1.775, XDE - 1.775)}
LCUTS = {}
for n, (lx1, lx2) in LAND.items():
    box("M2", lx1, YR - YL, lx2, YR + YE)
    LCUTS[n] = stack(lx1, YR - YL, lx2, YR + YE3, "M2", "M5")
for xh, (wl, el) in ((XA, ("w", "aq")), (XB, ("qb", "e"))):
    for m in ("M2", "M3", "M4", "M5"):
        h = YE if m == "M2" else YE3
        box(m, LAND[wl][0], YR - h, LAND[el][1], YR + h)
for m in ("M4", "M5"):   # the halves' returns joined over Qref (its own stacks stop at Metal3)
    box(m, LAND["aq"][0], YR - YE3, LAND["qb"][1], YR + YE3)
label("M2", "e3", sum(LAND["aq"]) / 2, YR - 4.4)
# Draw the ground bar
# Metal2 and Metal4 are slotted where Qref's drops cross it.
SW = 0.24                        # space beside a line wider than 0.39 um over a run past 1 um (Mn.e)
YG1 = YL + SW                    # the bar's top: SW under the landings, both wide
BX_W, BX_E = XW - 1.2, XE
SLOT = {"M2": (QBX - 0.2 - SW, QBX + 0.2 + SW), "M4": (QCX - 0.5 - SW, QCX + 0.5 + SW)}
for m in ("M1", "M2", "M3", "M4", "M5"):
    if m in SLOT:
        box(m, BX_W, YR - YG2, SLOT[m][0], YR - YG1)
        box(m, SLOT[m][1], YR - YG2, BX_E, YR - YG1)
    else:
        box(m, BX_W, YR - YG2, BX_E, YR - YG1)
PIECES_G = {"west": (BX_W, SLOT["M4"][0]), "middle": (SLOT["M4"][1], SLOT["M2"][0]),
            "east": (SLOT["M2"][1], BX_E)}
BAR = {"h": YG2 - YG1, "cuts": {}}
for side, (gx1, gx2) in PIECES_G.items():
    BAR["cuts"][side] = {k: cut_array(k, gx1, YR - YG2, gx2, YR - YG1) for k in ("V1", "V2", "V3", "V4")}
label("M1", "gnd", BX_W + 1.0, YR - (YG1 + YG2) / 2)
# Tie the dummies to the ring
for x, sgn in ((XDW, -1), (XDE, 1)):
    xb = x + sgn * 1.4
    box("M1", x, YR + 1.01, xb, YR + 1.25)
    box("M1", x, YR - 1.26, xb, YR - 1.02)
    box("M2", x, YR - 0.5, xb + sgn * 0.2, YR + 0.5)
    box("V1", xb - 0.095, YR - 0.095, xb + 0.095, YR + 0.095)
    box("M1", xb - 0.2, YR - 3.08, xb + 0.2, YR + 1.25)
# Bring out Qref's terminals
# Its emitter meets half B's return at the landing qb, within 0.3 ohm of a unit's path.
box("M2", QCX - 0.5, YR + 1.85, QX, YR + 2.85)
box("M2", QX, YR - 2.3, QBX + 0.5, YR - 1.3)
box("M3", QX + 0.925, YR - YE3, LAND["qb"][0] + 0.1, YR + YE3)
QE = {"V2": STACKS["xqref"][2]["V2"], "len": LAND["qb"][0] - (QX + 0.925), "w": 2 * YE3}

# Place X2 north of the row
print("pa_out: drawing X2 and the R_B array")
X2S = um("xc23")
X2X, X2Y = QX - X2S / 2, YR + 6.6
place("xc23", X2X, X2Y)
box("TM1", X2X - 0.04, X2Y - 0.04, X2X + X2S + 0.04, X2Y + X2S + 0.04)   # the PCell's small top plate is under TM1.a
X2C = (X2X + X2S / 2, X2Y + X2S / 2)   # both pins on the plates' centre
label("TM1", "in", *X2C)
label("M5", "out", *X2C)

# Draw the R_B array
# R_ref in the middle, a dummy at each end; each unit two pieces joined on Metal1 (pSD.b).
RTOP = YR - YG2 - 0.74                # top contacts' centre, under the ground bar (194 um)
HEAD = 1.56                           # piece to piece: two 0.43 um heads and their gap
PIECES = {"b": ("xrb3a", "xrb3b"), "qb": ("xrrefa", "xrrefb"), "dummy": ("xrb3a", "xrb3b")}
units = ["dummy"] + ["b"] * (N_RB // 2) + ["qb"] + ["b"] * (N_RB - N_RB // 2) + ["dummy"]
mid = units.index("qb")
LEN = {k: um(k) for v in PIECES.values() for k in v}
assert len({LEN[a] + LEN[b] for a, b in PIECES.values()}) == 1, "array units differ in length"
ry = RTOP - 0.28 - HEAD - LEN["xrb3a"] - LEN["xrb3b"]      # the pieces' bottom
rb = []
for i, u in enumerate(units):
    rx = QBX - 0.25 + (i - mid) * RB_PITCH
    ka, kb = PIECES[u]
    bot, _ = rppd(ka, rx, ry)
    _, tp = rppd(kb, rx, ry + LEN[ka] + HEAD)
    ym = ry + LEN[ka] + HEAD / 2                            # the middle node
    box("M1", rx + 0.02, ym - HEAD / 2 + 0.13, rx + 0.48, ym + HEAD / 2 - 0.13)
    rb.append((u, bot, tp))
    if u == "b":
        via(tp[0], tp[1], "M1", "M3")
        via(tp[0], ym, "M1", "M3")
    elif u == "dummy":
        box("M1", rx + 0.02, bot[1], rx + 0.48, tp[1])        # shorted on itself (vb)
    else:
        via(tp[0], tp[1], "M1", "M2")
RBOT = rb[0][1][1]
box("M1", rb[0][1][0] - 0.23, RBOT - 0.4, rb[-1][1][0] + 0.23, RBOT + 0.15)   # vb bar
# Strap the R_B tops to the base bus
box("M3", XRB - 0.3, RTOP - 0.3, rb[-2][2][0] + 0.3, RTOP + 0.3)
box("M3", XRB - 0.3, RTOP, XRB + 0.3, YR - YBUS)
via(XRB, YR - YBUS, "M3", "TM1")
# Strap the R_B middles (m3)
YM3 = ry + LEN["xrb3a"] + HEAD / 2
XM3 = 131.1
box("M3", rb[1][1][0] - 0.3, YM3 - 0.3, XM3 + 0.3, YM3 + 0.3)
via(XM3, YM3, "M3", "M5")

# Lay out the channel
# One Metal3 track a net, from its first tap to its last.
print("pa_out: drawing the channel and the mirror band")
NETS = ["gnd", "vb", "iref", "vsw", "vg", "vccd", "xz", "qc", "qb", "vddio", "enb_hv"]
# Set each net's largest average current [mA]
# IREF on iref, qc and gnd; the follower's current, with the stages' base currents, on vb.
NET_I = {"gnd": ST.IREF, "iref": ST.IREF, "qc": ST.IREF, "vb": 0.7, "vsw": 0.7, "vddio": 0.7,
         "vg": 0.15, "vccd": 0.15, "xz": 0.0, "qb": 0.05, "enb_hv": 0.0}
TW = {n: 1.4 if i > 1.0 else 0.5 for n, i in NET_I.items()}          # track widths
TW["xz"] = 1.4          # Ccomp's track: its branch's resistance, not its current, sets it
def wfor(i):
    """A drop's and its tap's width for i mA: Metal2 at 2 mA/um, Via2 at 0.4 mA a cut."""
    return 1.0 if i > 1.0 else 0.8 if i > 0.4 else 0.4


DW = {n: wfor(i) for n, i in NET_I.items()}   # drop widths
# Stack the tracks
TY, _y = {}, 136.5 - 0.25
for n in NETS:
    TY[n] = _y + TW[n] / 2
    _y += TW[n] + 0.8
TAPS = {n: [] for n in NETS}


def tap(x, net, hi="M3", i=None, w=None):
    """A Via2 array onto net's track at x from a drop (as wide as the drop), or a via from the
    track up to metal hi."""
    TAPS[net].append(x)
    if hi != "M3":
        return via(x, TY[net], "M3", hi)
    w, tw = wfor(NET_I[net] if i is None else i) if w is None else w, TW[net]
    box("M2", x - w / 2, TY[net] - tw / 2, x + w / 2, TY[net] + tw / 2)
    box("M3", x - w / 2, TY[net] - tw / 2, x + w / 2, TY[net] + tw / 2)
    n = cut_array("V2", x - w / 2, TY[net] - tw / 2, x + w / 2, TY[net] + tw / 2)
    ST.cuts(f"{net}, a tap at x {x:.1f}", "Via2 array onto its track", NET_I[net] if i is None else i, "V2", n)


def up(pt, net, m1=True, i=None, w=None):
    """Take a terminal at pt (on Metal1, else Metal2) on a Metal2 drop to its net's track;
    i: the terminal's current [mA] (the net's by default)."""
    i = NET_I[net] if i is None else i
    w = wfor(i) if w is None else w
    if m1:
        for m in ("M1", "M2"):
            box(m, pt[0] - max(w, 0.41) / 2, pt[1] - 0.205, pt[0] + max(w, 0.41) / 2, pt[1] + 0.205)
        n = cut_array("V1", pt[0] - max(w, 0.41) / 2, pt[1] - 0.205, pt[0] + max(w, 0.41) / 2, pt[1] + 0.205)
        ST.cuts(f"{net}, a drop at x {pt[0]:.1f}", "Via1 from the terminal", i, "V1", n)
    drop(pt[0], pt[1], TY[net], net, w)
    ST.line(f"{net}, a drop at x {pt[0]:.1f}", "Metal2 drop", i, "M2", w)
    tap(pt[0], net, i=i)


# Drop the row's nets to the channel
# Take qc on Metal4 over the R_B array, whose via stacks hold Metal2 pads 2 um apart.
box("M2", QCX - 0.5, YR - YL, QCX + 0.5, YR + 2.35)
for m in ("M3", "M4"):
    box(m, QCX - 0.5, YR - YL, QCX + 0.5, YR - YL + 2.0)
box("M4", QCX - 0.5, TY["qc"] - TW["qc"] / 2, QCX + 0.5, YR - YL + 2.0)
for k in ("V2", "V3"):
    ST.cuts("qc, down past the row", f"{k} array", NET_I["qc"], k,
            cut_array(k, QCX - 0.5, YR - YL, QCX + 0.5, YR - YL + 2.0))
ST.line("qc, down past the row", "Metal2, then Metal4", NET_I["qc"], "M2", 1.0)
box("M3", QCX - 0.5, TY["qc"] - TW["qc"] / 2, QCX + 0.5, TY["qc"] + TW["qc"] / 2)
ST.cuts("qc, onto its track", "Via3 array", NET_I["qc"], "V3",
        cut_array("V3", QCX - 0.5, TY["qc"] - TW["qc"] / 2, QCX + 0.5, TY["qc"] + TW["qc"] / 2))
TAPS["qc"].append(QCX)
up((QBX, YR - 1.3), "qb", m1=False)
up((rb[1][1][0] + 1.0, RBOT - 0.12), "vb")
GX = XW - 0.6
drop(GX, YR - 2.68, TY["gnd"], "gnd", DW["gnd"])
tap(GX, "gnd")
ST.cuts("gnd, into the ground plane", "Via1 array", NET_I["gnd"], "V1",
        cut_array("V1", GX - 0.5, YR - YL, GX + 0.5, YR - 2.68))
label("M1", "gnd", XE - 2.0, YR - 4.0)   # the GND pin, on the ground

# Place the base shunt
SHX, SHY = X0 + 8.0, RTOP - 3.3
t, _ = mos("xmsh3", SHX, SHY)
via(t["d"][0], t["d"][1], "M1", "M3")
box("M3", t["d"][0] - 0.3, t["d"][1], t["d"][0] + 0.3, RTOP)
label("M1", "enb_lv", t["g"][0], t["g"][1])
box("M1", GX - 0.3, t["s"][1] - 0.15, t["s"][0] + 0.2, t["s"][1] + 0.35)
via(GX, t["s"][1], "M1", "M2")

# Draw the mirror band
BTOP = 134.0                            # top of every device's terminals
box("M1", 8.0, RAIL - 0.3, 60.0, RAIL + 0.3)   # ground rail of the band's substrate ties
box("M5", 40.0, 102.0, 42.0, RAIL + 0.3)
RAIL_CUTS = stack(40.0, RAIL - 0.3, 42.0, RAIL + 0.3, "M1", "M5")   # the rail onto the MIM ground


# Place each MOS and rppd
# A MOS takes (x, drain, gate, source); a rppd (x, top, bottom, its bottom drop's offset).
MOS_NETS = {"xmsw": (10.0, "vsw", "enb_hv", "vddio"), "xmd": (24.0, "vg", "vg", "vccd"),
            "xmc": (30.0, "iref", "vg", "qc"), "xmf": (38.0, "vsw", "iref", "vb"),
            "xmcl": (51.0, "iref", "enb_hv", "gnd"), "xmcv": (57.0, "gnd", "vg", "iref")}
RES_I = {"xrd": 0.15, "xrs": 0.35, "xrz": 0.0}   # their DC currents [mA]
RES_NETS = {"xrd": (19.0, "vsw", "vg", 1.2), "xrs": (46.0, "vb", "gnd", 1.5),
            "xrz": (67.0, "irz", "xz", 2.6)}
for key, (x, *nets) in MOS_NETS.items():       # a PMOS's well is on its source
    wf = um(key, "w") / int(DEV[key][1]["ng"])
    t, _ = mos(key, x, BTOP - wf - 0.8, pmos=DEV[key][0].startswith("pmos"))
    for term, net in zip("dgs", nets):
        up(t[term], net, m1=term == "g" or not t["m2"], i=0.0 if term == "g" else MOS_I[key])
PATH = {}   # the supply and bias branches: {name: [(what, ohm, um of route)]}
for key, (x, tnet, bnet, off) in RES_NETS.items():
    w, l = um(key, "w"), um(key)
    b_, t_ = rppd(key, x, BTOP - l - 0.43)
    if tnet == "irz":
        # Stop Ccomp's branch under the iref track
        # Its pin is irz; the Via2 array onto the track is the level above's.
        for m in ("M1", "M2"):
            box(m, t_[0] - 0.5, t_[1] - 0.205, t_[0] + 0.5, t_[1] + 0.205)
        n1 = cut_array("V1", t_[0] - 0.5, t_[1] - 0.205, t_[0] + 0.5, t_[1] + 0.205)
        drop(t_[0], t_[1], TY["iref"] + TW["iref"] / 2, "irz", 1.0)
        TAPS["iref"].append(t_[0])
        label("M2", "irz", t_[0], TY["iref"])
        PATH["cc"] = [("xrz's iref end: Via1 array", ST.r_cuts("V1", n1), 0.0),
                      ("its Metal2 drop to the iref track", ST.r_line("M2", TY["iref"] - t_[1], 1.0), TY["iref"] - t_[1]),
                      ("the join onto the track (this level's Via2 array, as drawn under it)",
                       ST.r_cuts("V2", 4), 0.0)]
    else:
        up(t_, tnet, i=RES_I[key])
    box("M1", b_[0] - w / 2 + 0.02, b_[1] - 0.15, b_[0] + off + 0.2, b_[1] + 0.15)
    if bnet == "xz":
        up((b_[0] + off, b_[1]), bnet, i=RES_I[key], w=1.0)
        PATH["cc"] += [("xrz's xz end: Metal1, Via1 array, Metal2 drop, Via2 array", ST.r_cuts("V1", 2)
                        + ST.r_line("M2", TY["xz"] - b_[1], 1.0) + ST.r_cuts("V2", 6), TY["xz"] - b_[1] + off)]
        XZ0 = b_[0] + off
    else:
        up((b_[0] + off, b_[1]), bnet, i=RES_I[key])
# Place Qref's ripple share
CRX, CRY, CRS = QBX - 2.7, 118.0, um("xcrep")
place("xcrep", CRX, CRY)
# Feed its top plate from vccd through xrrep, east of it
b_, t_ = rppd("xrrep", CRX + CRS + 3.0, BTOP - um("xrrep") - 0.43)
up(t_, "vccd", i=0.0)
via(b_[0], b_[1], "M1", "TM1")
box("TM1", CRX + CRS - 1.0, b_[1] - 0.82, b_[0] + 0.82, b_[1] + 0.82)
# Take its bottom plate up to qb
box("M5", QBX - 0.31, CRY + CRS, QBX + 0.31, CRY + CRS + 1.7)
via(QBX, CRY + CRS + 1.4, "M2", "M5")
drop(QBX, CRY + CRS + 1.4, TY["qb"], "qb")
# Place stage 3's cold injection
b_, t_ = rppd("xri3", 122.0, BTOP - um("xri3") - 0.43)
up(t_, "vccd", i=0.0)
via(b_[0], b_[1], "M1", "TM1")
CIX, CIY, CIS = XM3 - um("xci3") / 2, b_[1] - 1.0, um("xci3")
place("xci3", CIX, CIY)
box("TM1", b_[0] - 0.82, b_[1] - 0.82, CIX + 1.0, b_[1] + 0.82)
box("M5", XM3 - 0.5, CIY + CIS, XM3 + 0.5, YM3 + 0.5)

# Draw the MIM band
# Ccomp and the VB decoupling, bottom plates on one Metal5 ground plane.
print("pa_out: drawing the MIM band")


def mim_array(key, x, y, n=2):
    """n x n units of side/n, bottom plates abutting, top plates under one TopMetal1."""
    u = um(key) / n
    for i in range(n):
        for j in range(n):
            place(key, x + i * (u + 1.2), y + j * (u + 1.2), w=f"{u:g}u", l=f"{u:g}u")
    box("TM1", x - 0.04, y - 0.04, x + n * u + (n - 1) * 1.2 + 0.04, y + n * u + (n - 1) * 1.2 + 0.04)


# Place Ccomp and the VB decoupling
mim_array("xcc", 92.0, 52.0)
mim_array("xcvb", 146.0, 92.0)
for x1, y1, x2, y2 in ((40.0, 100.0, 92.5, 102.5), (141.0, 92.0, 146.5, 100.0), (141.0, 95.0, 143.0, 107.5)):
    box("M5", x1, y1, x2, y2)          # the ground plane: the rail's riser and the plates joined by strips


def riser(x, net, y0, hi="TM1", w=2.0):
    """A riser of metal hi, w wide, from y0 up to net's track, onto it through cut arrays on
    every level (pads 3 um tall on the metals over the track); returns its resistance [ohm]."""
    TAPS[net].append(x)
    ty, tw = TY[net], TW[net]
    box(hi, x - w / 2, y0, x + w / 2, ty + 1.5)
    r = ST.r_line(hi, ty - y0, w)
    for k, lo, up_ in zip(CUTS[2:], METALS[2:], METALS[3:]):   # Via3, Via4, TopVia1
        if METALS.index(up_) > METALS.index(hi):
            break
        y1, y2 = (ty - tw / 2, ty + tw / 2) if lo == "M3" else (ty - 1.5, ty + 1.5)
        if lo == "M3":   # the track under the whole riser
            box("M3", x - w / 2, y1, x + w / 2, y2)
        box(up_, x - w / 2, ty - 1.5, x + w / 2, ty + 1.5)
        n = cut_array(k, x - w / 2, y1, x + w / 2, y2)
        ST.cuts(f"{net}, a riser at x {x:.1f}", f"{k} array onto its track", NET_I[net], k, n)
        r += ST.r_cuts(k, n)
    return r


# Raise Ccomp's top plates to xz
r_xz = riser(100.0, "xz", 101.0, w=2.6)
PATH["cc"] += [("the xz track (Metal3, 1.4 um)", ST.r_line("M3", 100.0 - XZ0, TW["xz"]), 100.0 - XZ0),
               ("the TopMetal1 riser to the plates, with its cut arrays", r_xz, TY["xz"] - 101.0 + 10.0)]
# Raise the VB decoupling to vbc
# The riser stops under the vb track; the via stack onto it is the level above's.
TAPS["vb"].append(151.0)
box("TM1", 150.0, 101.0, 152.0, TY["vb"] + 1.5)
label("TM1", "vbc", 151.0, TY["vb"])
PATH["vbd"] = [("the TopMetal1 riser, 2 um wide", ST.r_line("TM1", TY["vb"] - 101.0, 2.0), TY["vb"] - 101.0 + 6.0),
               ("the join onto the vb track (this level's Via3, Via4, TopVia1 arrays, as drawn "
                "for xz)", ST.r_cuts("V3", 12) + ST.r_cuts("V4", 15) + ST.r_cuts("TV1", 6), 0.0)]
# Raise the ground plane to gnd
box("M5", 141.0, 107.0, 143.0, TY["gnd"] + 0.7)
for m in ("M3", "M4"):
    box(m, 141.0, TY["gnd"] - 0.7, 143.0, TY["gnd"] + 0.7)
TAPS["gnd"].append(142.0)
r_gr = ST.r_line("M5", TY["gnd"] - 107.0, 2.0)
for k in ("V3", "V4"):
    n = cut_array(k, 141.0, TY["gnd"] - 0.7, 143.0, TY["gnd"] + 0.7)
    ST.cuts("gnd, the MIM ground's riser", f"{k} array onto its track", NET_I["gnd"], k, n)
    r_gr += ST.r_cuts(k, n)
ST.line("gnd, the MIM ground's riser", "Metal5", NET_I["gnd"], "M5", 2.0)
# Add the plates' ground paths
PATH["cc"] += [("its bottom plates along the Metal5 strips to the gnd riser and onto the track", r_gr
                + ST.r_line("M5", 30.0, 5.0), 30.0 + TY["gnd"] - 107.0)]
PATH["vbd"] += [("its bottom plates to the gnd riser and onto the track", r_gr + ST.r_line("M5", 8.0, 5.0),
                 8.0 + TY["gnd"] - 107.0)]

# Draw the damped VCC decoupling
# The join of vcdc to the vccd pad, across a 1.64 um TopMetal1 gap, is the level above's.
print("pa_out: drawing the VCC decoupling")
MX, MY = 112.5, 176.0                 # the lower-west MIM's corner (over the m3 strap's end)
for i_ in range(2):
    for j_ in range(2):
        place("xcd", MX + 42.0 * i_, MY + 42.0 * j_)
box("M5", MX - 0.6, MY - 0.6, MX + 82.6, MY + 82.6)                  # the plates as one plane
for x1, y1, x2, y2 in ((MX + 13.0, MY + 34.0, MX + 23.0, MY + 48.0), (MX + 55.0, MY + 34.0, MX + 65.0, MY + 48.0),
                       (MX + 36.0, MY + 14.0, MX + 46.0, MY + 24.0), (MX + 36.0, MY + 56.0, MX + 46.0, MY + 66.0)):
    box("TM1", x1, y1, x2, y2)               # vcd: the four top plates joined
RX, RY = 109.6, 199.0                 # the rppd's turned origin: its body x RX-0.5..RX, y RY..RY+40
c_ = ly.create_cell("rppd", "SG13_dev", {k: str(v) for k, v in DEV["xrdmp"][1].items()})
top.insert(pya.DCellInstArray(c_.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(RX, RY))))
XE_, XW_ = RX + 0.28, RX - 0.78       # its east (vcd) and west (vcdc) contact rows
n_vcd = stack(XE_ - 0.25, RY, MX - 0.6 - 0.65, RY + 40.0, "M1", "TM1")   # 0.65 um off the plane (M5.f)
box("TM1", XE_ - 0.25, RY, MX + 2.0, RY + 40.0)                         # onto the top plates
XVC = XE_ - 0.25 - 3.28               # the vcdc strap's west edge: its TopMetal1 1.64 um wide, 1.64 um off vcd's
n_vcdc = stack(XVC, RY, XW_ + 0.25, RY + 40.0, "M1", "M5")
box("TM1", XVC, RY, XE_ - 0.25 - 1.64, RY + 40.0)
n_vcdc["TV1"] = cut_array("TV1", XVC, RY, XE_ - 0.25 - 1.64, RY + 40.0)
label("TM1", "vcdc", XVC + 0.6, RY + 20.0)
XVP = XVC - 1.64                      # the vccd pad's east edge
box("TM1", XVP - 2.5, RY, XVP, RY + 40.0)
label("TM1", "vccd", XVP - 1.25, RY + 20.0)
ST.line("vccd pin", "TopMetal1 pad (stage 3's current)", ST.I3, "TM1", 40.0)
# Close the loop under the pad
# A gnd plate 4.9 um wide, not a wide line, strapped to the bar and the plane.
box("M5", XVP - 4.9 + 0.5, YR - YG2, XVP + 0.5, RY + 40.0)
box("M5", XE, YR - YG2, MX, YR - YG1)
label("M5", "gnd", XVP - 2.0, RY + 20.0)
# Take vccd down to the channel
# Under 0.2 mA for the mirror and the injections; 1.64 um clear of Ccomp's riser.
box("TM1", XVP - 1.64, TY["vccd"] - 0.82, XVP, RY + 1.0)
tap(XVP - 0.82, "vccd", "TM1")
# Record the decoupling's path
L_DC = 2 * ((MX + 1.0) - (XVP - 1.25))
PATH["dc"] = [("the vcdc strap (Metal1-TopMetal1 cut arrays)", ST.r_stack(n_vcdc), 0.0),
              ("the vcd strap and TopMetal1 onto the top plates", ST.r_stack(n_vcd), 0.0),
              ("the loop: the vccd pad to the top plates, and back under it on the Metal5 gnd plate",
               0.0, L_DC)]

# Draw the tracks and label the ports
for n, xs in TAPS.items():
    box("M3", min(xs) - 0.5, TY[n] - TW[n] / 2, max(xs) + 0.5, TY[n] + TW[n] / 2)
    ST.line(f"{n}, its track", "Metal3", NET_I[n], "M3", TW[n])
    if n in ("vb", "iref", "vddio", "enb_hv"):
        label("M3", n, min(xs), TY[n])

# Check the drops for clashes
print("pa_out: checking the drops")
for i, a in enumerate(DROPS):
    for b in DROPS[i + 1:]:
        if abs(a[0] - b[0]) < (a[4] + b[4]) / 2 + 0.24 and a[1] < b[2] and b[1] < a[2] and a[3] != b[3]:
            raise RuntimeError(f"drops clash: {a} {b}")
# Measure the routes
# Pin to each half's centre; the halves feed in parallel.
HALF_C = [XA + EXT / 2, XB + EXT / 2]   # the halves' emitter centroids
YBM = (YT + YC) / 2                      # the TopMetal1 buses' centre lines, off YR
YJ = (YL + YG1) / 2                      # the seam's centre under each landing, off YR
LEND = {h: [abs(h - sum(LAND[n]) / 2) + YJ for n in ns]
        for h, ns in ((HALF_C[0], ("w", "aq")), (HALF_C[1], ("qb", "e")))}
LE_EFF = 1 / sum(1 / l for ls in LEND.values() for l in ls)
ROUTES = {   # name: (length to one half [um], halves in parallel, what)
    "pa3_lb": (abs(HALF_C[0] - QX) + (YT + YCB) / 2 - 1.14, 2,
               "base: b pin on the TopMetal1 base bus over Qref, to a half's base strip"),
    "pa3_lc": (abs(HALF_C[0] - QX) + YBM - 1.24, 2,
               "collector: c pin on the TopMetal1 collector bus over Qref, to a half's collector strip"),
    "pa3_le": (LE_EFF, 1,
               "emitter: each half's emitter strips to the landings at both its ends and down "
               "each landing to the seam over the ground bar, the four paths in parallel"),
    "pa3_lx2a": (X2S / 2, 1, "X2 strap, input side: in pin at the top plate's centre, to its edge"),
    "pa3_lx2b": (X2S / 2, 1, "X2 strap, output side: out pin at the bottom plate's centre, to its edge"),
}
# Write the route inductances
CMD = ("KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pa_out.py "
       "-rd out=build/gds")
lines = ["* GENERATED by layout/pa_out.py: do not edit by hand; rerun it instead.",
         "* Command: " + CMD,
         f"* Series inductance of every RF route drawn inside pa_out, at {PH_PER_UM} pH/um of drawn",
         "* length (pin to the centre of each stage-3 half; the two halves' routes in parallel).",
         "* circuit/stage3.spice puts them in series at pa_out's pins and shortens X1 and X3 by the",
         "* same inductance. Magic's C-only extraction gives their capacitance, not this."]
for k, (um, par, what) in ROUTES.items():
    lines.append(f"* {k}: {what}; {um:.2f} um" + (f", {par} in parallel" if par > 1 else ""))
lines.append(".param " + " ".join(f"{k}={PH_PER_UM * um / par * 1e-12:.4e}"
                                  for k, (um, par, _) in ROUTES.items()))
# Add the branches' R and L
BRANCH = {"dc": ("pa_rdc", "pa_ldc", "the damped decoupling, vccd to vcdc (xrdmp, xcd1-4 and their ground)"),
          "cc": ("pa_rcc", "pa_lcc", "Ccomp's branch, iref to irz (xrz, xcc and their ground)"),
          "vbd": ("pa_rvbd", "pa_lvbd", "the VB decoupling, vb to vbc (xcvb and its ground)")}
lines.append("* Supply and bias branches, drawn with cut arrays and straps; circuit/stage3.spice puts each "
             f"one's R and L between the pins named (R at the target figures, L at {PH_PER_UM} pH/um of route):")
for k, (rn, ln_, what) in BRANCH.items():
    lines.append(f"* {rn}, {ln_}: {what}; " + "; ".join(f"{w} {r_:.2f} ohm" + (f", {l_:.1f} um" if l_ else "")
                                                         for w, r_, l_ in PATH[k]))
# Sum each branch's R and route length
TOTAL = {k: (sum(p_[1] for p_ in v), sum(p_[2] for p_ in v)) for k, v in PATH.items()}
lines.append(".param " + " ".join(f"{BRANCH[k][0]}={rr:.4f} {BRANCH[k][1]}={PH_PER_UM * ll * 1e-12:.4e}"
                                  for k, (rr, ll) in TOTAL.items()))
# Check stage 3's resistance and current density
print("pa_out: checking stage 3's series resistance and every path's current density")
RES, R_UNIT, BUDGET = ST.stage3(globals())
over = ST.table()
print("pa_out: stage 3's series resistance " + ", ".join(f"{k} {r:.3f} ohm (budget {BUDGET[k]})" for k, (r, _) in RES.items()))
print("pa_out: a unit's " + ", ".join(f"{k} {v:.2f} ohm" for k, v in R_UNIT.items()))
# Refuse a path over its limit
refused = [r for r in over if "PCell's own" not in r[0] and r[0] not in ST.OPEN]
if refused:
    raise RuntimeError(f"current density over the kit's limit on {len(refused)} paths: {refused}")
# Name the longest route
lk = max(ROUTES, key=lambda k: ROUTES[k][0])
lines.append(f"* longest route: {lk}, {ROUTES[lk][0]:.2f} um ({ROUTES[lk][2].split(':')[0]})")
# Add the centre spacings
# Emitter centroids, for review/thermal.sp.
cen = {"xq3a": HALF_C[0], "xqref": QX, "xq3b": HALF_C[1]}
SP = {"pa3_s_aq": ("xq3a", "xqref"), "pa3_s_bq": ("xqref", "xq3b"), "pa3_s_ab": ("xq3a", "xq3b")}
lines.append("* centre spacings [um] of stage 3's halves and Qref, for review/thermal.sp")
lines.append(".param " + " ".join(f"{k}={abs(cen[a] - cen[b]):.2f}" for k, (a, b) in SP.items()))
# Write the include
with open(os.path.join(ROOT, "layout", "pa_out_routes.spice"), "w") as f:
    f.write("\n".join(lines) + "\n")
print("pa_out: wrote layout/pa_out_routes.spice")
# Fill outside the RF core
print("pa_out: filling")
CORE = pya.DBox(XRB - 1.5, YR - YG2 - 0.3, XE + 1.0, X2Y + X2S + 1.0)
dens = PF.fill(ly, top, CORE)
print("pa_out: fill's share of the cell's box " + ", ".join(f"{l}/{d} {v * 100:.1f}%" for (l, d), v in dens.items()))
# Write the GDS
os.makedirs(OUT, exist_ok=True)
ly.write(os.path.join(OUT, "pa_out.gds"))
print("pa_out: wrote", os.path.join(OUT, "pa_out.gds"))
