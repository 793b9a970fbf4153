* ------------------------------------------------------------
* colsel.spice   column switch and discharge switch resistances
* ------------------------------------------------------------
* On the macro, after the rig: the core off (BEN low, so no read current
* of its own), column 0 on, 15 uA forced into BL. The switch is read from
* BLS, the Kelvin tap, to F0, as the read path senses it.
.param iref_ua=10

* pins: column 0 on, everything else low
vs0   ps0   0 {vdd}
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
vben  pben  0 0
vts1  pts1  0 0
vts2  pts2  0 0
vts5  pts5  0 0
vlclk plclk 0 0

* read current into BL
ibl   0 xdut.bl dc 15u

.control
let rail = 0
save all
alter rf0 = 1m
op
let const.rail = v(vdd)

* column switch with its source at VSS, then at a 5k fuse's voltage
let r_switch = (v(xdut.bls) - v(f0))/i(vf0)
print r_switch
alter vf0 dc = 75m
op
let r_switch_75mv = (v(xdut.bls) - v(f0))/i(vf0)
print r_switch_75mv

* discharge switch, columns off
alter vf0 dc = 0
alter vs0 dc = 0
alter vdis dc = $&rail
op
let r_discharge = v(xdut.bl)/15u
print r_discharge
.endc
