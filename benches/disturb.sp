* ------------------------------------------------------------
* disturb.sp   substrate and well bursts at the decision
* ------------------------------------------------------------

.param iref_ua=10
.param t_first=5n
.include rig.spice
.include sequence.spice

* one fuse read from a settled bias: select at 5 ns, decision at 35 ns
* The burst, 10 mV at 100 MHz with a 20 ns decay, is put in series with the
* SUB and n-well ties by altering the rig's sources. The input pair's own
* well NWIN is tied to VNW in the core, so it sees the burst too.
vts1 pts1 0 0
vts2 pts2 0 0
vts5 pts5 0 0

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
  tran 20p 36n 0 200p
  let diff_bls = v(xdut.blsc) - v(xdut.xcore.sense)
  let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
  meas tran outlow find diff_outp at=35n
  let const.outlow_kept = outlow
  meas tran inlow find diff_bls at=35n
  let const.inlow_kept = inlow
  let const.rhigh = 1.02*rtap
  alter rf0 = $&rhigh
  tran 20p 36n 0 200p
  let diff_bls = v(xdut.blsc) - v(xdut.xcore.sense)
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
    tran 20p 36n 0 200p
    let diff_bls = v(xdut.blsc) - v(xdut.xcore.sense)
    let diff_outp = v(xdut.xcore.outp) - v(xdut.xcore.outn)
    meas tran quiet find diff_outp at=35n
    let const.quiet_kept = quiet

    * eight burst phases across one 10 ns period before the decision
    let const.phase = 1
    while phase lt 9
      let const.start = 35n - 1.25n*phase
      alter @vsub[sin] = [ 0 10m 100meg $&start 5e7 ]
      alter @vnw[sin] = [ 0 10m 100meg $&start 5e7 ]
      tran 20p 36n 0 200p
      let diff_bls = v(xdut.blsc) - v(xdut.xcore.sense)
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
