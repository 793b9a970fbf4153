* ------------------------------------------------------------
* colsel.sp   column select alone: on-resistance, off leakage, select edges
* ------------------------------------------------------------
.include timing.spice
.param t_first=2n
.param i_read=15u

* capture instant of fuse 0's read, the reads' spacing and the read current
.csparam t_capture0 = {t_first+t_dis_rise-0.5n}
.csparam t_spacing  = {t_read}
.csparam i_bl       = {i_read}

* rails; VSS and SUB apart in the block, both at ground here
vdd   vdd  0 {vdd}
vdig  vdig 0 {vdd}

* Known answers: one 6u/0.13u ng=3 switch alone at tt, its gate at 1.2 V,
* its source at 75 mV and 15 uA into its drain, drops 123.8 ohm (scratch
* operating point); this bench gives 123.8 ohm on the schematic and on the
* extracted block at tt, whose extraction holds no resistance. Read once at
* tt on the extracted block, fuse 0's read (select edge at 2 ns): G0 is
* within 1 % of VDD at 7 ns, before GDIS falls (13 ns); BL settles to 0.01 mV
* of 76.86 mV by 16 ns, and BLS follows it to 0.01 uV at the capture instant,
* the Kelvin gate carrying no current; GDIS is back within 1 % of VDD at
* 47 ns, 5 ns before S0 falls: make before break at both edges.

* ---- on-resistance: the read's sequence through every channel in turn,
* fuse i's read starting at t_first + i t_read, with the sequencer's edges.
* 15 uA into BL; every F at 75 mV, the source of a switch at the 5 kohm
* tap's flip point, the highest, so the off channels carry nothing.
xon vdd 0 0 vdd bl bls f f f f f f f f f f f f f f f f
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 dis colsel16
ibl   0 bl  {i_read}
vf    f  0  75m
vdis  pdis 0 pulse({vdd} 0 {t_first+t_dis_fall} 100p 100p {t_dis_rise-t_dis_fall-100p} {t_read})
vs0   ps0  0 pulse(0 {vdd} {t_first+0*t_read}  100p 100p {t_sel_fall-100p} 1)
vs1   ps1  0 pulse(0 {vdd} {t_first+1*t_read}  100p 100p {t_sel_fall-100p} 1)
vs2   ps2  0 pulse(0 {vdd} {t_first+2*t_read}  100p 100p {t_sel_fall-100p} 1)
vs3   ps3  0 pulse(0 {vdd} {t_first+3*t_read}  100p 100p {t_sel_fall-100p} 1)
vs4   ps4  0 pulse(0 {vdd} {t_first+4*t_read}  100p 100p {t_sel_fall-100p} 1)
vs5   ps5  0 pulse(0 {vdd} {t_first+5*t_read}  100p 100p {t_sel_fall-100p} 1)
vs6   ps6  0 pulse(0 {vdd} {t_first+6*t_read}  100p 100p {t_sel_fall-100p} 1)
vs7   ps7  0 pulse(0 {vdd} {t_first+7*t_read}  100p 100p {t_sel_fall-100p} 1)
vs8   ps8  0 pulse(0 {vdd} {t_first+8*t_read}  100p 100p {t_sel_fall-100p} 1)
vs9   ps9  0 pulse(0 {vdd} {t_first+9*t_read}  100p 100p {t_sel_fall-100p} 1)
vs10  ps10 0 pulse(0 {vdd} {t_first+10*t_read} 100p 100p {t_sel_fall-100p} 1)
vs11  ps11 0 pulse(0 {vdd} {t_first+11*t_read} 100p 100p {t_sel_fall-100p} 1)
vs12  ps12 0 pulse(0 {vdd} {t_first+12*t_read} 100p 100p {t_sel_fall-100p} 1)
vs13  ps13 0 pulse(0 {vdd} {t_first+13*t_read} 100p 100p {t_sel_fall-100p} 1)
vs14  ps14 0 pulse(0 {vdd} {t_first+14*t_read} 100p 100p {t_sel_fall-100p} 1)
vs15  ps15 0 pulse(0 {vdd} {t_first+15*t_read} 100p 100p {t_sel_fall-100p} 1)
xb_dis dis  pdis vdig 0 sg13g2_buf_1
xb_s0  s0   ps0  vdig 0 sg13g2_buf_1
xb_s1  s1   ps1  vdig 0 sg13g2_buf_1
xb_s2  s2   ps2  vdig 0 sg13g2_buf_1
xb_s3  s3   ps3  vdig 0 sg13g2_buf_1
xb_s4  s4   ps4  vdig 0 sg13g2_buf_1
xb_s5  s5   ps5  vdig 0 sg13g2_buf_1
xb_s6  s6   ps6  vdig 0 sg13g2_buf_1
xb_s7  s7   ps7  vdig 0 sg13g2_buf_1
xb_s8  s8   ps8  vdig 0 sg13g2_buf_1
xb_s9  s9   ps9  vdig 0 sg13g2_buf_1
xb_s10 s10  ps10 vdig 0 sg13g2_buf_1
xb_s11 s11  ps11 vdig 0 sg13g2_buf_1
xb_s12 s12  ps12 vdig 0 sg13g2_buf_1
xb_s13 s13  ps13 vdig 0 sg13g2_buf_1
xb_s14 s14  ps14 vdig 0 sg13g2_buf_1
xb_s15 s15  ps15 vdig 0 sg13g2_buf_1

