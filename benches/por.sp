* ------------------------------------------------------------
* por.sp   power-on reset: release and fall levels, start-up, supply
* ------------------------------------------------------------
* Three copies of the block, each on its own supply, PORN loaded with
* 20 fF (one standard-cell input and its wire):
*   a  slow ramp, 0 to the corner's VDD in 1 ms; held to 1.5 ms; down to
*      0.5 V by 2.5 ms; held; back up by 3.6 ms; held to 4 ms
*   b  fast ramp, 0 to VDD in 1 us
*   c  VDD held from the start; the reference forced to its zero-current
*      state by initial conditions, then released
*
* PORN counts as high where it is above VDD/2 and VDD is above 0.3 V
* (below 0.3 V no gate drives anything). A start-up case fails when PORN
* does not end high, rises before VDD reaches 0.8 V, or rises more than
* once (a glitch). Cases: slow ramp, fast ramp, zero-current start, and the
* return from the dip.
*
* Figures
*   release_v       VDD at PORN's rise, slow ramp
*   fall_v          VDD at PORN's fall on the way down to 0.5 V
*   release_fast_v  VDD at PORN's rise, fast ramp (no row)
*   fast_delay_us   PORN's rise after the fast ramp's end (no row)
*   iq_ua           supply current 1.3 to 1.5 ms, VDD settled (transient)
*   startup_fails   failed cases of the four above
* ------------------------------------------------------------

.param t_up=1m t_hold=1.5m t_down=2.5m t_low=2.6m t_back=3.6m t_end=4m
.csparam t_hold = {t_hold}

va  vdda 0 pwl(0 0 {t_up} {vdd} {t_hold} {vdd} {t_down} 0.5 {t_low} 0.5 {t_back} {vdd} {t_end} {vdd})
xa  vdda 0 0 vdda pa por
cla pa 0 20f

vb  vddb 0 pwl(0 0 1u {vdd})
xb  vddb 0 0 vddb pb por
clb pb 0 20f

vc  vddc 0 {vdd}
xc  vddc 0 0 vddc pc por
clc pc 0 20f
* zero current: both gate rails of the loop at their off levels, no
* voltage across either resistor, the I/8 copy off
.ic v(xc.ng)=0 v(xc.ns)=0 v(xc.vx)=0 v(xc.pg)={vdd} v(xc.nb3)=0

.control

* ---- fast ramp and zero-current start: 40 us, 20 ns steps at most
save v(vddb) v(pb) v(vddc) v(pc)
tran 2n 40u 0 20n
* high: PORN above VDD/2 with VDD above 0.3 V; hb and hc are 1 where high
let hb = (v(pb) gt 0.5*v(vddb)) * (v(vddb) gt 0.3)
let hc = (v(pc) gt 0.5*v(vddc)) * (v(vddc) gt 0.3)
let nrb = 0
let nrc = 0
let release_fast_v = 0
let tb = 0
let k = 1
let n = length(hb)
let fails = 0
while k lt n
  if hb[k] gt hb[k-1]
    let nrb = nrb + 1
    let release_fast_v = v(vddb)[k]
    let tb = time[k]
  end
  if hc[k] gt hc[k-1]
    let nrc = nrc + 1
  end
  let k = k + 1
end
let fast_delay_us = (tb - 1u)*1e6
if (nrb ne 1) or (hb[n-1] eq 0) or (release_fast_v lt 0.8) or (fast_delay_us gt 5)
  let fails = fails + 1
end
if (nrc ne 1) or (hc[n-1] eq 0)
  let fails = fails + 1
end
* carried to the second analysis's plot as variables
set fails_fast = "$&fails"
set rfv = "$&release_fast_v"
set fdu = "$&fast_delay_us"
print nrb nrc
* waveforms for the datasheet's plots (benches/por_plot.py), in the run folder
wrdata por_fast.txt v(vddb) v(pb) v(vddc) v(pc)

* ---- slow ramp, dip and return: 4 ms, 0.5 us steps at most
save v(vdda) v(pa) i(va)
tran 10n 4m 0 0.5u
let ha = (v(pa) gt 0.5*v(vdda)) * (v(vdda) gt 0.3)
let nr1 = 0
let nf1 = 0
let nr2 = 0
let release_v = 0
let fall_v = 0
let release_back_v = 0
let k = 1
let n = length(ha)
let fails = $fails_fast
while k lt n
  if time[k] lt t_hold
    if ha[k] gt ha[k-1]
      let nr1 = nr1 + 1
      let release_v = v(vdda)[k]
    end
  else
    if ha[k] lt ha[k-1]
      let nf1 = nf1 + 1
      let fall_v = v(vdda)[k]
    end
    if ha[k] gt ha[k-1]
      let nr2 = nr2 + 1
      let release_back_v = v(vdda)[k]
    end
  end
  let k = k + 1
end
meas tran ha_hold find ha at=1.5m
if (nr1 ne 1) or (ha_hold eq 0) or (release_v lt 0.8)
  let fails = fails + 1
end
if (nf1 ne 1) or (nr2 ne 1) or (ha[n-1] eq 0) or (release_back_v lt 0.8)
  let fails = fails + 1
end
meas tran iavg avg i(va) from=1.3m to=1.5m
wrdata por_slow.txt v(vdda) v(pa)
let iq_ua = -iavg*1e6
let startup_fails = fails
let release_fast_v = $rfv
let fast_delay_us = $fdu
print nr1 nf1 nr2 release_back_v
print release_v fall_v release_fast_v fast_delay_us iq_ua startup_fails
.endc
