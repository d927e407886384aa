[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/a_tt_1p20V_25C.lib", "lib/b_tt_1p20V_25C.lib"]
