"""Bias point."""

# Run every stage and Qref at one density: the mirror makes Ic_k = Nx_k IREF / Nx_ref.
# design/gmax.py writes IREF as iref_nom into design/gmax_values.spice for every bench;
# model/algem.va's default must equal it (tests/test_gmax.py checks).
# 1.5 mA a unit: at 2.0 mA the supply row read 1.02 dB (limit 1 dB) at tt (doc/failures.rst).
DENSITY = 1.5e-3        # A per npn13G2 unit, every stage and Qref
QREF_NX = 1             # Qref's units
IREF = DENSITY * QREF_NX  # A: the reference current sunk into the IREF pin
STAGE_NX = (4, 6, 10)   # units of stages 1, 2 and 3 (cells/core1, core2, pa_out)


def stage_current(nx):
    """Collector current of a stage of nx units at the density [A]."""
    return nx * DENSITY
