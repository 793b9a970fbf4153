* ------------------------------------------------------------
* sequence.spice   sequencer timing as sources, from t_first
* ------------------------------------------------------------
* Reads of F0, F1 and F2 one after the other, the first select edge at
* t_first, with 100 ps edges like the sequencer's bridges. A bench sets
* t_first and the tap selects. A bench that starts at the discharge's
* release sets t_first to -10 ns, so its transient starts from the operating
* point with the column selected and BL held by DIS; that reads the flip
* within 0.2 points of a run from the select edge (ss_cold, 10 samples).

* latch clock edge and decision instant
* The sequencer captures Q at the clock edge that raises DIS, so a bench
* reads Q half a nanosecond before that edge and stops its transient there.
.csparam t_latch   = {t_first+t_lclk_rise}
.csparam t_capture = {t_first+t_dis_rise-0.5n}
.csparam t_stop    = {t_first+t_dis_rise}

vben  pben  0 {vdd}
vdis  pdis  0 pulse({vdd} 0 {t_first+t_dis_fall} 100p 100p {t_dis_rise-t_dis_fall-100p} {t_read})
vdisr pdisr 0 pulse({vdd} 0 {t_first+t_dis_fall} 100p 100p {t_dis_rise-t_dis_fall-100p} {t_read})
vlclk plclk 0 pulse(0 {vdd} {t_first+t_lclk_rise} 100p 100p {t_lclk_fall-t_lclk_rise-100p} {t_read})
vs0   ps0   0 pulse(0 {vdd} {t_first} 100p 100p {t_sel_fall-100p} 1)
vs1   ps1   0 pulse(0 {vdd} {t_first+t_read} 100p 100p {t_sel_fall-100p} 1)
vs2   ps2   0 pulse(0 {vdd} {t_first+2*t_read} 100p 100p {t_sel_fall-100p} 1)

* columns not read
vs3  ps3  0 0
vs4  ps4  0 0
vs5  ps5  0 0
vs6  ps6  0 0
vs7  ps7  0 0
vs8  ps8  0 0
vs9  ps9  0 0
vs10 ps10 0 0
vs11 ps11 0 0
vs12 ps12 0 0
vs13 ps13 0 0
vs14 ps14 0 0
vs15 ps15 0 0
