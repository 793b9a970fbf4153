* ------------------------------------------------------------
* leak.sp   fuse current with enable low
* ------------------------------------------------------------
.include ../blocks/efuse_analog.spice
.include ../blocks/efuse_core.spice

* rails
vdd   vdd  0 {vdd}
vdig  vdig 0 {vdd}
vsub  sub  0 0
vnw   vnw  vdd 0
iref  vdd  iref 10u
riref vdd  iref 10meg

* enable low: the sequencer's reset state
* Every fuse is intact (500 ohm) and metered.
xdut vdd 0 sub vnw iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 dis ben ts1 ts2 ts5 lclk q qb efuse_analog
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
vlow  plow  0 0
vhigh phigh 0 {vdd}
xb_s0   s0   plow  vdig 0 sg13g2_buf_1
xb_s1   s1   plow  vdig 0 sg13g2_buf_1
xb_s2   s2   plow  vdig 0 sg13g2_buf_1
xb_s3   s3   plow  vdig 0 sg13g2_buf_1
xb_s4   s4   plow  vdig 0 sg13g2_buf_1
xb_s5   s5   plow  vdig 0 sg13g2_buf_1
xb_s6   s6   plow  vdig 0 sg13g2_buf_1
xb_s7   s7   plow  vdig 0 sg13g2_buf_1
xb_s8   s8   plow  vdig 0 sg13g2_buf_1
xb_s9   s9   plow  vdig 0 sg13g2_buf_1
xb_s10  s10  plow  vdig 0 sg13g2_buf_1
xb_s11  s11  plow  vdig 0 sg13g2_buf_1
xb_s12  s12  plow  vdig 0 sg13g2_buf_1
xb_s13  s13  plow  vdig 0 sg13g2_buf_1
xb_s14  s14  plow  vdig 0 sg13g2_buf_1
xb_s15  s15  plow  vdig 0 sg13g2_buf_1
xb_dis  dis  phigh vdig 0 sg13g2_buf_1
xb_ben  ben  plow  vdig 0 sg13g2_buf_1
xb_ts1  ts1  plow  vdig 0 sg13g2_buf_1
xb_ts2  ts2  plow  vdig 0 sg13g2_buf_1
xb_ts5  ts5  plow  vdig 0 sg13g2_buf_1
xb_lclk lclk plow  vdig 0 sg13g2_buf_1

* Taken from a transient, after 1 us, because an operating point that fails
* falls back to a transient one and can leave nodes unsettled.
.control
save i(vf0) i(vf1) i(vf2) i(vf3) i(vf4) i(vf5) i(vf6) i(vf7) i(vf8) i(vf9) i(vf10) i(vf11)
+ i(vf12) i(vf13) i(vf14) i(vf15)
tran 1n 1.2u
let ifuse_max_na = 0
foreach meter vf0 vf1 vf2 vf3 vf4 vf5 vf6 vf7 vf8 vf9 vf10 vf11 vf12 vf13 vf14 vf15
  meas tran iaverage avg i($meter) from=1u to=1.2u
  let inano = 1e9*abs(iaverage)
  if inano gt ifuse_max_na
    let ifuse_max_na = inano
  end
end
print ifuse_max_na
.endc
