include = "tests/cases/char/corners/limits.toml"

[[corner]]
name = "tt"
vdd = 1.08
lib = ["lib/x_tt_1p20V_25C.lib"]
