include = "tests/cases/char/corners/limits.toml"
name = "x"

[library]
cells = ["x"]

[[corner]]
name = "tt"
lib = ["lib/x_tt_1p20V_25C.lib"]

[[corner]]
name = "cold"
lib = ["lib/x_ff_1p32V_m40C.lib"]
