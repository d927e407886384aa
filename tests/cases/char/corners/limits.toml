kind = "cells"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "cold"
process = "ff"
vdd = 1.32
temp = -40

[[goal]]
figure = "x.area_um2"
max = 52.6
