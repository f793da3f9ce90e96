"""Algem's bias point: the collector current density of every npn13G2 unit, one constant.

Every stage and Qref run at the same density (the mirror makes Ic_k = Nx_k IREF / Nx_ref), so
the reference current is the density times Qref's units. design/gmax.py characterises the
cores at it and writes IREF into design/gmax_values.spice as `.param iref_nom`, which every
bench includes (benches/lib/sources.spice's irefsrc takes it as its default); the model bench
(benches/model.py) steps the reference current as fractions of it, and model/algem.va's
default iref_nom must equal it (tests/test_gmax.py checks).

1.5 mA per unit: U at 135 GHz at slow_hot peaks near 2.0 mA per unit (6.95 dB, against 6.36 dB
at 1.0 mA); at 2.0 mA the gain change across the RF rail (supply row, 1 dB) was 1.02 dB and
PDC 56.8 mW at tt, against 0.84 dB and 43.4 mW at 1.5 mA (architecture, revision 3).
"""

DENSITY = 1.5e-3        # A per npn13G2 unit, every stage and Qref
QREF_NX = 1             # Qref's units
IREF = DENSITY * QREF_NX  # A: the reference current sunk into the IREF pin
STAGE_NX = (4, 6, 10)   # units of stages 1, 2 and 3 (cells/core1, core2, pa_out)


def stage_current(nx):
    """Collector current of a stage of nx units at the density [A]."""
    return nx * DENSITY
