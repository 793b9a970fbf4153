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

[[spec]]
name   = "powerup_release"
figure = "powerup.release_1ms_v"
min    = 0.8
max    = 1.0
unit   = "V"

[[spec]]
name   = "powerup_startup"
figure = "powerup.startup_fails"
max    = 0

[[spec]]
name   = "powerup_read"
figure = "powerup.errors"
max    = 0
