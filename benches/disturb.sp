* ------------------------------------------------------------
* disturb.sp   substrate and well bursts at the decision
* ------------------------------------------------------------
.include ../blocks/efuse_analog.spice
.include ../blocks/efuse_core.spice

* rails, with the burst in series with the SUB and n-well ties
* 10 mV, 100 MHz, 20 ns decay; the start is moved by the search below. The
* input pair's own well NWIN is tied to VNW in the core, so it sees the burst too.
vdd   vdd  0 {vdd}
vdig  vdig 0 {vdd}
vsub  sub  0 sin(0 0 100meg 1n 5e7)
vnw   vnw  vdd sin(0 0 100meg 1n 5e7)
iref  vdd  iref 10u
riref vdd  iref 10meg

xdut vdd 0 sub vnw iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ s0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dis ben ts1 ts2 ts5 lclk q qb efuse_analog
rf0  f0  0 500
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

* one fuse read from a settled bias: select at 5 ns, decision at 35 ns
vben  pben  0 {vdd}
vts1  pts1  0 0
vts2  pts2  0 0
vts5  pts5  0 0
vs0   ps0   0 pwl(0 0 5n 0 5.1n {vdd})
vdis  pdis  0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
vlclk plclk 0 pwl(0 0 35n 0 35.1n {vdd})
xb_ben  ben  pben  vdig 0 sg13g2_buf_1
xb_ts1  ts1  pts1  vdig 0 sg13g2_buf_1
xb_ts2  ts2  pts2  vdig 0 sg13g2_buf_1
xb_ts5  ts5  pts5  vdig 0 sg13g2_buf_1
xb_s0   s0   ps0   vdig 0 sg13g2_buf_1
xb_dis  dis  pdis  vdig 0 sg13g2_buf_1
xb_lclk lclk plclk vdig 0 sg13g2_buf_1

.control
* loop state, kept in the const plot across analyses
let quiet_kept = 0
let inlow_kept = 0
let outlow_kept = 0
let rail = 0
let vin_pk_mv = 0
let tap = 0
let rtap = 0
let rlow = 0
let rhigh = 0
let gain = 0
let fuse = 0
let rfuse = 0
let phase = 0
let start = 0
let vin = 0
save v(vdd) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.bls) v(xdut.xcore.sense)
* every tap, with 500 ohm, 10 kohm and tap-valued fuses
compose taps values 1k 2k 5k
compose fuses values 500 10k 0
tran 20p 2n
meas tran vrail find v(vdd) at=1n
let const.rail = vrail
let const.vin_pk_mv = 0
let const.tap = 0
while tap lt 3
  alter vts1 = 0
  alter vts2 = 0
  alter vts5 = 0
  if tap = 0
    alter vts1 = $&rail
  end
  if tap = 1
    alter vts2 = $&rail
  end
  if tap = 2
    alter vts5 = $&rail
  end
  let const.rtap = taps[tap]

  * gain from fuses 2 % either side of the tap, no burst
  alter @vsub[sin] = [ 0 0 100meg 1n 5e7 ]
  alter @vnw[sin] = [ 0 0 100meg 1n 5e7 ]
  let const.rlow = 0.98*rtap
  alter rf0 = $&rlow
  tran 20p 36n
  let diff_bls = v(xdut.xcore.bls) - v(xdut.xcore.sense)
  let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
  meas tran outlow find diff_outp at=35n
  let const.outlow_kept = outlow
  meas tran inlow find diff_bls at=35n
  let const.inlow_kept = inlow
  let const.rhigh = 1.02*rtap
  alter rf0 = $&rhigh
  tran 20p 36n
  let diff_bls = v(xdut.xcore.bls) - v(xdut.xcore.sense)
  let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
  meas tran outhigh find diff_outp at=35n
  meas tran inhigh find diff_bls at=35n
  let const.gain = (outhigh - outlow_kept)/(inhigh - inlow_kept)

  let const.fuse = 0
  while fuse lt 3
    let const.rfuse = fuses[fuse]
    if fuse eq 2
      let const.rfuse = rtap
    end
    alter rf0 = $&rfuse
    alter @vsub[sin] = [ 0 0 100meg 1n 5e7 ]
    alter @vnw[sin] = [ 0 0 100meg 1n 5e7 ]
    tran 20p 36n
    let diff_bls = v(xdut.xcore.bls) - v(xdut.xcore.sense)
    let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
    meas tran quiet find diff_outp at=35n
    let const.quiet_kept = quiet

    * eight burst phases across one 10 ns period before the decision
    let const.phase = 1
    while phase lt 9
      let const.start = 35n - 1.25n*phase
      alter @vsub[sin] = [ 0 10m 100meg $&start 5e7 ]
      alter @vnw[sin] = [ 0 10m 100meg $&start 5e7 ]
      tran 20p 36n
      let diff_bls = v(xdut.xcore.bls) - v(xdut.xcore.sense)
      let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
      meas tran loud find diff_outp at=35n
      let const.vin = 1000*abs(loud - quiet_kept)/gain
      if vin gt vin_pk_mv
        let const.vin_pk_mv = vin
      end
      let const.phase = phase + 1
    end
    let const.fuse = fuse + 1
  end
  let const.tap = tap + 1
end
print vin_pk_mv
.endc
