# ------------------------------------------------------------
# drawn.toml   drawn core of the datasheet generator's tests
# ------------------------------------------------------------
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "core_read"
figure = "core.errors"
max = 0
