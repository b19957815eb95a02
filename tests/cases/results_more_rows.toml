[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 85
unit = "dB"
samples = 8
statistic = "mean"

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 1.2
unit = "mW"
