# pa_out: fill
import pya

UM = 1000   # database units a um (dbu 0.001)

# Set each layer's filler rule
# The global density minima (AFil.g, GFil.g, Mn.j, TM1.c, TM2.c) on each filler datatype (x/22);
# the spacing sets the density under the maximum (Mn.k 60%; Metal5 holds the MIMs' plates).
# Entries: (square side, spacing, [(obstacle layer, distance)], grid offset), in um.
RULES = {
    (1, 22): (4.0, 1.2, [((1, 0), 0.42), ((6, 0), 1.1), ((5, 0), 1.1), ((31, 0), 1.0),
                          ((26, 0), 1.0), ((14, 0), 0.42)], 0.0),          # AFil.a-e
    (8, 22): (4.0, 1.3, [((8, 0), 0.42), ((26, 0), 1.0)], 0.0),           # MFil.a-d
    (10, 22): (4.0, 1.3, [((10, 0), 0.42), ((26, 0), 1.0)], 1.0),
    (30, 22): (4.0, 1.3, [((30, 0), 0.42), ((26, 0), 1.0)], 2.0),
    (50, 22): (4.0, 1.3, [((50, 0), 0.42), ((26, 0), 1.0)], 3.0),
    (67, 22): (4.0, 3.0, [((67, 0), 0.42), ((26, 0), 1.0)], 0.5),
    (126, 22): (8.0, 3.0, [((126, 0), 3.0), ((26, 0), 4.9)], 0.0),         # TM1Fil.a-d
    (134, 22): (8.0, 3.0, [((134, 0), 3.0), ((26, 0), 4.9)], 0.0),         # TM2Fil.a-d
}


def region(ly, top, ld):
    li = ly.find_layer(*ld)
    return pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li))


def squares(free, side, space, off, box):
    """Whole squares of side um on a grid of pitch side + space inside region free."""
    s, p = int(side * UM), int((side + space) * UM)
    # Tile the box
    out = pya.Region()
    x0 = box.left + int(off * UM)
    y0 = box.bottom + int(off * UM)
    tiles = []
    y = y0
    while y + s <= box.top:
        x = x0
        while x + s <= box.right:
            tiles.append(pya.Box(x, y, x + s, y + s))
            x += p
        y += p
    out.insert(tiles)
    # Keep the whole squares inside free
    return out.inside(free) if not free.is_empty() else pya.Region()


def fill(ly, top, core):
    """Fill top's bounding box except core, a DBox over the RF core (stage 3's row, X2 and buses).
    The kit's exclusion layers (x/23) are not drawn there: over the npn13G2 cells Magic then found
    no transistor. The kit's own filler (libs.tech/klayout/tech/scripts/filler.py) fills only a
    seal ring's hole, which a macro has none of."""
    box = top.bbox()
    cb = pya.Region(pya.Box(int(core.left * UM), int(core.bottom * UM), int(core.right * UM),
                            int(core.top * UM)))
    made = {}
    # Fill each layer clear of its obstacles
    for ld, (side, space, obst, off) in RULES.items():
        free = pya.Region(box) - cb.sized(int(1.0 * UM))
        for o, dist in obst:
            free -= region(ly, top, o).sized(int(dist * UM))
        sq = squares(free, side, space, off, box)
        top.shapes(ly.layer(*ld)).insert(sq)
        made[ld] = sq.area() / box.area()
    # Cross each Activ square with GatPoly
    # 1.2 um wide, 0.18 um past the square's ends (GFil.j).
    poly = pya.Region()
    for b in region(ly, top, (1, 22)).each():
        bb = b.bbox()
        cx = bb.center().x
        poly.insert(pya.Box(cx - 600, bb.bottom - 180, cx + 600, bb.top + 180))
    free = pya.Region(box) - cb.sized(int(1.1 * UM))
    for o in ((1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (26, 0)):
        free -= region(ly, top, o).sized(int(1.1 * UM))
    poly = poly.inside(free)
    top.shapes(ly.layer(5, 22)).insert(poly)
    made[(5, 22)] = poly.area() / box.area()
    return made
