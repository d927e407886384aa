[[corner]]
name = "tt"
process = "tt"
temp = 25
lib = ["lib/x_tt_1p20V_25C.lib"]
