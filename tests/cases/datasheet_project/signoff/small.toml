# ------------------------------------------------------------
# small.toml   configuration of the datasheet generator's tests
# ------------------------------------------------------------
include = "signoff/small.limits.toml"

[[spec]]
name    = "noise_estimate"
figure  = "noise.vn_in_uv"
max     = 1000
unit    = "uV"
stretch = true
corners = ["tt"]
