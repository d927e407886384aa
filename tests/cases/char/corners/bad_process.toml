[[corner]]
name = "tt"
process = "typical"
vdd = 1.2
temp = 25
lib = ["lib/x_tt_1p20V_25C.lib"]
