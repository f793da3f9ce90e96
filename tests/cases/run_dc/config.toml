# A small sign-off configuration for tests/test_run_dc.py (review/run_dc.py's reader).
include = "tests/cases/run_dc/limits.toml"

[library]
cells = ["cella"]
schematic = "tests/cases/run_dc/{cell}.spice"

[spice]
include = ["tests/cases/run_dc/inc_a.spice"]
