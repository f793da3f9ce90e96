# Space beside wide lines
import os
import sys

import klayout.db as db

# Check as the kit's deck does, with shielding off
# The deck measures each metal against its own wide part in shielded mode: the wide copy's
# edges lie on the metal's own and hide every neighbour, so it reports no pair. Run as
#   python3 layout/wide_space.py build/gds/pa_out.gds pa_out
# Set each rule: (layer, datatype), wider than [um], run over [um], least space [um]
# From the kit's DRC deck (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json:
# M1_e, M1_e_w, M1_e_cr; Mn_e, Mn_e_w, Mn_e_cr).
RULES = {
    "M1.e": ((8, 0), 0.30, 1.0, 0.22),
    "M2.e": ((10, 0), 0.39, 1.0, 0.24),
    "M3.e": ((30, 0), 0.39, 1.0, 0.24),
    "M4.e": ((50, 0), 0.39, 1.0, 0.24),
    "M5.e": ((67, 0), 0.39, 1.0, 0.24),
}


def markers(layout, cell, ld, wide_um, run_um, space_um):
    """Each place on layer ld where a line wider than wide_um faces metal closer than
    space_um over a run of more than run_um: a merged Region of the gaps."""
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    met = db.Region(cell.begin_shapes_rec(li))
    met.merge()
    dbu = layout.dbu
    # Keep the parts wider than wide_um
    half = int(round(wide_um / 2 / dbu))
    wide = met.sized(-half).sized(half)
    # Measure the metal against them, facing parts only, shielding off
    pairs = met.separation_check(wide, int(round(space_um / dbu)), False, db.Metrics.Projection,
                                 None, int(round(run_um / dbu)) + 1, None, False)
    # Merge each pair's two orders into one gap
    return pairs.polygons().merged()


def check(gds, cell_name):
    """{rule: [(x, y) um of each gap's centre]} for the cell cell_name of the file gds."""
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"{gds}: no such file")
    layout = db.Layout()
    layout.read(gds)    # raises on a file that is not GDS or OASIS
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {cell_name}")
    out = {}
    for rule, (ld, w, run, s) in RULES.items():
        gaps = markers(layout, cell, ld, w, run, s)
        out[rule] = sorted((round(p.bbox().center().x * layout.dbu, 3),
                            round(p.bbox().center().y * layout.dbu, 3)) for p in gaps.each())
    return out


# Print each rule's count and exit 1 on any gap
if __name__ == "__main__":
    found = check(sys.argv[1], sys.argv[2])
    for rule, at in found.items():
        print(f"{rule}: {len(at)}" + (" at " + ", ".join(f"({x}, {y})" for x, y in at) if at else ""))
    sys.exit(1 if any(found.values()) else 0)
