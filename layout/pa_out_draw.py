# pa_out: drawing primitives
from types import SimpleNamespace

import pya

METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = ["V1", "V2", "V3", "V4", "TV1"]


def canvas(ly, top, DEV):
    """The primitives drawing into top (of ly), in um on the 5 nm grid, sizes from the device
    table DEV. Run under klayout, as layout/pa_out.py is."""
    # Map the layers
    L = {n: ly.layer(a, b) for n, (a, b) in {
        "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0),
        "NWell": (31, 0), "V1": (19, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
        "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
        "M1t": (8, 25), "M2t": (10, 25), "M3t": (30, 25), "M4t": (50, 25), "M5t": (67, 25),
        "TM1t": (126, 25)}.items()}

    def box(layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def um(key, k="l"):
        """A size of DEV's entry, in um."""
        return float(DEV[key][1][k][:-1])

    def place(key, x, y, **over):
        name, par = DEV[key]
        p = {**par, **over}
        c = ly.create_cell(name, "SG13_dev", {k: (str(v) if k != "Nx" else v) for k, v in p.items()})
        top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return c

    def via(x, y, lo, hi):
        """One cut a level from metal lo up to metal hi at (x, y), with a pad on every metal."""
        for i in range(METALS.index(lo), METALS.index(hi)):
            h = 0.21 if CUTS[i] == "TV1" else 0.095
            e_lo = 0.1 if CUTS[i] == "TV1" else 0.11     # pads of 0.41 um: the 0.144 um2 minimum area
            e_hi = 0.42 if CUTS[i] == "TV1" else 0.11
            box(CUTS[i], x - h, y - h, x + h, y + h)
            box(METALS[i], x - h - e_lo, y - h - e_lo, x + h + e_lo, y + h + e_lo)
            box(METALS[i + 1], x - h - e_hi, y - h - e_hi, x + h + e_hi, y + h + e_hi)

    LAST = [0, 0, 0]   # the last Via1 array's count, columns and rows

    def cut_array(cut, x1, y1, x2, y2):
        """The most cuts of one level that fit the box (both metals' enclosures inside it), centred;
        returns their count. Via1-4: 0.22 um apart in arrays of up to 3 rows or 3 columns, else
        0.29 (V1.b1, Vn.b1); TopVia1: 0.42 apart, 0.42 inside TopMetal1 (TV1.b, TV1.d)."""
        if cut == "TV1":
            a, inset, opts = 0.42, 0.42, [(0.84, None)]
        else:
            a, inset, opts = 0.19, 0.06, [(0.41, 3), (0.48, None)]
        best = (0, 0, 0, 0)
        for pitch, cap in opts:
            nx = int((x2 - x1 - 2 * inset - a) / pitch + 1e-6) + 1
            ny = int((y2 - y1 - 2 * inset - a) / pitch + 1e-6) + 1
            if cap and nx > cap and ny > cap:
                nx, ny = (nx, cap) if nx >= ny else (cap, ny)
            if nx > 0 and ny > 0 and nx * ny > best[0]:
                best = (nx * ny, nx, ny, pitch)
        n, nx, ny, pitch = best
        if cut == "V1":
            LAST[:] = [n, nx, ny]
        h = a / 2
        cx0 = round(((x1 + x2) / 2 - (nx - 1) * pitch / 2) * 200) / 200   # on the 5 nm grid
        cy0 = round(((y1 + y2) / 2 - (ny - 1) * pitch / 2) * 200) / 200
        for i in range(nx):
            for j in range(ny):
                xc, yc = cx0 + i * pitch, cy0 + j * pitch
                box(cut, xc - h, yc - h, xc + h, yc + h)
        return n

    def stack(x1, y1, x2, y2, lo, hi):
        """Metal plates lo..hi over the box, each level joined by a cut array; {cut: count}."""
        n = {}
        for i in range(METALS.index(lo), METALS.index(hi)):
            box(METALS[i], x1, y1, x2, y2)
            box(METALS[i + 1], x1, y1, x2, y2)
            n[CUTS[i]] = cut_array(CUTS[i], x1, y1, x2, y2)
        return n

    def label(layer, text, x, y):
        top.shapes(L[layer + "t"]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    DROPS = []   # (x, y1, y2, net): every Metal2 drop, checked for clashes at the end

    def drop(x, y1, y2, net, w=0.4):
        box("M2", x - w / 2, y1, x + w / 2, y2)
        DROPS.append((x, min(y1, y2), max(y1, y2), net, w))

    def rppd(key, x, y, **over):
        """A straight rppd; returns its bottom and top contact centres (Metal1)."""
        p = {**DEV[key][1], **over}
        w, l = float(p["w"][:-1]), float(p["l"][:-1])
        place(key, x, y, **over)
        return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)

    return SimpleNamespace(ly=ly, top=top, DEV=DEV, L=L, LAST=LAST, DROPS=DROPS, box=box, um=um,
                           place=place, via=via, cut_array=cut_array, stack=stack, label=label,
                           drop=drop, rppd=rppd)


def mos(cv, st, key, x, y, i_ma, rail, tie, pmos=False):
    """A MOS PCell with its own straps: sources (even strips) on a Metal1 bar below, drains
    (odd strips) on a Metal1 bar above, the gates on a poly bar above with a contact at the
    left; i_ma its largest average current [mA], tie: a substrate tie down to the rail at y
    rail (NMOS). Returns the Metal1 points where each terminal is taken up: g, d, s (and the
    n-well tap on s for a PMOS)."""
    ng = int(cv.DEV[key][1]["ng"])
    wf = cv.um(key, "w") / ng
    cv.place(key, x, y)
    pitch = 0.38 + cv.um(key)                # strip to strip, as the PCell draws them
    xs = [x + 0.07 + k * pitch for k in range(ng + 1)]
    ev, od = xs[0::2], xs[1::2]
    right = xs[-1] + 0.16
    # Bar the sources below, the drains above
    # A strip carrying current runs on Metal2 too (Metal3 on a single finger with milliamps).
    for s in ev:
        cv.box("M1", s, y - 0.5, s + 0.16, y)
    for d in od:
        cv.box("M1", d, y + wf, d + 0.16, y + wf + 0.8)
    sx = right + (2.9 if pmos else 1.4 if ng == 1 and i_ma > 1.0 else 1.0)
    cv.box("M1", ev[0], y - 0.8, sx + 0.2, y - 0.5)
    cv.box("M1", od[0], y + wf + 0.5, od[-1] + 0.16, y + wf + 0.8)
    # Strap the strips
    straps = ["M2", "M3"] if ng == 1 and i_ma > 1.0 else ["M2"] if i_ma > 0.3 else []
    ncut = {}
    for k, xk in enumerate(xs if straps else []):
        src = k % 2 == 0
        cv.box("M1", xk - 0.07, y, xk + 0.23, y + wf)
        y1, y2 = (y - 1.5, y + wf) if src else (y, y + wf + 1.5)
        for i, m in enumerate(straps):
            cv.box(m, xk + 0.08 - 0.295, y1, xk + 0.08 + 0.295, y2)
            ncut[CUTS[i]] = cv.cut_array(CUTS[i], xk + 0.08 - 0.15, y + 0.1, xk + 0.08 + 0.15, y + wf - 0.1)
    for m in straps:
        cv.box(m, ev[0] + 0.08 - 0.295, y - 1.5, sx + 0.5, y - 0.5)
        cv.box(m, od[0] + 0.08 - 0.295, y + wf + 0.5, od[-1] + 0.08 + 0.295, y + wf + 1.5)
    if len(straps) > 1:   # the bars' Via2 arrays
        cv.cut_array("V2", ev[0] + 0.08 - 0.295, y - 1.5, sx + 0.5, y - 0.5)
        cv.cut_array("V2", od[0] + 0.08 - 0.295, y + wf + 0.5, od[-1] + 0.08 + 0.295, y + wf + 1.5)
    # Check the strips' and bars' current
    i_strip = i_ma * (1 if ng == 1 else 2 / ng)
    for c_, n_ in ncut.items():
        st.cuts(f"{key}, a strip", f"{c_} column", i_strip, c_, n_)
    if not straps:
        st.line(f"{key}, its bars", "Metal1 bar (its strips' own)", i_ma, "M1", 0.3)
    for m in straps:
        st.line(f"{key}, a strip", f"{m} strap", i_strip / len(straps), m, 0.59)
        st.line(f"{key}, its bars", f"{m} bar", i_ma / len(straps), m, 1.0)
    # Bar the gates, contact at the left
    cv.box("GatPoly", x - 0.9, y + wf + 0.18, xs[-1] - 0.11, y + wf + 0.48)
    cv.box("Cont", x - 0.73, y + wf + 0.25, x - 0.57, y + wf + 0.41)
    cv.box("M1", x - 0.9, y + wf + 0.2, x - 0.4, y + wf + 0.46)
    dy = 1.0 if straps else 0.65    # the terminals on the Metal2 bars, else on Metal1
    t = {"g": (x - 0.65, y + wf + 0.33), "d": ((od[0] + od[-1] + 0.16) / 2, y + wf + dy),
         "s": (sx, y - dy), "m2": bool(straps)}
    if pmos:   # n-well tap beside the last strip, tied to the sources
        tx = right + 1.0
        c = cv.ly.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        cv.top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(tx, y + wf / 2 - 0.5))))
        cv.box("NWell", x - 0.62, y - 0.62, tx + 1.24, y + wf + 0.62)
        cv.box("M1", tx + 0.3, y - 0.8, tx + 0.7, y + wf / 2)
    elif tie:   # substrate tie beside the device (LU.b), down to the ground rail
        tx = sx + 0.6
        c = cv.ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": f"{wf:.2f}u"})
        cv.top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(tx, y))))
        cv.box("M1", tx + 0.08, rail, tx + 0.92, y + 1.0)
    return t, right

