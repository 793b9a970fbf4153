* ------------------------------------------------------------
* offset.sp   input-referred offset of preamplifier and latch
* ------------------------------------------------------------
.include ../blocks/efuse_core.spice

* rails
vdd   vdd  0 {vdd}
vdig  vdig 0 {vdd}
vsub  sub  0 0
vnw   vnw  vdd 0
iref  vdd  iref 10u
riref vdd  iref 10meg

* core at the 2 kohm tap, BL driven through a fuse-like source
* The offset is taken at the core's own ports (BL against the labelled SENSE
* net), so the same bench serves the extracted core. The mirror's current
* into BL only shifts the search's centre.
xcore vdd 0 sub vnw iref bl ben ts1 ts2 ts5 lclk q qb efuse_core
xcolsel vdd 0 sub vnw bl f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 colsel16
rsource bl bsource 2k
vb      bsource 0 0
rf0  f0  0 500
rf1  f1  0 500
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

* controls
vben  pben  0 {vdd}
vts2  pts2  0 {vdd}
vlclk plclk 0 pwl(0 0 30n 0 30.1n {vdd})
xb_ben  ben  pben  vdig 0 sg13g2_buf_1
xb_ts1  ts1  0     vdig 0 sg13g2_buf_1
xb_ts2  ts2  pts2  vdig 0 sg13g2_buf_1
xb_ts5  ts5  0     vdig 0 sg13g2_buf_1
xb_lclk lclk plclk vdig 0 sg13g2_buf_1

.control
* loop state, kept in the const plot across analyses
let centre = 0
let low = 0
let high = 0
let step = 0
let mid = 0
let vos_mv = 0
save v(q) v(vdd) v(bl) v(xcore.sense)

* centre of the search
tran 50p 40n
meas tran vbl find v(bl) at=30n
meas tran vsense find v(xcore.sense) at=30n
let const.centre = vsense - vbl

* bisection of the BL source over +-6 mV, 10 steps
let const.low = centre - 6m
let const.high = centre + 6m
let const.step = 0
while step lt 10
  let const.mid = (low+high)/2
  alter vb = $&mid
  tran 50p 40n
  meas tran qread find v(q) at=38n
  meas tran vrail find v(vdd) at=1n
  if qread gt vrail/2
    let const.high = mid
  else
    let const.low = mid
  end
  let const.step = step + 1
end

* offset at the decision instant
let const.mid = (low+high)/2
alter vb = $&mid
tran 50p 40n
meas tran vblf find v(bl) at=30n
meas tran vsensef find v(xcore.sense) at=30n
let const.vos_mv = 1000*(vblf - vsensef)
print vos_mv
.endc
