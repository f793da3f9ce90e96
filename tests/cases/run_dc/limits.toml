# Two corners for tests/test_run_dc.py: one typical, one with every kit corner named.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vddio = 3.3}

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.1
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddio = 3.0}
