* ------------------------------------------------------------
* flip.sp   flip resistance of the three ladder taps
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

* tap selects, set per search
* The 2k tap is on until the loop sets the taps, so that SENSE does not
* float in the bench's first operating point.
vts1 pts1 0 0
vts2 pts2 0 {vdd}
vts5 pts5 0 0

* copy of the ladder's string, for each tap's resistance at this corner
* The core is measured only at its ports, so its own tap is not reached.
* A copy from the same unit draws its own mismatch, some 0.25 % a unit.
xc_1a ct1 0   sub rppd w=2u l=7.5u
xc_2a ct2 ct1 sub rppd w=2u l=7.5u
xc_5a ct5 c5b sub rppd w=2u l=7.5u
xc_5b c5b c5c sub rppd w=2u l=7.5u
xc_5c c5c ct2 sub rppd w=2u l=7.5u
icopy 0 ct5 15u

.control
* loop state, kept in the const plot across analyses
let rtap = 0
let low = 0
let high = 0
let mid = 0
let step = 0
let steps = 0
let low_known = 0
let high_known = 0
let half = 0
let cell = 0
let busy = 0
let edge = 0
let tap = 0
let rail = 0
compose flips values 0 0 0
compose taps values 0 0 0
compose halves values 0.2 0.1 0.05
save v(q) v(vdd) v(ct1) v(ct2) v(ct5)

* tap resistances
op
let const.taps[0] = v(ct1)/15u
let const.taps[1] = v(ct2)/15u
let const.taps[2] = v(ct5)/15u
let const.rail = v(vdd)

* one read of F0 a search step, from the settled bias
* Each tap's search bisects a window about the tap as wide as that tap's
* spread needs (0.8 to 1.2 at 1k, 0.9 to 1.1 at 2k, 0.95 to 1.05 at 5k) onto
* 1.25 % of the tap, under a tenth of the spread that the rows judge. Where
* every decision went one way, it reads the window's edge on that side, and
* where the flip lies beyond it bisects the band out to a window twice as
* wide, up to 0.6 to 1.4. Every step falls on the grid of one bisection over
* 0.6 to 1.4 in 6 steps, so every flip is that bisection's, in fewer reads.
* alter keeps the circuit and its mismatch draw, so every step tests the
* same sample.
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
  let const.half = halves[tap]
  let const.low = (1 - half)*rtap
  let const.high = (1 + half)*rtap
  let const.low_known = 0
  let const.high_known = 0
  let const.steps = 0
  let const.cell = 2*half
  while cell gt 0.0126
    let const.cell = cell/2
    let const.steps = steps + 1
  end
  let const.busy = 1
  while busy gt 0
    let const.step = 0
    while step lt steps
      let const.mid = (low+high)/2
      alter rf0 = $&mid
      tran 100p $&t_stop 0 1n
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

    * the window's edge that no decision bounds, inside 0.6 to 1.4
    * Beyond it, the band out to the window twice as wide takes
    * log2(half/1.25 %) steps.
    if half lt 0.39
      let const.edge = 0
      if high_known eq 0
        let const.edge = high
      end
      if low_known eq 0
        let const.edge = low
      end
      if edge gt 0
        alter rf0 = $&edge
        tran 100p $&t_stop 0 1n
        meas tran qread find v(q) at=$&t_capture
        let const.steps = 0
        let const.cell = half
        while cell gt 0.0126
          let const.cell = cell/2
          let const.steps = steps + 1
        end
        if high_known eq 0
          let const.high_known = 1
          if qread lt rail/2
            let const.low = high
            let const.half = 2*half
            let const.high = (1 + half)*rtap
            let const.high_known = 0
            let const.busy = 1
          end
        else
          let const.low_known = 1
          if qread gt rail/2
            let const.high = low
            let const.half = 2*half
            let const.low = (1 - half)*rtap
            let const.low_known = 0
            let const.busy = 1
          end
        end
      end
    end
  end
  let const.flips[tap] = (low+high)/2
  let const.tap = tap + 1
end

let rtap_1k_ohm = const.taps[0]
let rtap_2k_ohm = const.taps[1]
let rtap_5k_ohm = const.taps[2]
let err_1k_pct = 100*(const.flips[0]/const.taps[0] - 1)
let err_2k_pct = 100*(const.flips[1]/const.taps[1] - 1)
let err_5k_pct = 100*(const.flips[2]/const.taps[2] - 1)
print rtap_1k_ohm rtap_2k_ohm rtap_5k_ohm
print err_1k_pct err_2k_pct err_5k_pct
.endc
