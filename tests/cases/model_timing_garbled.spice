* read timing with an unknown suffix
.param t_dis_fall  = 10x
