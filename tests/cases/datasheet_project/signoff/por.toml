# ------------------------------------------------------------
# por.toml   power-on reset of the datasheet generator's tests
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
cells     = ["por"]
layout    = "build/gds/por.gds"
schematic = ["blocks/por.spice"]

[[spec]]
name   = "por_release"
figure = "por.release_v"
min    = 0.8
max    = 1.0
unit   = "V"

[[spec]]
name   = "por_fall"
figure = "por.fall_v"
min    = 0.6
unit   = "V"

[[spec]]
name   = "por_iq"
figure = "por.iq_ua"
max    = 1
unit   = "uA"

[[spec]]
name   = "por_startup"
figure = "por.startup_fails"
max    = 0
