* ------------------------------------------------------------
* latency.sp   select edge to latched bit, 10 kohm fuse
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

* mode 10: a 500 ohm fuse, then a 10 kohm one
xdut vdd 0 sub vnw iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ s0 s1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dis ben 0 0 ts5 lclk q qb efuse_analog
rf0  f0  0 500
rf1  f1  0 10k
rf2  f2  0 500
rf3  f3  0 500
rf4  f4  0 500
rf5  f5  0 500
rf6  f6  0 500
rf7  f7  0 500
rf8  f8  0 500
rf9  f9  0 500
rf10 f10 0 500
rf11 f11 0 500
rf12 f12 0 500
rf13 f13 0 500
rf14 f14 0 500
rf15 f15 0 500

* sequencer timing, select edges at 20 and 80 ns
vben  pben  0 {vdd}
vts5  pts5  0 {vdd}
vs0   ps0   0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0)
vs1   ps1   0 pwl(0 0 80n 0 80.1n {vdd} 130n {vdd} 130.1n 0)
vdis  pdis  0 pwl(0 {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 120n 0 120.1n {vdd})
vlclk plclk 0 pwl(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd})
xb_ben  ben  pben  vdig 0 sg13g2_buf_1
xb_ts5  ts5  pts5  vdig 0 sg13g2_buf_1
xb_s0   s0   ps0   vdig 0 sg13g2_buf_1
xb_s1   s1   ps1   vdig 0 sg13g2_buf_1
xb_dis  dis  pdis  vdig 0 sg13g2_buf_1
xb_lclk lclk plclk vdig 0 sg13g2_buf_1

.control
save v(q) v(vdd) v(xdut.xcolsel.g1)
tran 10p 125n
meas tran vrail find v(vdd) at=1n
let vmid = vrail/2
meas tran tselect when v(xdut.xcolsel.g1)=vmid rise=1
* a wrong or missing bit prints 1000 ns
let tq = 0
meas tran tq when v(q)=vmid rise=1 from=80n
if tq gt 0
  let t_latch_ns = 1e9*(tq - tselect)
else
  let t_latch_ns = 1000
end
meas tran qfirst find v(q) at=78n
if qfirst gt vmid
  let t_latch_ns = 1000
end
print t_latch_ns
.endc
