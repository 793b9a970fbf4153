# Small read path: corners and rows of the datasheet generator's tests.
kind = "models"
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

[[spec]]
name = "read_all"
figure = "read.errors"
max = 0

[[spec]]
name = "leak"
figure = "leak.ifuse_max_na"
max = 50
unit = "nA"

[[spec]]
name = "gain"
figure = "preamp.gain"
min = 3.3

[[spec]]
name = "flip_1k"
figure = "flip.err_1k_pct"
min = -20
max = 20
unit = "%"
samples = 2
statistic = "3sigma"
corners = ["tt", "ss_cold"]

[[spec]]
name = "flip_2k"
figure = "flip.err_2k_pct"
min = -20
max = 20
unit = "%"
samples = 2
statistic = "3sigma"
corners = ["tt", "ss_cold"]

[[spec]]
name = "flip_5k"
figure = "flip.err_5k_pct"
min = -20
max = 20
unit = "%"
samples = 2
statistic = "3sigma"
corners = ["tt", "ss_cold"]

[[spec]]
name = "disturbance"
figure = "disturb.vin_pk_mv"
max = 1.0
unit = "mV"

[[spec]]
name = "rbb_benefit"
figure = "rbb.gain_db"
min = 3
unit = "dB"
stretch = true
corners = ["tt"]

[[spec]]
name = "model_1k"
figure = "model.err_1k_pct"
min = -5
max = 5
unit = "%"
