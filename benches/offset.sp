* ------------------------------------------------------------
* offset.sp   input-referred offset of preamplifier and latch
* ------------------------------------------------------------
.param iref_ua=10
.param t_first=-10n                 ; from the discharge's release, column selected
* The operating point's first Newton run never converges in this deck, and
* dynamic gmin stepping then takes some 230 iterations: both are skipped,
* and source stepping finds the point in about 120, so a search takes about
* a seventh less CPU. The figures moved only at the bisection's last step:
* two offsets of 40 at tt by one step, nothing in 21 scratch flip and offset
* decks or the model bench at tt (notes/ci-time.md).
.option noopiter gminsteps=0
.include rig.spice
.include sequence.spice

* 2 kohm tap, F0 a 2 kohm fuse whose meter source shifts BL
* The offset is taken at the core's own ports (BLS against the labelled SENSE
* net), so the same bench serves the extracted core.
vts1 pts1 0 0
vts2 pts2 0 {vdd}
vts5 pts5 0 0

.control
* loop state, kept in the const plot across analyses
let centre = 0
let low = 0
let high = 0
let mid = 0
let step = 0
let rail = 0
let steps = 0
let pass = 0
let failed = 0
let seen_low = 0
let seen_high = 0
let vos_mv = 0
save v(q) v(vdd) v(xdut.blsc) v(xdut.xcore.sense)
alter rf0 = 2k

* centre of the search: the source at 0
tran 50p $&t_stop 0 1n
meas tran vrail find v(vdd) at=1n
let const.rail = vrail
meas tran vbls find v(xdut.blsc) at=$&t_latch
meas tran vsense find v(xdut.xcore.sense) at=$&t_latch
let centre = vsense - vbls
let const.centre = centre

* window of +-5 mV about the centre, searched from its middle half
* Bisection over +-2.5 mV, 5 steps: 156 uV, a quarter of the sigma judged.
* A search that decided one way only reads that edge, and where the flip
* lies beyond it bisects on over the outer 2.5 mV in 4 steps, whose far end
* is read in turn if the decisions still go one way. A latch that never
* fires, or an offset outside the window, so prints +-1000 mV, never an edge
* of the window. The steps fall on the grid of one bisection over +-5 mV in
* 6 steps, so every offset inside the window is that bisection's.
let const.low = centre - 2.5m
let const.high = centre + 2.5m
let const.steps = 5
let const.pass = 0
let const.failed = 0
while pass lt 2
  let const.seen_low = 0
  let const.seen_high = 0
  let const.step = 0
  while step lt steps
    let const.mid = (low+high)/2
    alter vf0 dc = $&mid
    tran 50p $&t_stop 0 1n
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

  * the edge that no decision bounds
  if seen_high eq 0
    alter vf0 dc = $&high
    tran 50p $&t_stop 0 1n
    meas tran qread find v(q) at=$&t_capture
    if qread lt rail/2
      if high lt centre + 4m
        let const.low = high
        let const.high = centre + 5m
        let const.steps = 4
        let const.pass = 1
      else
        echo "offset: no decision of 1 at the window's high end"
        let const.failed = 1000
      end
    end
  end
  if seen_low eq 0
    alter vf0 dc = $&low
    tran 50p $&t_stop 0 1n
    meas tran qread find v(q) at=$&t_capture
    if qread gt rail/2
      if low gt centre - 4m
        let const.high = low
        let const.low = centre - 5m
        let const.steps = 4
        let const.pass = 1
      else
        echo "offset: no decision of 0 at the window's low end"
        let const.failed = -1000
      end
    end
  end
end

* offset at the decision instant
* The meter source moves BLS one for one, so the flip point's BLS is
* the centre run's plus the source.
let const.vos_mv = 1000*((low+high)/2 - centre)
if failed ne 0
  let const.vos_mv = failed
end
print vos_mv
.endc
