# ------------------------------------------------------------
# macro.toml   hard macro of the datasheet generator's tests
# ------------------------------------------------------------
name = "macro"
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[library]
cells     = ["efuse_analog"]
layout    = "build/gds/{cell}.gds"
lef       = ["lef/{cell}.lef"]
schematic = ["blocks/efuse_analog.spice", "blocks/efuse_core.spice", "blocks/por.spice"]

[[spec]]
name   = "macro_read"
figure = "macro.errors"
max    = 0
