* inc_a: includes inc_b by its project-relative path
.include tests/cases/run_dc/inc_b.spice
.param a_here=1
