[[spec]]
name = "supply_ss_bcs"
figure = "supply.sens_pct_per_v"
max = 2.0
unit = "%/V"
at = { temp = [0, 70] }
