* ------------------------------------------------------------
* colsel.spice   column switch and discharge switch resistances
* ------------------------------------------------------------

* rails and selects, column 0 on
vdd   vdd 0 {vdd}
vs0   s0  0 {vdd}
vs1   s1  0 0
vs2   s2  0 0
vs3   s3  0 0
vs4   s4  0 0
vs5   s5  0 0
vs6   s6  0 0
vs7   s7  0 0
vs8   s8  0 0
vs9   s9  0 0
vs10  s10 0 0
vs11  s11 0 0
vs12  s12 0 0
vs13  s13 0 0
vs14  s14 0 0
vs15  s15 0 0
vdis  dis 0 0

xcol vdd 0 0 vdd bl bls f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 dis colsel16

* read current into BL, fuse 0 as a source with its meter
ibl   0   bl  dc 15u ac 0
vf0   f0  g0  0
rg0   g0  0   1m

* fuses not read, intact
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

.control
let rail = 0
save all
op
let const.rail = v(vdd)

* column switch with its source at VSS, then at a 5k fuse's voltage
op
let r_switch = (v(bls) - v(f0))/i(vf0)
print r_switch
alter vf0 dc = 75m
op
let r_switch_75mv = (v(bls) - v(f0))/i(vf0)
print r_switch_75mv

* BL capacitance, column on into a 2k fuse, 100 MHz
alter vf0 dc = 0
alter rg0 = 2k
alter ibl acmag = 1
ac lin 1 100meg 100meg
let c_bl_column = imag(1/v(bl))/(2*pi*100meg)
print c_bl_column
alter ibl acmag = 0

* discharge switch, columns off
alter vs0 dc = 0
alter vdis dc = $&rail
op
let r_discharge = v(bl)/15u
print r_discharge
.endc
.end
