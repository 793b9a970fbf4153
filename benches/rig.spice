* ------------------------------------------------------------
* rig.spice   read path with bench fuses, meters and drivers
* ------------------------------------------------------------
.include ../blocks/efuse_analog.spice
.include timing.spice

* rails
* The standard cells run from their own source, so that vdd carries the
* analog blocks' current alone. SUB and the n-well ties carry a source each,
* silent here, that the disturbance bench alters into its burst. ngspice
* holds a sine of nonzero phase at its starting value before its delay, so
* a step source in series (vsubh, vnwh) cancels that level until the burst
* starts.
* vdd, vdig and iref hold a flat PWL that the power-up bench alters into
* its ramps.
vdd   vdd  0    dc {vdd} pwl(0 {vdd} 1 {vdd})
vdig  vdig 0    dc {vdd} pwl(0 {vdd} 1 {vdd})
vsub  sub  subh dc 0 sin(0 0 100meg 0 5e7)
vsubh subh 0    dc 0 pwl(0 0 1 0)
vnw   vnw  vnwh dc 0 sin(0 0 100meg 0 5e7)
vnwh  vnwh vdd  dc 0 pwl(0 0 1 0)
iref  vdd  iref dc {iref_ua*1u} pwl(0 {iref_ua*1u} 1 {iref_ua*1u})
riref vdd  iref 10meg

xdut vdd 0 sub vnw iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 dis disr ben ts1 ts2 ts5 lclk q qb porn efuse_analog

* fuses, intact until a bench alters them, each with its meter
vf0  f0  g0  0
vf1  f1  g1  0
vf2  f2  g2  0
vf3  f3  g3  0
vf4  f4  g4  0
vf5  f5  g5  0
vf6  f6  g6  0
vf7  f7  g7  0
vf8  f8  g8  0
vf9  f9  g9  0
vf10 f10 g10 0
vf11 f11 g11 0
vf12 f12 g12 0
vf13 f13 g13 0
vf14 f14 g14 0
vf15 f15 g15 0
rf0  g0  0 500
rf1  g1  0 500
rf2  g2  0 500
rf3  g3  0 500
rf4  g4  0 500
rf5  g5  0 500
rf6  g6  0 500
rf7  g7  0 500
rf8  g8  0 500
rf9  g9  0 500
rf10 g10 0 500
rf11 g11 0 500
rf12 g12 0 500
rf13 g13 0 500
rf14 g14 0 500
rf15 g15 0 500

* standard-cell drivers into the analog pins
xb_s0   s0   ps0   vdig 0 sg13g2_buf_1
xb_s1   s1   ps1   vdig 0 sg13g2_buf_1
xb_s2   s2   ps2   vdig 0 sg13g2_buf_1
xb_s3   s3   ps3   vdig 0 sg13g2_buf_1
xb_s4   s4   ps4   vdig 0 sg13g2_buf_1
xb_s5   s5   ps5   vdig 0 sg13g2_buf_1
xb_s6   s6   ps6   vdig 0 sg13g2_buf_1
xb_s7   s7   ps7   vdig 0 sg13g2_buf_1
xb_s8   s8   ps8   vdig 0 sg13g2_buf_1
xb_s9   s9   ps9   vdig 0 sg13g2_buf_1
xb_s10  s10  ps10  vdig 0 sg13g2_buf_1
xb_s11  s11  ps11  vdig 0 sg13g2_buf_1
xb_s12  s12  ps12  vdig 0 sg13g2_buf_1
xb_s13  s13  ps13  vdig 0 sg13g2_buf_1
xb_s14  s14  ps14  vdig 0 sg13g2_buf_1
xb_s15  s15  ps15  vdig 0 sg13g2_buf_1
xb_dis  dis  pdis  vdig 0 sg13g2_buf_1
xb_disr disr pdisr vdig 0 sg13g2_buf_1
xb_ben  ben  pben  vdig 0 sg13g2_buf_1
xb_ts1  ts1  pts1  vdig 0 sg13g2_buf_1
xb_ts2  ts2  pts2  vdig 0 sg13g2_buf_1
xb_ts5  ts5  pts5  vdig 0 sg13g2_buf_1
xb_lclk lclk plclk vdig 0 sg13g2_buf_1
