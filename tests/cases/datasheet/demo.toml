# A small configuration for tests/test_datasheet.py (a test case, not a sign-off
# configuration): one row of each kind that doc/datasheet_table.py meets.
[[spec]]
name = "gain_db"
figure = "sp.gain_db"
min = 10
unit = "dB"
about = "Gain, least"

[[spec]]
name = "leak_ua"
figure = "off.leak_ua"
max = 2
unit = "uA"
about = "Leakage, greatest"

[[spec]]
name = "gain_db_mc"
figure = "sp.gain_db"
min = 10
unit = "dB"
samples = 3
about = "Gain, least, mismatch"

[[spec]]
name = "vpk_v"
figure = "pa.vpk_v"
unit = "V"
stretch = true
about = "Peak voltage, reported"

[[spec]]
name = "model_err_db"
figure = "model.err_db"
max = 1
unit = "dB"
about = "Model error | peak"
