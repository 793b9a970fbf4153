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
let failed = 0
let half = 0
let cell = 0
let busy = 0
let edge = 0
let edge_side = 0
let low_known = 0
let high_known = 0
let vos_mv = 0
save v(q) v(vdd) v(xdut.bls) v(xdut.xcore_sense)
alter rf0 = 2k

* centre of the search: the source at 0
tran 50p $&t_stop 0 1n
meas tran vrail find v(vdd) at=1n
let const.rail = vrail
meas tran vbls find v(xdut.bls) at=$&t_latch
meas tran vsense find v(xdut.xcore_sense) at=$&t_latch
let centre = vsense - vbls
let const.centre = centre

* window of +-5 mV about the centre, searched from its middle
* Bisection over +-1.25 mV, 4 steps: 156 uV, a quarter of the sigma judged;
* the window holds some 2.5 sigma. Where every decision went one way, the
* search reads the window's edge on that side, and where the flip lies
* beyond it bisects the band out to a window twice as wide, up to +-5 mV,
* whose edge is read in turn. A latch that never fires, or an offset
* outside +-5 mV, so prints +-1000 mV, never an edge of the window. The
* steps fall on the grid of one bisection over +-5 mV in 6 steps, so every
* offset inside the window is that bisection's.
let const.half = 1.25m
let const.low = centre - half
let const.high = centre + half
let const.low_known = 0
let const.high_known = 0
let const.steps = 4
let const.failed = 0
let const.busy = 1
while busy gt 0
  let const.step = 0
  while step lt steps
    let const.mid = (low+high)/2
    alter vf0 dc = $&mid
    tran 50p $&t_stop 0 1n
    meas tran qread find v(q) at=$&t_capture
    if qread gt rail/2
      let const.high = mid
      let const.high_known = 1
    else
      let const.low = mid
      let const.low_known = 1
    end
    let const.step = step + 1
  end
  let const.busy = 0

  * the edge that no decision bounds
  * Beyond it, the band out to the window twice as wide takes
  * log2(half/156 uV) steps; beyond +-5 mV the search fails.
  let const.edge_side = 0
  if high_known eq 0
    let const.edge = high
    let const.edge_side = 1
  end
  if low_known eq 0
    let const.edge = low
    let const.edge_side = -1
  end
  if edge_side ne 0
    alter vf0 dc = $&edge
    tran 50p $&t_stop 0 1n
    meas tran qread find v(q) at=$&t_capture
    let const.steps = 0
    let const.cell = half
    while cell gt 157u
      let const.cell = cell/2
      let const.steps = steps + 1
    end
    if edge_side gt 0
      let const.high_known = 1
      if qread lt rail/2
        if half lt 4m
          let const.low = high
          let const.half = 2*half
          let const.high = centre + half
          let const.high_known = 0
          let const.busy = 1
        else
          echo "offset: no decision of 1 at the window's high end"
          let const.failed = 1000
        end
      end
    else
      let const.low_known = 1
      if qread gt rail/2
        if half lt 4m
          let const.high = low
          let const.half = 2*half
          let const.low = centre - half
          let const.low_known = 0
          let const.busy = 1
        else
          echo "offset: no decision of 0 at the window's low end"
          let const.failed = -1000
        end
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
