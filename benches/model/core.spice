* ------------------------------------------------------------
* core.spice   mirror, reference and preamp figures of efuse_core
* ------------------------------------------------------------
* The core is reached at its ports and at its labelled nets (SENSE, FORCE,
* LINP, LINN) only, so it serves the extracted core as well.
.param iref_ua=10

* On the macro, after the rig: every column off, the core on, BL loaded by
* a resistor, BLS (the preamplifier's input) driven at SENSE plus a step.
* The core is reached at the macro's labelled nets only (SENSE, FORCE,
* LINP, LINN), so it serves the extracted macro.

* pins
vs0   ps0   0 0
vs1   ps1   0 0
vs2   ps2   0 0
vs3   ps3   0 0
vs4   ps4   0 0
vs5   ps5   0 0
vs6   ps6   0 0
vs7   ps7   0 0
vs8   ps8   0 0
vs9   ps9   0 0
vs10  ps10  0 0
vs11  ps11  0 0
vs12  ps12  0 0
vs13  ps13  0 0
vs14  ps14  0 0
vs15  ps15  0 0
vdis  pdis  0 0
vdisr pdisr 0 0
vben  pben  0 {vdd}
vlclk plclk 0 0
vts1  pts1  0 0
vts2  pts2  0 0
vts5  pts5  0 0

* BL load, set to the reference branch so that BL sits at its flip voltage
vbl   xdut.bl blr 0
rbl   blr   0    2k
iacbl 0     xdut.bl dc 0 ac 0

* BLS at SENSE plus a differential input; it overrides the always-on gate
* from BL, whose current (0.5 mV over some kilohms) the mirror's 15 uA
* dwarfs
ebls  blsx  0    xdut.xcore_sense 0 1
vdiff xdut.bls blsx dc 0 pwl(0 -0.5m 5n -0.5m 5.1n 0.5m)

* known current into FORCE, and a probe for its capacitance
iforce 0    xdut.xcore_force dc 0 ac 0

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

* dummy switch plus tap, 15 uA forced with the mirror off (IREF and its
* 10 Mohm pull-up both open)
  alter iref dc = 0
  alter riref = 1e15
  alter iforce dc = 15u
  op
  let const.rref[const.tap] = v(xdut.xcore_sense)/15u

* mirror on, BL loaded by the same resistance
  alter iref dc = 10u
  alter riref = 10meg
  alter iforce dc = 0
  let load = const.rref[const.tap]
  alter rbl = $&load
  op
  let const.iout_f[const.tap] = i(vbl)
  let const.vsense[const.tap] = v(xdut.xcore_sense)
  let const.iout_r[const.tap] = v(xdut.xcore_sense)/const.rref[const.tap]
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
* all of BL: column 0 on into a 2 kohm fuse, the core's side, the route
* and every column's junction, the load resistor open
alter vts1 dc = 0
alter vts5 dc = 0
alter vts2 dc = $&rail
alter rbl = 1e15
alter rf0 = 2k
alter vs0 dc = $&rail
alter iacbl acmag = 1
ac lin 1 100meg 100meg
let c_bl_macro = imag(1/v(xdut.bl))/(2*pi*100meg)
print c_bl_macro
alter iacbl acmag = 0
alter vs0 dc = 0
let load = const.rref[1]
alter rbl = $&load
alter iforce acmag = 1
ac lin 1 100meg 100meg
let c_force = imag(1/v(xdut.xcore_force))/(2*pi*100meg)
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
let const.vout_high = v(xdut.xcore_linp) - v(xdut.xcore_linn)
alter vdiff dc = -1m
op
let vout_low = v(xdut.xcore_linp) - v(xdut.xcore_linn)
let gain = (const.vout_high - vout_low)/2m
print gain

* poles of preamp and amp2 as one: Elmore delay of the latch inputs' step
tran 20p 45n
let vod = v(xdut.xcore_linp) - v(xdut.xcore_linn)
meas tran vod_start find vod at=4.9n
meas tran vod_end find vod at=45n
let vod_rest = 1 - (vod - vod_start)/(vod_end - vod_start)
meas tran t_rest integ vod_rest from=5.05n to=45n
let tau_pre_ns = 1e9*t_rest
print tau_pre_ns
.endc
.end
