* ------------------------------------------------------------
* disturb.sp   decision threshold under substrate and well bursts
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

* The burst, 10 mV at 100 MHz with a 20 ns decay, is put in series with the
* SUB and n-well ties by altering the rig's sources. The input pair's own
* well NWIN is tied to VNW in the core, so it sees the burst too.
* The figure is the burst's shift of the decision threshold, referred to the
* fuse: at each tap F0 is set to the tap, and its flip point is found on F0's
* meter source (vf0, whose volts add to BL's) quiet and under each burst, Q
* read at the capture instant. A fixed fuse's signal under the burst would
* show the burst's modulation of that signal instead, which vanishes at the
* flip point.

* SR output held at 0 through the operating point
* Left free, the operating point puts the NOR SR pair at its balanced point,
* which the clock's rise or a burst before it tips either way, so quiet and
* burst runs would start their decisions from different states (the free
* pair's quiet flip point lay up to 50 uV below the held one's on the 5k tap
* at tt, scratch runs). Held, Q starts as after a read of 0.
.ic v(q)=0

* tap selects, set per tap
* The 2k tap is on until the loop sets the taps, so that SENSE does not
* float in the bench's first operating point.
vts1 pts1 0 0
vts2 pts2 0 {vdd}
vts5 pts5 0 0

* copy of the ladder's string, for each tap's resistance at this corner
* F0 is set to its tap, so the quiet flip point sits within a few per cent
* of the tap's voltage from zero on the meter source.
xc_1a ct1 0   sub rppd w=2u l=7.5u
xc_2a ct2 ct1 sub rppd w=2u l=7.5u
xc_5a ct5 c5b sub rppd w=2u l=7.5u
xc_5b c5b c5c sub rppd w=2u l=7.5u
xc_5c c5c ct2 sub rppd w=2u l=7.5u
icopy 0 ct5 15u

.control
* loop state, kept in the const plot across analyses
let rail = 0
let tap = 0
let rtap = 0
let tap_k = 0
let vtap = 0
let item = 0
let amp = 0
let phase = 0
let start = 0
let start_end = 0
let hold = 0
let centre = 0
let stride = 0
let strides = 0
let qread = 0
let qcentre = 0
let dir = 0
let near = 0
let far = 0
let count = 0
let found = 0
let low = 0
let high = 0
let mid = 0
let quiet = 0
let peak = 0
let worst = 0
let worst_phase = 0
let rss = 0
let fuse = 0
let rfuse = 0
let qquiet = 0
let vin_pk_mv = 0
let bits_changed = 0
let mod_pk_mv = 0
let gain = 0
let dout_low = 0
let din_low = 0
let dquiet = 0
let dsine = 0
let t_end = t_latch + 1n
compose taps values 0 0 0
compose nominal values 1 2 5
compose fuses values 500 10k
save v(q) v(vdd) v(ct1) v(ct2) v(ct5)
save v(xdut.xcore_outp) v(xdut.xcore_outn) v(xdut.bls) v(xdut.xcore_sense)

* burst starts, 5 and 1 ns before the decision
* Over starts from 15 ns before the decision to 4 ns into the latch's
* evaluation the threshold moved most for starts 2.5 to 7.5 ns before it, and
* at no tap or corner did a start 10 ns before or 1 ns into the evaluation
* move it more than these two (scratch runs at 12.5 uV,
* notes/disturbance-threshold.md). A burst from 1 ns before still rings
* through the evaluation.
let starts = vector(2)
let starts[0] = t_latch - 5n
let starts[1] = t_latch - 1n
let nstart = length(starts)

* search items of a tap: 0 is quiet, then a sine and a cosine burst a start
let nitem = 1 + 2*nstart
let shifts = 0*vector(nitem)

* resolution
* Every search ends on a window of at most 50 uV whose two ends decided 0
* and 1, so a shift, the difference of two flip points, is known within
* 50 uV.
let res = 50u

* tap resistances and rail
op
let const.taps[0] = v(ct1)/15u
let const.taps[1] = v(ct2)/15u
let const.taps[2] = v(ct5)/15u
let const.rail = v(vdd)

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
  let const.vtap = 15u*rtap
  let const.tap_k = nominal[tap]
  let const.shifts = 0*shifts
  alter rf0 = $&rtap

  let const.item = 0
  while item lt nitem
    * burst of this item
    * The step source holds the phased sine's starting value off until the
    * burst starts, so every burst is zero before its start.
    let const.amp = 0
    let const.start = t_latch
    let const.phase = 0
    if item gt 0
      let const.amp = 10m
      let const.start = starts[floor((item - 1)/2)]
      let const.phase = 90*(item - 1 - 2*floor((item - 1)/2))
    end
    let const.start_end = start + 10p
    let const.hold = -amp*sin(phase*pi/180)
    alter @vsub[sin] = [ 0 $&amp 100meg $&start 5e7 $&phase ]
    alter @vnw[sin] = [ 0 $&amp 100meg $&start 5e7 $&phase ]
    alter @vsubh[pwl] = [ 0 $&hold $&start $&hold $&start_end 0 ]
    alter @vnwh[pwl] = [ 0 $&hold $&start $&hold $&start_end 0 ]

    * window about the expected flip point
    * Quiet: from a meter source of -3 % of the tap's voltage, in strides of
    * the resolution doubled up to 2 % of it, for some 12 %. Bursts: from
    * the quiet flip point in strides of the resolution, up to 1.2 mV, beyond
    * the row's limit; the shifts seen are a few strides.
    let const.centre = quiet
    let const.stride = res
    let const.strides = 24
    if item eq 0
      let const.centre = -0.03*vtap
      while 2*stride le 0.02*vtap
        let const.stride = 2*stride
      end
      let const.strides = floor(0.12*vtap/stride + 0.5)
    end

    * the centre's decision gives the side, then strides until Q changes
    * Each transient ends at the capture instant, so Q's last point is the
    * bit that the sequencer would capture.
    alter vf0 dc = $&centre
    tran 20p $&t_capture 0 1n
    let const.qcentre = v(q)[length(v(q)) - 1] gt rail/2
    let const.dir = 1 - 2*qcentre
    let const.near = centre
    let const.far = centre + dir*stride
    let const.count = 0
    let const.found = 0
    while count lt strides
      alter vf0 dc = $&far
      tran 20p $&t_capture 0 1n
      let const.qread = v(q)[length(v(q)) - 1] gt rail/2
      if qread ne qcentre
        let const.found = 1
        let const.count = strides
      else
        let const.near = far
        let const.far = far + dir*stride
        let const.count = count + 1
      end
    end

    * bisection inside the window whose ends decided 0 and 1
    * The window halves onto the resolution exactly, and is allowed its
    * rounding so that no step is spent below it.
    if found eq 1
      let const.low = near
      let const.high = far
      if far lt near
        let const.low = far
        let const.high = near
      end
      while high - low gt 1.001*res
        let const.mid = (low + high)/2
        alter vf0 dc = $&mid
        tran 20p $&t_capture 0 1n
        let const.qread = v(q)[length(v(q)) - 1] gt rail/2
        if qread eq 1
          let const.high = mid
        else
          let const.low = mid
        end
      end
      if item eq 0
        let const.quiet = (low + high)/2
      else
        let const.shifts[item] = (low + high)/2 - quiet
      end
    else
      * no decision change inside the window: a failing figure, never the
      * window's edge
      echo "disturb: no flip point inside the window, $&tap_k kohm tap, search $&item"
      let const.vin_pk_mv = 1000
      if item eq 0
        let const.item = nitem
      end
    end
    let const.item = item + 1
  end

  * peak over phase at each start, the response being linear in the burst
  let const.peak = 0
  let const.worst = 0
  let const.item = 0
  while item lt nstart
    let const.rss = sqrt(shifts[1 + 2*item]^2 + shifts[2 + 2*item]^2)
    let from_ns = 1e9*(starts[item] - t_latch)
    let sine_uv = floor(1e6*shifts[1 + 2*item] + 0.5)
    let cosine_uv = floor(1e6*shifts[2 + 2*item] + 0.5)
    let rss_uv = floor(1e6*rss + 0.5)
    echo "disturb $&tap_k kohm tap, burst starting at $&from_ns ns from the decision: shift under sine $&sine_uv uV, under cosine $&cosine_uv uV, peak over phase $&rss_uv uV"
    if rss gt peak
      let const.peak = rss
      let const.worst = item
    end
    let const.item = item + 1
  end
  if 1000*peak gt vin_pk_mv
    let const.vin_pk_mv = 1000*peak
  end

  * the phase that raises the threshold most at the worst start
  let sine_w = shifts[1 + 2*worst]
  let cosine_w = shifts[2 + 2*worst]
  let const.worst_phase = 90
  if cosine_w lt 0
    let const.worst_phase = -90
  end
  if sine_w ne 0
    let const.worst_phase = 180/pi*atan(cosine_w/sine_w)
    if sine_w lt 0
      let const.worst_phase = worst_phase + 180
    end
  end
  let rtap_ohm = floor(rtap + 0.5)
  let quiet_uv = floor(1e6*quiet + 0.5)
  let quiet_pct = floor(1e4*quiet/vtap + 0.5)/100
  let peak_uv = floor(1e6*peak + 0.5)
  echo "disturb $&tap_k kohm tap, $&rtap_ohm ohm: quiet flip at $&quiet_uv uV on the meter source, $&quiet_pct % of the tap voltage, peak over starts $&peak_uv uV"

  * fixed fuses, quiet and under the worst burst
  * The 10 kohm fuse reads 1, so the burst that raises the threshold is
  * its worst; the 500 ohm fuse reads 0 and takes the opposite phase.
  alter vf0 dc = 0
  let const.fuse = 0
  while fuse lt 2
    let const.rfuse = fuses[fuse]
    alter rf0 = $&rfuse
    alter @vsub[sin] = [ 0 0 100meg 1n 5e7 0 ]
    alter @vnw[sin] = [ 0 0 100meg 1n 5e7 0 ]
    alter @vsubh[pwl] = [ 0 0 1n 0 1.01n 0 ]
    alter @vnwh[pwl] = [ 0 0 1n 0 1.01n 0 ]
    tran 20p $&t_capture 0 1n
    let const.qquiet = v(q)[length(v(q)) - 1] gt rail/2
    let const.start = starts[worst]
    let const.start_end = start + 10p
    let const.phase = worst_phase + 180*(1 - fuse)
    let const.hold = -10m*sin(phase*pi/180)
    alter @vsub[sin] = [ 0 10m 100meg $&start 5e7 $&phase ]
    alter @vnw[sin] = [ 0 10m 100meg $&start 5e7 $&phase ]
    alter @vsubh[pwl] = [ 0 $&hold $&start $&hold $&start_end 0 ]
    alter @vnwh[pwl] = [ 0 $&hold $&start $&hold $&start_end 0 ]
    tran 20p $&t_capture 0 1n
    let const.qread = v(q)[length(v(q)) - 1] gt rail/2
    if qread ne qquiet
      let const.bits_changed = bits_changed + 1
    end
    let phase_deg = floor(phase + 0.5) - 360*floor((phase + 0.5)/360)
    echo "disturb $&tap_k kohm tap, $&rfuse ohm fuse: reads $&qquiet quiet and $&qread under the burst at $&phase_deg degrees"
    let const.fuse = fuse + 1
  end

  * the row's figure before R22, printed for comparison and judged by no row
  * The preamplifier's differential output at the latch clock's rise, under
  * a sine and a cosine burst starting 5 and 10 ns before it, less its quiet
  * value, divided by the gain there from fuses 2 % either side of the tap:
  * the modulation of a fixed fuse's signal (500 ohm, 10 kohm and the tap),
  * not a shift of the threshold (notes/disturbance-threshold.md). The
  * bursts are zero before their start, as above.
  alter vf0 dc = 0
  alter @vsub[sin] = [ 0 0 100meg 1n 5e7 0 ]
  alter @vnw[sin] = [ 0 0 100meg 1n 5e7 0 ]
  alter @vsubh[pwl] = [ 0 0 1n 0 1.01n 0 ]
  alter @vnwh[pwl] = [ 0 0 1n 0 1.01n 0 ]
  let rlow = 0.98*rtap
  alter rf0 = $&rlow
  tran 20p $&t_end 0 200p
  let dout = v(xdut.xcore_outp) - v(xdut.xcore_outn)
  let din = v(xdut.bls) - v(xdut.xcore_sense)
  meas tran mlow find dout at=$&t_latch
  meas tran ilow find din at=$&t_latch
  let const.dout_low = mlow
  let const.din_low = ilow
  let rhigh = 1.02*rtap
  alter rf0 = $&rhigh
  tran 20p $&t_end 0 200p
  let dout = v(xdut.xcore_outp) - v(xdut.xcore_outn)
  let din = v(xdut.bls) - v(xdut.xcore_sense)
  meas tran mhigh find dout at=$&t_latch
  meas tran ihigh find din at=$&t_latch
  let const.gain = (mhigh - dout_low)/(ihigh - din_low)
  let const.fuse = 0
  while fuse lt 3
    let const.rfuse = rtap
    if fuse lt 2
      let const.rfuse = fuses[fuse]
    end
    alter rf0 = $&rfuse
    alter @vsub[sin] = [ 0 0 100meg 1n 5e7 0 ]
    alter @vnw[sin] = [ 0 0 100meg 1n 5e7 0 ]
    alter @vsubh[pwl] = [ 0 0 1n 0 1.01n 0 ]
    alter @vnwh[pwl] = [ 0 0 1n 0 1.01n 0 ]
    tran 20p $&t_end 0 200p
    let dout = v(xdut.xcore_outp) - v(xdut.xcore_outn)
    meas tran mquiet find dout at=$&t_latch
    let const.dquiet = mquiet
    let const.item = 0
    while item lt 2
      let const.start = t_latch - 5n*(1 + item)
      let const.start_end = start + 10p
      alter @vsub[sin] = [ 0 10m 100meg $&start 5e7 0 ]
      alter @vnw[sin] = [ 0 10m 100meg $&start 5e7 0 ]
      alter @vsubh[pwl] = [ 0 0 1n 0 1.01n 0 ]
      alter @vnwh[pwl] = [ 0 0 1n 0 1.01n 0 ]
      tran 20p $&t_end 0 200p
      let dout = v(xdut.xcore_outp) - v(xdut.xcore_outn)
      meas tran msine find dout at=$&t_latch
      let const.dsine = msine
      alter @vsub[sin] = [ 0 10m 100meg $&start 5e7 90 ]
      alter @vnw[sin] = [ 0 10m 100meg $&start 5e7 90 ]
      alter @vsubh[pwl] = [ 0 -10m $&start -10m $&start_end 0 ]
      alter @vnwh[pwl] = [ 0 -10m $&start -10m $&start_end 0 ]
      tran 20p $&t_end 0 200p
      let dout = v(xdut.xcore_outp) - v(xdut.xcore_outn)
      meas tran mcosine find dout at=$&t_latch
      let vmod = 1000*sqrt((dsine - dquiet)^2 + (mcosine - dquiet)^2)/gain
      if vmod gt mod_pk_mv
        let const.mod_pk_mv = vmod
      end
      let const.item = item + 1
    end
    let const.fuse = fuse + 1
  end
  let gain_r = floor(100*gain + 0.5)/100
  echo "disturb $&tap_k kohm tap: preamplifier gain $&gain_r at the latch clock's rise"
  let const.tap = tap + 1
end
print vin_pk_mv bits_changed mod_pk_mv
.endc
