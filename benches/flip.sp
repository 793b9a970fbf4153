* ------------------------------------------------------------
* flip.sp   flip resistance of the three ladder taps
* ------------------------------------------------------------

* rails
vdd   vdd  0 {vdd}
vdig  vdig 0 {vdd}
vsub  sub  0 0
vnw   vnw  vdd 0
iref  vdd  iref 10u
riref vdd  iref 10meg

* core children, wired as efuse_core
* The reference current is metered between mirror and ladder, so that each
* tap's resistance is measured in the same run and sample.
xmirror vdd 0 sub vnw iref ben bl forcem pbias mirror
vforce  forcem force 0
xladder vdd 0 sub vnw force sense bl bls ben ts1 ts2 ts5 ladder
xpreamp vdd 0 sub vnw vnw bls sense outp outn cs pbias ben preamp
xlatch  vdd 0 sub vnw outp outn lclk q qb latch
xcolsel vdd 0 sub vnw bl f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ s0 s1 s2 0 0 0 0 0 0 0 0 0 0 0 0 0 dis colsel16

* fuses under test, altered by the search
rf0 f0 0 1k
rf1 f1 0 2k
rf2 f2 0 5k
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

* sequencer timing, three reads from a settled bias
* F0 at the 1k tap, F1 at 2k, F2 at 5k; select edges at 20, 80 and 140 ns,
* latch clock from 30 to 50 ns after each, as the sequencer gives it.
vben  pben  0 {vdd}
vts1  pts1  0 pwl(0 {vdd} 70n {vdd} 70.1n 0)
vts2  pts2  0 pwl(0 0 70n 0 70.1n {vdd} 130n {vdd} 130.1n 0)
vts5  pts5  0 pwl(0 0 130n 0 130.1n {vdd})
vs0   ps0   0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0)
vs1   ps1   0 pwl(0 0 80n 0 80.1n {vdd} 130n {vdd} 130.1n 0)
vs2   ps2   0 pwl(0 0 140n 0 140.1n {vdd} 190n {vdd} 190.1n 0)
vdis  pdis  0 pwl(0 {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 120n 0 120.1n {vdd}
+ 150n {vdd} 150.1n 0 180n 0 180.1n {vdd})
vlclk plclk 0 pwl(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 130n {vdd} 130.1n 0
+ 170n 0 170.1n {vdd})
xb_ben  ben  pben  vdig 0 sg13g2_buf_1
xb_ts1  ts1  pts1  vdig 0 sg13g2_buf_1
xb_ts2  ts2  pts2  vdig 0 sg13g2_buf_1
xb_ts5  ts5  pts5  vdig 0 sg13g2_buf_1
xb_s0   s0   ps0   vdig 0 sg13g2_buf_1
xb_s1   s1   ps1   vdig 0 sg13g2_buf_1
xb_s2   s2   ps2   vdig 0 sg13g2_buf_1
xb_dis  dis  pdis  vdig 0 sg13g2_buf_1
xb_lclk lclk plclk vdig 0 sg13g2_buf_1

.control
* loop state, kept in the const plot across analyses
let rtap1 = 0
let rtap2 = 0
let rtap5 = 0
let low1 = 0
let high1 = 0
let low2 = 0
let high2 = 0
let low5 = 0
let high5 = 0
let step = 0
let mid1 = 0
let mid2 = 0
let mid5 = 0
let rtap_1k_ohm = 0
let rtap_2k_ohm = 0
let rtap_5k_ohm = 0
let err_1k_pct = 0
let err_2k_pct = 0
let err_5k_pct = 0
save v(q) v(vdd) v(xladder.tap1) v(xladder.tap2) v(xladder.tap5) i(vforce)

* tap resistances at the latch clock
tran 100p 185n
meas tran vtap1 find v(xladder.tap1) at=50n
meas tran itap1 find i(vforce) at=50n
meas tran vtap2 find v(xladder.tap2) at=110n
meas tran itap2 find i(vforce) at=110n
meas tran vtap5 find v(xladder.tap5) at=170n
meas tran itap5 find i(vforce) at=170n
let const.rtap1 = vtap1/itap1
let const.rtap2 = vtap2/itap2
let const.rtap5 = vtap5/itap5

* bisection over 0.75 to 1.25 of each tap, 8 steps
* alter keeps the circuit and its mismatch draw, so every step tests the
* same sample.
let const.low1 = 0.75*rtap1
let const.high1 = 1.25*rtap1
let const.low2 = 0.75*rtap2
let const.high2 = 1.25*rtap2
let const.low5 = 0.75*rtap5
let const.high5 = 1.25*rtap5
let const.step = 0
while step lt 8
  let const.mid1 = (low1+high1)/2
  let const.mid2 = (low2+high2)/2
  let const.mid5 = (low5+high5)/2
  alter rf0 = $&mid1
  alter rf1 = $&mid2
  alter rf2 = $&mid5
  tran 100p 185n
  meas tran qread1 find v(q) at=58n
  meas tran qread2 find v(q) at=118n
  meas tran qread5 find v(q) at=178n
  meas tran vrail find v(vdd) at=1n
  if qread1 gt vrail/2
    let const.high1 = mid1
  else
    let const.low1 = mid1
  end
  if qread2 gt vrail/2
    let const.high2 = mid2
  else
    let const.low2 = mid2
  end
  if qread5 gt vrail/2
    let const.high5 = mid5
  else
    let const.low5 = mid5
  end
  let const.step = step + 1
end

let const.rtap_1k_ohm = rtap1
let const.rtap_2k_ohm = rtap2
let const.rtap_5k_ohm = rtap5
let const.err_1k_pct = 100*((low1+high1)/2/rtap1 - 1)
let const.err_2k_pct = 100*((low2+high2)/2/rtap2 - 1)
let const.err_5k_pct = 100*((low5+high5)/2/rtap5 - 1)
print rtap_1k_ohm rtap_2k_ohm rtap_5k_ohm
print err_1k_pct err_2k_pct err_5k_pct
.endc
