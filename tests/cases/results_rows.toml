include = ["tests/cases/results_more_rows.toml"]

kind = "models"

[[spec]]
name = "gain_error"
figure = "levels.gain_error_pct"
min = -2
max = 2
unit = "%"

[[spec]]
name = "supply_step"
figure = "supply.shift_pct_fs"
min = -0.1
max = 0.1
unit = "% FS"
samples = 8
corners = ["tt", "ss_cold"]
