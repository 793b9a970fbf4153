* ------------------------------------------------------------
* offset.sp   input-referred offset of preamplifier and latch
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
let qlow = 0
let qhigh = 0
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

* window of +-5 mV about the centre, both ends checked first
* A latch that never fires, or an offset outside the window, would otherwise
* return an edge of the window as the flip point.
let const.low = centre - 5m
let const.high = centre + 5m
alter vf0 dc = $&low
tran 50p $&t_stop 0 1n
meas tran qread find v(q) at=$&t_capture
let const.qlow = qread
alter vf0 dc = $&high
tran 50p $&t_stop 0 1n
meas tran qread find v(q) at=$&t_capture
let const.qhigh = qread

if qlow lt rail/2
  if qhigh gt rail/2
    * bisection, 6 steps: 156 uV, a quarter of the sigma judged
    let const.step = 0
    while step lt 6
      let const.mid = (low+high)/2
      alter vf0 dc = $&mid
      tran 50p $&t_stop 0 1n
      meas tran qread find v(q) at=$&t_capture
      if qread gt rail/2
        let const.high = mid
      else
        let const.low = mid
      end
      let const.step = step + 1
    end

    * offset at the decision instant
    * The meter source moves BLS one for one, so the flip point's BLS is
    * the centre run's plus the source.
    let const.vos_mv = 1000*((low+high)/2 - centre)
  else
    echo "offset: no decision of 1 at the window's high end"
    let const.vos_mv = 1000
  end
else
  echo "offset: no decision of 0 at the window's low end"
  let const.vos_mv = -1000
end
print qlow qhigh vos_mv
.endc
