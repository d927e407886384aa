name = "x"

[library]
cells = ["x"]
