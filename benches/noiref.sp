* ------------------------------------------------------------
* noiref.sp   read with no reference current
* ------------------------------------------------------------
.param iref_ua=0
.include read_rig.spice

* one read, mode 00
ven  pen  0 pwl(0 0 25n 0 25.1n {vdd})
vtm1 ptm1 0 0
vtm0 ptm0 0 0

.control
save v(done) v(vdd)
tran 50p 2300n 0 1n
meas tran vrail find v(vdd) at=1n
meas tran vdone max v(done) from=2100n to=2300n
let done_high = vdone gt vrail/2
print done_high
.endc
