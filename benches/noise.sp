* ------------------------------------------------------------
* noise.sp   preamplifier input-referred noise estimate
* ------------------------------------------------------------
.include ../blocks/preamp.spice
.include ../blocks/amp2.spice
.include ../blocks/latch.spice

* supplies: preamp, amp2 with latch, and bias diode apart
vdda    vdda 0 {vdd}
vddl    vddl 0 {vdd}
vddb    vddb 0 {vdd}

* bias diode as in the mirror
xmdiode pbias pbias vddb vddb sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
ibias   pbias 0 10u

* inputs at 30 mV through 2 kohm; source resistors kept silent
vinp    sp 0 dc 30m ac 1
vinn    sn 0 dc 30m
rsp     sp inp 2k noisy=0
rsn     sn inn 2k noisy=0

* preamp, well at VDD
xpre    vdda 0 0 vdda vdda inp inn outp outn cs pbias vdda preamp

* amp2 as load, with the latch held in reset behind it
xamp2   vddl 0 0 vddl outp outn linp linn pbias vddl amp2
vclk    clk 0 0
xlatch  vddl 0 0 vddl linp linn clk q qb latch

.control
* low-frequency differential gain from INP
ac lin 1 10k 10k
let gain = mag(v(outp) - v(outn))
set gain_value = "$&gain"
* output noise over 10 kHz to 1 GHz, referred to the input by the gain
noise v(outp, outn) vinp dec 20 10k 1G
setplot noise2
let vn_out_uv = 1e6 * onoise_total
let vn_in_uv  = vn_out_uv / $gain_value
print vn_out_uv vn_in_uv
.endc

.end
