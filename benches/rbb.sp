* ------------------------------------------------------------
* rbb.sp   reverse-biased well against a well tied to source
* ------------------------------------------------------------

.include ../blocks/mirror.spice
.include ../blocks/ladder.spice
.include ../blocks/preamp.spice
.include ../blocks/amp2.spice
.include ../blocks/latch.spice
.include timing.spice
.param t_first=5n

* rails, with the burst in series with the SUB and n-well ties
vdd   vdd  0 {vdd}
vdig  vdig 0 {vdd}
vsub  sub  0 sin(0 0 100meg 1n 5e7)
vnw   vnw  vdd sin(0 0 100meg 1n 5e7)
iref  vdd  iref 10u
riref vdd  iref 10meg

* two read paths, 2 kohm tap, fuse at the tap
* Path a has the input pair's well at VNW (reverse body bias), path b has it
* tied to the pair's sources.
xmirror_a vdd 0 sub vnw iref ben bl_a force_a pbias_a mirror
xladder_a vdd 0 sub vnw force_a sense_a ben dis 0 ts2 0 ladder
xpreamp_a vdd 0 sub vnw vnw bls_a sense_a outp_a outn_a cs_a pbias_a ben preamp
xamp2_a   vdd 0 sub vnw outp_a outn_a linp_a linn_a pbias_a ben amp2
xlatch_a  vdd 0 sub vnw linp_a linn_a lclk q_a qb_a latch
xcolsel_a vdd 0 sub vnw bl_a bls_a fa0 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1
+ s0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dis colsel16
rfa0 fa0 0 2k
rfa1 fa1 0 33.3

iref_b  vdd  iref_b 10u
riref_b vdd  iref_b 10meg
xmirror_b vdd 0 sub vnw iref_b ben bl_b force_b pbias_b mirror
xladder_b vdd 0 sub vnw force_b sense_b ben dis 0 ts2 0 ladder
xpreamp_b vdd 0 sub vnw cs_b bls_b sense_b outp_b outn_b cs_b pbias_b ben preamp
xamp2_b   vdd 0 sub vnw outp_b outn_b linp_b linn_b pbias_b ben amp2
xlatch_b  vdd 0 sub vnw linp_b linn_b lclk q_b qb_b latch
xcolsel_b vdd 0 sub vnw bl_b bls_b fb0 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1
+ s0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dis colsel16
rfb0 fb0 0 2k
rfb1 fb1 0 33.3

* one fuse read from a settled bias: select at 5 ns, decision at 35 ns
.include sequence.spice
vts2  pts2  0 {vdd}
xb_ben  ben  pben  vdig 0 sg13g2_buf_1
xb_ts2  ts2  pts2  vdig 0 sg13g2_buf_1
xb_s0   s0   ps0   vdig 0 sg13g2_buf_1
xb_dis  dis  pdis  vdig 0 sg13g2_buf_1
xb_lclk lclk plclk vdig 0 sg13g2_buf_1

.control
* loop state, kept in the const plot across analyses
let quiet_b_kept = 0
let quiet_a_kept = 0
let inlow_b_kept = 0
let outlow_b_kept = 0
let inlow_a_kept = 0
let outlow_a_kept = 0
let gain_a = 0
let gain_b = 0
let vin_rbb_uv = 0
let vin_tied_uv = 0
let phase = 0
let start = 0
let vin_a = 0
let vin_b = 0
let gain_db = 0
save v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(bls_a) v(sense_a) v(bls_b) v(sense_b)

* gain of each path from fuses 2 % either side of the tap
alter rfa0 = 1960
alter rfb0 = 1960
tran 20p 36n
let diff_bls_a = v(bls_a) - v(sense_a)
let diff_bls_b = v(bls_b) - v(sense_b)
let diff_outp_a = v(outp_a) - v(outn_a)
let diff_outp_b = v(outp_b) - v(outn_b)
meas tran outlow_a find diff_outp_a at=35n
let const.outlow_a_kept = outlow_a
meas tran inlow_a find diff_bls_a at=35n
let const.inlow_a_kept = inlow_a
meas tran outlow_b find diff_outp_b at=35n
let const.outlow_b_kept = outlow_b
meas tran inlow_b find diff_bls_b at=35n
let const.inlow_b_kept = inlow_b
alter rfa0 = 2040
alter rfb0 = 2040
tran 20p 36n
let diff_bls_a = v(bls_a) - v(sense_a)
let diff_bls_b = v(bls_b) - v(sense_b)
let diff_outp_a = v(outp_a) - v(outn_a)
let diff_outp_b = v(outp_b) - v(outn_b)
meas tran outhigh_a find diff_outp_a at=35n
meas tran inhigh_a find diff_bls_a at=35n
meas tran outhigh_b find diff_outp_b at=35n
meas tran inhigh_b find diff_bls_b at=35n
let const.gain_a = (outhigh_a - outlow_a_kept)/(inhigh_a - inlow_a_kept)
let const.gain_b = (outhigh_b - outlow_b_kept)/(inhigh_b - inlow_b_kept)

* quiet run, then eight burst phases
alter rfa0 = 2k
alter rfb0 = 2k
tran 20p 36n
let diff_bls_a = v(bls_a) - v(sense_a)
let diff_bls_b = v(bls_b) - v(sense_b)
let diff_outp_a = v(outp_a) - v(outn_a)
let diff_outp_b = v(outp_b) - v(outn_b)
meas tran quiet_a find diff_outp_a at=35n
let const.quiet_a_kept = quiet_a
meas tran quiet_b find diff_outp_b at=35n
let const.quiet_b_kept = quiet_b
let const.vin_rbb_uv = 0
let const.vin_tied_uv = 0
let const.phase = 1
while phase lt 9
  let const.start = 35n - 1.25n*phase
  alter @vsub[sin] = [ 0 10m 100meg $&start 5e7 ]
  alter @vnw[sin] = [ 0 10m 100meg $&start 5e7 ]
  tran 20p 36n
  let diff_bls_a = v(bls_a) - v(sense_a)
  let diff_bls_b = v(bls_b) - v(sense_b)
  let diff_outp_a = v(outp_a) - v(outn_a)
  let diff_outp_b = v(outp_b) - v(outn_b)
  meas tran loud_a find diff_outp_a at=35n
  meas tran loud_b find diff_outp_b at=35n
  let const.vin_a = 1e6*abs(loud_a - quiet_a_kept)/gain_a
  let const.vin_b = 1e6*abs(loud_b - quiet_b_kept)/gain_b
  if vin_a gt vin_rbb_uv
    let const.vin_rbb_uv = vin_a
  end
  if vin_b gt vin_tied_uv
    let const.vin_tied_uv = vin_b
  end
  let const.phase = phase + 1
end
let const.gain_db = 20*log10(vin_tied_uv/vin_rbb_uv)
print vin_rbb_uv vin_tied_uv gain_db
.endc
