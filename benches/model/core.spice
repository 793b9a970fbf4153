* ------------------------------------------------------------
* core.spice   mirror, reference and preamp figures of efuse_core
* ------------------------------------------------------------
* The core is reached at its ports and at its labelled nets (SENSE, FORCE,
* LINP, LINN) only, so it serves the extracted core as well.

* rails and controls
vdd   vdd   0 {vdd}
vben  ben   0 {vdd}
vdisr disr  0 0
vlclk lclk  0 0
vts1  ts1   0 0
vts2  ts2   0 0
vts5  ts5   0 0
iref  vdd   iref 10u

xcore vdd 0 0 vdd iref bl bls ben disr ts1 ts2 ts5 lclk q qb efuse_core

* BL load, set to the reference branch so that BL sits at its flip voltage
vbl   bl    blr  0
rbl   blr   0    2k
iacbl 0     bl   dc 0 ac 0

* BLS at SENSE plus a differential input
ebls  blsx  0    xcore.sense 0 1
vdiff bls   blsx dc 0 pwl(0 -0.5m 5n -0.5m 5.1n 0.5m)

* known current into FORCE, and a probe for its capacitance
iforce 0    xcore.force dc 0 ac 0

.control
let rail = 0
let vout_high = 0
let rref = vector(3)
let iout_f = vector(3)
let iout_r = vector(3)
let vsense = vector(3)
let tap = 0
save all

* supply for the tap selects
op
let const.rail = v(vdd)

* each tap: reference resistance, then both mirror outputs
while tap lt 3
  alter vts1 dc = 0
  alter vts2 dc = 0
  alter vts5 dc = 0
  if tap eq 0
    alter vts1 dc = $&rail
  end
  if tap eq 1
    alter vts2 dc = $&rail
  end
  if tap eq 2
    alter vts5 dc = $&rail
  end

* dummy switch plus tap, 15 uA forced with the mirror off
  alter iref dc = 0
  alter iforce dc = 15u
  op
  let const.rref[const.tap] = v(xcore.sense)/15u

* mirror on, BL loaded by the same resistance
  alter iref dc = 10u
  alter iforce dc = 0
  let load = const.rref[const.tap]
  alter rbl = $&load
  op
  let const.iout_f[const.tap] = i(vbl)
  let const.vsense[const.tap] = v(xcore.sense)
  let const.iout_r[const.tap] = v(xcore.sense)/const.rref[const.tap]
  let const.tap = const.tap + 1
end

let r_ref_1k = rref[0]
let r_ref_2k = rref[1]
let r_ref_5k = rref[2]
let i_f_1k = iout_f[0]
let i_f_2k = iout_f[1]
let i_f_5k = iout_f[2]
let i_r_1k = iout_r[0]
let i_r_2k = iout_r[1]
let i_r_5k = iout_r[2]
print r_ref_1k r_ref_2k r_ref_5k
print i_f_1k i_f_2k i_f_5k
print i_r_1k i_r_2k i_r_5k

* capacitances at the 2k tap, 100 MHz
alter vts1 dc = 0
alter vts5 dc = 0
alter vts2 dc = $&rail
let load = const.rref[1]
alter rbl = $&load
alter iacbl acmag = 1
ac lin 1 100meg 100meg
let c_bl_core = imag(1/v(bl))/(2*pi*100meg)
print c_bl_core
alter iacbl acmag = 0
alter iforce acmag = 1
ac lin 1 100meg 100meg
let c_force = imag(1/v(xcore.force))/(2*pi*100meg)
print c_force
alter iforce acmag = 0
alter vdiff acmag = 1
ac lin 1 100meg 100meg
let c_bls_core = -imag(i(vdiff))/(2*pi*100meg)
print c_bls_core
alter vdiff acmag = 0

* gain to the latch's inputs, preamp and amp2, 1 mV either side of SENSE
alter vdiff dc = 1m
op
let const.vout_high = v(xcore.linp) - v(xcore.linn)
alter vdiff dc = -1m
op
let vout_low = v(xcore.linp) - v(xcore.linn)
let gain = (const.vout_high - vout_low)/2m
print gain

* poles of preamp and amp2 as one: Elmore delay of the latch inputs' step
tran 20p 45n
let vod = v(xcore.linp) - v(xcore.linn)
meas tran vod_start find vod at=4.9n
meas tran vod_end find vod at=45n
let vod_rest = 1 - (vod - vod_start)/(vod_end - vod_start)
meas tran t_rest integ vod_rest from=5.05n to=45n
let tau_pre_ns = 1e9*t_rest
print tau_pre_ns
.endc
.end
