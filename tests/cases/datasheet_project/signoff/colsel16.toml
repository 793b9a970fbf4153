# ------------------------------------------------------------
# colsel16.toml   column select of the datasheet generator's tests
# ------------------------------------------------------------
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[library]
cells     = ["colsel16"]
layout    = "build/gds/colsel16.gds"
schematic = "blocks/colsel16.spice"

[[spec]]
name   = "ron_max"
figure = "colsel.ron_max_ohm"
max    = 200
unit   = "ohm"

[[spec]]
name   = "ioff_max"
figure = "colsel.ioff_max_na"
max    = 2
unit   = "nA"
