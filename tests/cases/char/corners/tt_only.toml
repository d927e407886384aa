[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/scdoze_tt_1p20V_25C.lib"]
