* read timing, a test input
.param t_dis_fall  = 10n
.param t_lclk_rise = 30n
.param t_read      = 80n
.param r_unit      = 1.5k
.include other.spice
