[[spec]]
name = "frequency"
figure = "osc.freq_khz"
min = 21.2992
max = 44.2368
unit = "kHz"

[[spec]]
name = "drift_mismatch"
figure = "mismatch.drift_pct"
max = 2.5
unit = "%"
samples = 3

[[spec]]
name = "supply_typ_stretch"
figure = "supply.sens_pct_per_v"
max = 0.5
unit = "%/V"
corners = ["tt"]
stretch = true
