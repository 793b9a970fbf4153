* ------------------------------------------------------------
* preamp.sp   preamplifier gain, bias and pole, amp2 as load
* ------------------------------------------------------------
.include ../blocks/preamp.spice
.include ../blocks/amp2.spice
.include ../blocks/latch.spice

* supplies: preamp, amp2, latch and bias diode apart
vdda    vdda 0 {vdd}
vddm    vddm 0 {vdd}
vddl    vddl 0 {vdd}
vddb    vddb 0 {vdd}

* bias diode as in the mirror
xmdiode pbias pbias vddb vddb sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
ibias   pbias 0 10u

* inputs at 30 mV through 2 kohm, 1 mV differential step at 20 ns
vinp    sp 0 dc 30m ac 0.5     pwl(0 30m 20n 30m 20.1n 30.5m)
vinn    sn 0 dc 30m ac 0.5 180 pwl(0 30m 20n 30m 20.1n 29.5m)
rsp     sp inp 2k
rsn     sn inn 2k

* preamp, well at VDD
xpre    vdda 0 0 vdda vdda inp inn outp outn cs pbias vdda preamp

* amp2 as load, with the latch held in reset behind it
xamp2   vddm 0 0 vddm outp outn linp linn pbias vddm amp2
vclk    clk 0 0
xlatch  vddl 0 0 vddl linp linn clk q qb latch

.control
save outp outn inp inn cs linp linn xamp2.cs vdda#branch vddm#branch
op
let vcm_out_v  = (v(outp) + v(outn)) / 2
let vsd_pair_v = v(cs) - vcm_out_v
let idd_ua     = -1e6 * i(vdda)
print vcm_out_v vsd_pair_v idd_ua
* amp2's own bias: its outputs are the latch's input level
let vcm_amp2_v  = (v(linp) + v(linn)) / 2
let vsd_amp2_v  = v(xamp2.cs) - vcm_amp2_v
let idd_amp2_ua = -1e6 * i(vddm)
print vcm_amp2_v vsd_amp2_v idd_amp2_ua
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
let gain_amp2 = mag(v(linp) - v(linn)) / gain
print gain gain_amp2
tran 10p 100n
* output pole: Elmore delay of the output minus that of the input pins
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
meas tran vod_start find vod at=19n
meas tran vod_end   find vod at=100n
meas tran vid_end   find vid at=100n
let vod_rest = 1 - (vod - vod_start) / (vod_end - vod_start)
let vid_rest = 1 - vid / vid_end
meas tran t_out integ vod_rest from=20.05n to=100n
meas tran t_in  integ vid_rest from=20.05n to=100n
let tau_ns = 1e9 * (t_out - t_in)
* whole step through the 2 kohm networks, 63 % point
let vod_63 = vod_start + 0.632 * (vod_end - vod_start)
meas tran t_63 when vod=$&vod_63 rise=1
let tau_step_ns = 1e9 * (t_63 - 20.05n)
print tau_ns tau_step_ns
* amp2's pole, into the latch: Elmore delay of its output minus the preamp's
let vo2 = v(linp) - v(linn)
meas tran vo2_start find vo2 at=19n
meas tran vo2_end   find vo2 at=100n
let vo2_rest = 1 - (vo2 - vo2_start) / (vo2_end - vo2_start)
meas tran t_out2 integ vo2_rest from=20.05n to=100n
let tau_amp2_ns = 1e9 * (t_out2 - t_out)
print tau_amp2_ns
.endc

.end
