* ------------------------------------------------------------
* path.spice   transistor flip and offset of the whole path
* ------------------------------------------------------------
.param iref_ua=10
.param t_first=-10n                 ; from the discharge's release, column selected
* The operating point's first Newton run never converges with this rig, and
* dynamic gmin stepping then takes some 230 iterations: both are skipped,
* and source stepping finds the point in about 120, so a search takes about
* a seventh less CPU. The figures moved only at the bisection's last step:
* two offsets of 40 at tt by one step, nothing in 21 scratch flip and offset
* decks or the model bench at tt (notes/ci-time.md).
.option noopiter gminsteps=0

* tap selects, set per search
* The 2k tap is on until the loop sets the taps, so that SENSE does not
* float in the bench's first operating point.
vts1 pts1 0 0
vts2 pts2 0 {vdd}
vts5 pts5 0 0

* copy of the ladder's string, for each tap's resistance at this corner
xc_1a ct1 0   sub rppd w=2u l=7.5u
xc_2a ct2 ct1 sub rppd w=2u l=7.5u
xc_5a ct5 c5b sub rppd w=2u l=7.5u
xc_5b c5b c5c sub rppd w=2u l=7.5u
xc_5c c5c ct2 sub rppd w=2u l=7.5u
icopy 0 ct5 15u

.control
* loop state, kept in the const plot across analyses
let low = 0
let high = 0
let mid = 0
let step = 0
let tap = 0
let rail = 0
let centre = 0
let rtap = 0
let steps = 0
let pass = 0
let failed = 0
let seen_low = 0
let seen_high = 0
let v_offset = 0
compose flips values 0 0 0
compose taps values 0 0 0
save v(q) v(vdd) v(ct1) v(ct2) v(ct5) v(xdut.bls) v(xdut.xcore_sense)

* tap resistances
op
let const.taps[0] = v(ct1)/15u
let const.taps[1] = v(ct2)/15u
let const.taps[2] = v(ct5)/15u
let const.rail = v(vdd)

* flip of each tap, F0 swept
* Bisection over 0.75 to 1.25 of the tap, 7 steps (0.4 %), one read of F0 a
* step from the settled bias, as the flip bench does it. A search that
* decided one way only reads that edge, and where the flip lies beyond it
* bisects on over 0.5 to 0.75 or 1.25 to 1.5 in 6 steps: the grid of one
* bisection over 0.5 to 1.5 in 8 steps.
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
  let const.low = 0.75*rtap
  let const.high = 1.25*rtap
  let const.steps = 7
  let const.pass = 0
  while pass lt 2
    let const.seen_low = 0
    let const.seen_high = 0
    let const.step = 0
    while step lt steps
      let const.mid = (low+high)/2
      alter rf0 = $&mid
      tran 100p $&t_stop 0 200p
      meas tran qread find v(q) at=$&t_capture
      if qread gt rail/2
        let const.high = mid
        let const.seen_high = 1
      else
        let const.low = mid
        let const.seen_low = 1
      end
      let const.step = step + 1
    end
    let const.pass = 2
    if seen_high eq 0
      if high lt 1.4*rtap
        alter rf0 = $&high
        tran 100p $&t_stop 0 200p
        meas tran qread find v(q) at=$&t_capture
        if qread lt rail/2
          let const.low = high
          let const.high = 1.5*rtap
          let const.steps = 6
          let const.pass = 1
        end
      end
    end
    if seen_low eq 0
      if low gt 0.6*rtap
        alter rf0 = $&low
        tran 100p $&t_stop 0 200p
        meas tran qread find v(q) at=$&t_capture
        if qread gt rail/2
          let const.high = low
          let const.low = 0.5*rtap
          let const.steps = 6
          let const.pass = 1
        end
      end
    end
  end
  let const.flips[tap] = (low+high)/2
  let const.tap = tap + 1
end

let r_tap_1k = const.taps[0]
let r_tap_2k = const.taps[1]
let r_tap_5k = const.taps[2]
let flip_spice_1k = const.flips[0]
let flip_spice_2k = const.flips[1]
let flip_spice_5k = const.flips[2]
print r_tap_1k r_tap_2k r_tap_5k
print flip_spice_1k flip_spice_2k flip_spice_5k

* offset at the 1k tap, F0 at the tap, its meter source swept
* The 1k tap carries the least settling into the decision, so the figure
* is the comparator's own offset. It is SENSE minus BLS at the flip, with
* both read as the latch clock rises.
alter vts2 dc = 0
alter vts5 dc = 0
alter vts1 dc = $&rail
let value = const.taps[0]
alter rf0 = $&value
tran 100p $&t_stop 0 200p
meas tran vbls find v(xdut.bls) at=$&t_latch
meas tran vsense find v(xdut.xcore_sense) at=$&t_latch
let const.centre = vsense - vbls

* window of 5 mV about the centre, searched from its middle half
* Bisection over +-2.5 mV in 8 steps (20 uV); an edge that no decision bounds
* is read, and beyond it the outer 2.5 mV is bisected in 7 steps and its far
* end read in turn: the grid of one bisection over +-5 mV in 9 steps, whose
* two ends are checked. A latch that never decides prints no figure.
let const.low = centre - 2.5m
let const.high = centre + 2.5m
let const.steps = 8
let const.pass = 0
let const.failed = 0
while pass lt 2
  let const.seen_low = 0
  let const.seen_high = 0
  let const.step = 0
  while step lt steps
    let const.mid = (low+high)/2
    alter vf0 dc = $&mid
    tran 100p $&t_stop 0 200p
    meas tran qread find v(q) at=$&t_capture
    if qread gt rail/2
      let const.high = mid
      let const.seen_high = 1
    else
      let const.low = mid
      let const.seen_low = 1
    end
    let const.step = step + 1
  end
  let const.pass = 2
  if seen_high eq 0
    alter vf0 dc = $&high
    tran 100p $&t_stop 0 200p
    meas tran qread find v(q) at=$&t_capture
    if qread lt rail/2
      if high lt centre + 4m
        let const.low = high
        let const.high = centre + 5m
        let const.steps = 7
        let const.pass = 1
      else
        echo "offset: no decision of 1 at the window's high end"
        let const.failed = 1
      end
    end
  end
  if seen_low eq 0
    alter vf0 dc = $&low
    tran 100p $&t_stop 0 200p
    meas tran qread find v(q) at=$&t_capture
    if qread gt rail/2
      if low gt centre - 4m
        let const.high = low
        let const.low = centre - 5m
        let const.steps = 7
        let const.pass = 1
      else
        echo "offset: no decision of 0 at the window's low end"
        let const.failed = 1
      end
    end
  end
end
if failed eq 0
  let const.v_offset = centre - (low+high)/2
  let v_offset_mv = 1000*const.v_offset
  print v_offset_mv
end
.endc
.end
