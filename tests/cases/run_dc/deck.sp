review test deck
.include tests/cases/run_dc/inc_b.spice
x1 n1 0 cella
.end
