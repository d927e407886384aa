include = "tests/cases/char/corners/absent.toml"

[[corner]]
name = "tt"
lib = ["lib/x_tt_1p20V_25C.lib"]
