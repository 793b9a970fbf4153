* ------------------------------------------------------------
* powerup.sp   power-up with EN high: power-on reset, sequencer and read path
* ------------------------------------------------------------
* The power-up bench's deck: powerup.tcl runs it twice with the corner's
* header and the extracted macro. One transient, two power-ups:
*   A  VDD (with the pin drivers' supply) from 0 V to the corner's supply in
*      1 ms, every node starting at 0 V, so the power-on reset's reference
*      starts from zero current; held to t_off;
*   then VDD switched off, down to 0 V in 1 us, and held there 10 us;
*   B  VDD up again in 1 us, held to the end.
* IREF follows VDD and is whole from 0.8 V, the lower end of PORN's release
* window: the datasheet asks the reference to be up when PORN releases.
*
* clocked = 0: the macro on its rig, every pin in the sequencer's reset
*   state (reset_pins.spice). It gives PORN's releases and the start-up
*   figures: t_release_a, t_release_b (s), release_1ms_v, release_1us_v (VDD
*   at PORN's rise through half the final supply), startup_fails (power-ups
*   in which PORN never releases, releases below 0.8 V, releases twice, or is
*   low at the power-up's end).
* clocked = 1: the same with the sequencer in the loop (read_rig.spice), EN
*   tied high and mode 00 from the start, the clock in two bursts, each from
*   t_burst (1 us before that power-up's release in the first run) for
*   n_burst cycles. Every clock edge is a time step of the whole macro, so
*   the clock runs around the releases only; the sequencer is held while
*   clocked before each release, as the logic bench also shows. errors
*   counts, for each power-up, 16 for DONE high before PORN's release, 16 for
*   DONE missing or on a partial row (sooner than the whole sequence after
*   the release), and every wrong bit of the first row read.
.param iref_ua=10

* the sequencer's pins: EN tied high and mode 00 from the start (they reach
* nothing in the first run)
ven  pen  0 {vdd}
vtm1 ptm1 0 0
vtm0 ptm0 0 0

.control
* Made before the analysis, these live in the constants' plot, which the
* transient's plot sees.
let rail = @vdd[dc]
let half = rail/2
let iref_full = @iref[dc]
compose expected values 1 0 0 1 1 1 0 1 0 0 1 0 1 0 1 1
let errors = 0
let startup_fails = 0
let release_1ms_v = 0
let release_1us_v = 0
let t_release_a = -1
let t_release_b = -1
* the whole sequence from PORN's release to DONE: the read bench's 2100 ns
let row = 2100n

* fuse row 1001 1101 0010 1011 (fuse 0 first), as the read bench's
compose rows values 10k 500 1m 1meg 1g 10k 500 10k 500 500 1meg 500 10k 500 1g 10k
let fuse = 0
while fuse lt 16
  let value = rows[fuse]
  alter rf$&fuse = $&value
  let fuse = fuse + 1
end

* supply and reference: A from 0, off at t_off, B from t_on
let up_a = 1m
let t_off = up_a + 8u
let t_zero = t_off + 1u
let t_on = t_zero + 10u
let up_b = t_on + 1u
let t_end = up_b + 8u
let ia = up_a*0.8/rail
let ioff = t_off + 1u*(1 - 0.8/rail)
let ib = t_on + 1u*0.8/rail
alter @vdd[pwl] = [ 0 0 $&up_a $&rail $&t_off $&rail $&t_zero 0 $&t_on 0 $&up_b $&rail ]
alter @vdig[pwl] = [ 0 0 $&up_a $&rail $&t_off $&rail $&t_zero 0 $&t_on 0 $&up_b $&rail ]
alter @iref[pwl] = [ 0 0 $&ia $&iref_full $&ioff $&iref_full $&t_zero 0 $&t_on 0 $&ib $&iref_full ]
* the transient's operating point takes the DC values: all at 0 V
alter vdd dc = 0
alter vdig dc = 0
alter iref dc = 0
compose starts values 0 $&t_on
compose stops values $&t_off $&t_end

if clocked
  alter @vclk[pulse] = [ 0 $&rail $&t_burst_a 100p 100p 9.9n 20n $&n_burst ]
  alter @vclkb[pulse] = [ 0 $&rail $&t_burst_b 100p 100p 9.9n 20n $&n_burst ]
  save v(done) v(dout) v(porn) v(vdd)
else
  save v(porn) v(vdd)
end
tran 100p $&t_end 0 500n

let power_up = 0
while power_up lt 2
  let t_start = starts[power_up]
  let t_stop = stops[power_up]
  let trelease = -1
  meas tran trelease when v(porn)=$&half rise=1 from=$&t_start to=$&t_stop
  if trelease lt 0
    let errors = errors + 32
    let startup_fails = startup_fails + 1
    echo "powerup: PORN never released, power-up $&power_up"
  else
    meas tran vrelease find v(vdd) at=$&trelease
    if power_up eq 0
      let t_release_a = trelease
      let release_1ms_v = vrelease
    else
      let t_release_b = trelease
      let release_1us_v = vrelease
    end
    * a second release means PORN fell in between
    let tagain = -1
    let t_after = trelease + 1n
    meas tran tagain when v(porn)=$&half rise=1 from=$&t_after to=$&t_stop
    meas tran vporn_end find v(porn) at=$&t_stop
    if vrelease lt 0.8
      let startup_fails = startup_fails + 1
      echo "powerup: PORN released below 0.8 V, power-up $&power_up"
    end
    if tagain gt 0
      let startup_fails = startup_fails + 1
      echo "powerup: PORN released twice, power-up $&power_up"
    end
    if vporn_end lt half
      let startup_fails = startup_fails + 1
      echo "powerup: PORN low at the end, power-up $&power_up"
    end
    if clocked
      meas tran vdone_early max v(done) from=$&t_start to=$&trelease
      if vdone_early gt half
        let errors = errors + 16
        echo "powerup: DONE high before PORN's release, power-up $&power_up"
      end
      let tdone = -1
      meas tran tdone when v(done)=$&half rise=1 from=$&trelease to=$&t_stop
      if tdone lt trelease + row
        let errors = errors + 16
        echo "powerup: DONE missing or on a partial row, power-up $&power_up"
      else
        set bits = ""
        let bit = 0
        while bit lt 16
          let tsample = tdone - (16 - bit)*20n + 10n
          meas tran vbit find v(dout) at=$&tsample
          let got = vbit gt half
          set bits = "$bits$&got"
          if got ne expected[bit]
            let errors = errors + 1
          end
          let bit = bit + 1
        end
        echo "powerup: power-up $&power_up, PORN released at $&vrelease V, first row $bits"
      end
    end
  end
  let power_up = power_up + 1
end
print errors startup_fails release_1ms_v release_1us_v t_release_a t_release_b
.endc