* ---- off leakage: a second copy with every S and DIS low, BL held at
* VDD - 0.3 V (the mirror's compliance, the highest BL reaches with an open
* fuse) and every F at 0 V through its own meter.
xoff vdd 0 0 vdd blo blso fo0 fo1 fo2 fo3 fo4 fo5 fo6 fo7 fo8 fo9 fo10 fo11 fo12 fo13 fo14 fo15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 colsel16
vblo  blo  0 {vdd-0.3}
vfo0  fo0  0 0
vfo1  fo1  0 0
vfo2  fo2  0 0
vfo3  fo3  0 0
vfo4  fo4  0 0
vfo5  fo5  0 0
vfo6  fo6  0 0
vfo7  fo7  0 0
vfo8  fo8  0 0
vfo9  fo9  0 0
vfo10 fo10 0 0
vfo11 fo11 0 0
vfo12 fo12 0 0
vfo13 fo13 0 0
vfo14 fo14 0 0
vfo15 fo15 0 0

.control
save v(vdd) v(bls) v(f) v(xon.g0) v(xon.gdis) i(vfo0) i(vfo1) i(vfo2) i(vfo3) i(vfo4) i(vfo5) i(vfo6) i(vfo7)
+ i(vfo8) i(vfo9) i(vfo10) i(vfo11) i(vfo12) i(vfo13) i(vfo14) i(vfo15)
tran 50p 1.3u 0 100p
meas tran rail find v(vdd) at=1n
let lo = 0.1*rail
let hi = 0.9*rail

* on-resistance of each channel at its read's capture instant, DIS off
let ron_max_ohm = 0
let ch = 0
let worst = 0
while ch lt 16
  let t_cap = t_capture0 + ch*t_spacing
  meas tran vbls find v(bls) at=$&t_cap
  meas tran vsrc find v(f) at=$&t_cap
  let ron = (vbls - vsrc)/i_bl
  if ron gt ron_max_ohm
    let ron_max_ohm = ron
    let worst = ch
  end
  let ch = ch + 1
end
echo "worst on-resistance at channel $&worst"
print ron_max_ohm

* channel 0's gate edges, 10 to 90 %: the architecture asks 1.5 ns or more
* at ff_hot; printed for that check, used by no row
meas tran trise trig v(xon.g0) val=$&lo rise=1 targ v(xon.g0) val=$&hi rise=1
meas tran tfall trig v(xon.g0) val=$&hi fall=1 targ v(xon.g0) val=$&lo fall=1
let g0_rise_ns = trise*1e9
let g0_fall_ns = tfall*1e9
print g0_rise_ns g0_fall_ns

* the discharge switch's gate edges, 10 to 90 %, at fuse 0's read, to set
* beside its copy's in the core's ladder; used by no row
meas tran tdrise trig v(xon.gdis) val=$&lo rise=1 targ v(xon.gdis) val=$&hi rise=1
meas tran tdfall trig v(xon.gdis) val=$&hi fall=1 targ v(xon.gdis) val=$&lo fall=1
let gdis_rise_ns = tdrise*1e9
let gdis_fall_ns = tdfall*1e9
print gdis_rise_ns gdis_fall_ns

* off leakage, averaged over the last 200 ns
let ioff_max_na = 0
foreach meter vfo0 vfo1 vfo2 vfo3 vfo4 vfo5 vfo6 vfo7 vfo8 vfo9 vfo10 vfo11 vfo12 vfo13 vfo14 vfo15
  meas tran iaverage avg i($meter) from=1.1u to=1.3u
  let inano = 1e9*abs(iaverage)
  if inano gt ioff_max_na
    let ioff_max_na = inano
  end
end
print ioff_max_na
.endc
.end
