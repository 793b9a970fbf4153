* ------------------------------------------------------------
* disturb.sp   substrate and well bursts at the decision
* ------------------------------------------------------------

.param iref_ua=10
.param t_first=-10n                 ; from the discharge's release, column selected
* The operating point's first Newton run never converges in this deck (100
* iterations lost before dynamic gmin stepping finds the point): it is
* skipped, which takes a tenth off each search with the same figures to six
* digits (flip, offset and disturbance decks of one sample at tt, scratch
* runs).
.option noopiter
.include rig.spice
.include sequence.spice

* one fuse read from a settled bias: the discharge released at 0, decision
* as the latch clock rises at 20 ns
* The burst, 10 mV at 100 MHz with a 20 ns decay, is put in series with the
* SUB and n-well ties by altering the rig's sources. The input pair's own
* well NWIN is tied to VNW in the core, so it sees the burst too.
* The 2k tap is on until the loop sets the taps, so that SENSE does not
* float in the bench's first operating point.
vts1 pts1 0 0
vts2 pts2 0 {vdd}
vts5 pts5 0 0

.control
* loop state, kept in the const plot across analyses
let quiet_kept = 0
let loud_kept = 0
let t_end = t_latch + 1n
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
let start = 0
let vin = 0
save v(vdd) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.blsc) v(xdut.xcore.sense)
* every tap, with 500 ohm, 10 kohm and tap-valued fuses
compose taps values 1k 2k 5k
compose fuses values 500 10k 0
tran 20p 2n 0 200p
meas tran vrail find v(vdd) at=1n
let const.rail = vrail
let const.vin_pk_mv = 0
let const.tap = 0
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
  let const.rtap = taps[tap]

  * gain from fuses 2 % either side of the tap, no burst
  alter @vsub[sin] = [ 0 0 100meg 1n 5e7 ]
  alter @vnw[sin] = [ 0 0 100meg 1n 5e7 ]
  let const.rlow = 0.98*rtap
  alter rf0 = $&rlow
  tran 20p $&t_end 0 200p
  let diff_bls = v(xdut.blsc) - v(xdut.xcore.sense)
  let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
  meas tran outlow find diff_outp at=$&t_latch
  let const.outlow_kept = outlow
  meas tran inlow find diff_bls at=$&t_latch
  let const.inlow_kept = inlow
  let const.rhigh = 1.02*rtap
  alter rf0 = $&rhigh
  tran 20p $&t_end 0 200p
  let diff_bls = v(xdut.blsc) - v(xdut.xcore.sense)
  let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
  meas tran outhigh find diff_outp at=$&t_latch
  meas tran inhigh find diff_bls at=$&t_latch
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
    tran 20p $&t_end 0 200p
    let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
    meas tran quiet find diff_outp at=$&t_latch
    let const.quiet_kept = quiet

    * the burst's worst phase, from two runs in quadrature
    * The 10 mV burst is small enough for the response at the decision to be
    * linear in it, so a sine and a cosine burst give its peak over phase as
    * the root of their squares. Two starts, 5 and 10 ns before the decision,
    * cover the build-up through the preamp's pole and the burst's decay.
    let const.start = t_latch - 5n
    while start gt t_latch - 11n
      alter @vsub[sin] = [ 0 10m 100meg $&start 5e7 0 ]
      alter @vnw[sin] = [ 0 10m 100meg $&start 5e7 0 ]
      tran 20p $&t_end 0 200p
      let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
      meas tran loud find diff_outp at=$&t_latch
      let const.loud_kept = loud
      alter @vsub[sin] = [ 0 10m 100meg $&start 5e7 90 ]
      alter @vnw[sin] = [ 0 10m 100meg $&start 5e7 90 ]
      tran 20p $&t_end 0 200p
      let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
      meas tran loud find diff_outp at=$&t_latch
      let const.vin = 1000*sqrt((loud_kept - quiet_kept)^2 + (loud - quiet_kept)^2)/gain
      if vin gt vin_pk_mv
        let const.vin_pk_mv = vin
      end
      let const.start = start - 5n
    end
    let const.fuse = fuse + 1
  end
  let const.tap = tap + 1
end
print vin_pk_mv
.endc
