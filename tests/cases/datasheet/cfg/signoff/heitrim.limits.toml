# made up for tests/test_datasheet_table.py
[[spec]]
name = "power"
figure = "power.p_mw"
max = 2.5
unit = "mW"
about = "power"

[[spec]]
name = "pm"
figure = "stability.pm_deg"
min = 45.0
unit = "deg"
about = "phase margin"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 70.0
unit = "dB"
about = "SNDR"
