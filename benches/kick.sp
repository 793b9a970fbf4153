* ------------------------------------------------------------
* kick.sp   the latch's kick on the preamplifier's outputs
* ------------------------------------------------------------
* A design deck, used by no row (signoff sim signoff/efuse.toml kick
* --corner C): the preamplifier's differential output OUTP - OUTN at the
* latch clock's rise and at the latch's decision, for inputs 2 mV either
* side of the flip point, nominal sample, 2 kohm tap, then the same with
* the latch clock held low, which shows what is settling and not kick.
* The decision is the latch's inner difference OP - ON past 0.1 V. It
* writes the waveforms (kick_plus.txt, kick_minus.txt and the held-clock
* kick_plus_held.txt, kick_minus_held.txt) into its run folder for
* doc/kick_plot.py.
.param iref_ua=10
.param t_first=-10n                 ; from the discharge's release, column selected
.option noopiter gminsteps=0
.include rig.spice
.include sequence.spice
.csparam t_lclk_on = {t_first+t_lclk_rise}
.csparam t_lclk_w  = {t_lclk_fall-t_lclk_rise-100p}
.csparam t_period  = {t_read}

vts1 pts1 0 0
vts2 pts2 0 {vdd}
vts5 pts5 0 0

.control
let rail = 0
let half = 0
let centre = 0
let input = 0
let side = 0
let held = 0
let tclk = 0
compose tdecs values 0 0
let sign = 0
let worst_pct = 0
let worst_held_pct = 0
save v(q) v(vdd) v(lclk) v(xdut.bls) v(xdut.xcore_sense) v(xdut.xcore_outp) v(xdut.xcore_outn)
+ v(xdut.xcore_xlatch_op) v(xdut.xcore_xlatch_on)
alter rf0 = 2k

* flip point from the inputs at the clock's rise with the source at 0, as
* the offset bench's centre
tran 50p $&t_stop 0 1n
meas tran vrail find v(vdd) at=1n
let const.rail = vrail
let const.half = 0.5*vrail
meas tran vbls find v(xdut.bls) at=$&t_latch
meas tran vsense find v(xdut.xcore_sense) at=$&t_latch
let const.centre = vsense - vbls

* clocked runs first, then the clock held low
* 20 ps steps, so that the kick's 2 ns are drawn in a hundred points.
let const.held = 0
while held lt 2
  if held eq 1
    alter @vlclk[pulse] = [ 0 0 $&t_lclk_on 100p 100p $&t_lclk_w $&t_period ]
  end
  let const.side = 0
  while side lt 2
    let const.sign = 1 - 2*side
    let const.input = centre + 2m*sign
    alter vf0 dc = $&input
    tran 20p $&t_stop 0 20p
    let vod = v(xdut.xcore_outp) - v(xdut.xcore_outn)
    let vcm = (v(xdut.xcore_outp) + v(xdut.xcore_outn))/2
    let vlat = v(xdut.xcore_xlatch_op) - v(xdut.xcore_xlatch_on)
    let vin = v(xdut.bls) - v(xdut.xcore_sense)
    * the clocked run's clock edge and decision serve the held run too
    if held eq 0
      meas tran tclk_run when v(lclk)=$&half rise=1
      let const.tclk = tclk_run
      let svlat = sign*vlat
      meas tran tdec_run when svlat=0.1 rise=1 td=$&tclk
      let const.tdecs[side] = tdec_run
    end
    let tdec = tdecs[side]
    meas tran vod_clk find vod at=$&tclk
    meas tran vod_dec find vod at=$&tdec
    let change_pct = 100*(vod_dec - vod_clk)/vod_clk
    let tclk_ns = 1e9*tclk
    let tdec_ns = 1e9*tdec
    let in_mv = 2*sign
    let clk_mv = 1000*vod_clk
    let dec_mv = 1000*vod_dec
    if held eq 0
      echo "kick, input $&in_mv mV from the flip point, clocked: OUTP - OUTN $&clk_mv mV at the clock's rise ($&tclk_ns ns), $&dec_mv mV at the decision ($&tdec_ns ns), change $&change_pct %"
      if abs(change_pct) gt abs(worst_pct)
        let const.worst_pct = change_pct
      end
      if side eq 0
        wrdata kick_plus.txt vod vcm vlat v(lclk) vin
      else
        wrdata kick_minus.txt vod vcm vlat v(lclk) vin
      end
    else
      echo "kick, input $&in_mv mV from the flip point, clock held low: OUTP - OUTN $&clk_mv mV at the clocked run's rise, $&dec_mv mV at its decision, change $&change_pct %"
      if abs(change_pct) gt abs(worst_held_pct)
        let const.worst_held_pct = change_pct
      end
      if side eq 0
        wrdata kick_plus_held.txt vod vcm vlat v(lclk) vin
      else
        wrdata kick_minus_held.txt vod vcm vlat v(lclk) vin
      end
    end
    let const.side = side + 1
  end
  let const.held = held + 1
end
print worst_pct worst_held_pct
.endc
