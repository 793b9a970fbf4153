* ------------------------------------------------------------
* timing.spice   read timing, written by tests/seq_timing.sv
* ------------------------------------------------------------
* Edges of one fuse read after its select edge, as efuse_seq gives them.
.param t_dis_fall  = 10n
.param t_lclk_rise = 30n
.param t_dis_rise  = 40n
.param t_sel_fall  = 50n
.param t_lclk_fall = 70n
.param t_read      = 80n
