* ------------------------------------------------------------
* macro.sp   the drawn macro alone: intact and blown fuse at each tap
* ------------------------------------------------------------
* The extracted efuse_analog (core, column select, power-on reset) reads a
* 500 ohm fuse on F0, then a 10 kohm fuse on F1 through its own column
* select, at the 1, 2 and 5 kohm taps, with the sequencer's timing. Q is
* read half a nanosecond before each capture edge. PORN must be high with
* the supply up. errors counts the wrong bits and a PORN held low.
.param iref_ua=10
.param t_first=-10n
.include rig.spice
.include sequence.spice
.csparam t_period = {t_read}

* The 2k tap is on until the loop sets the taps, so that SENSE does not
* float in the first operating point.
vts1 pts1 0 0
vts2 pts2 0 {vdd}
vts5 pts5 0 0

.control
save v(q) v(vdd) v(porn)
alter rf1 = 10k
* made before the first analysis, so that they live in the constants'
* plot, which every later plot sees
let rail = 0
let errors = 0
let tap = 0
op
let const.rail = v(vdd)
if v(porn) lt rail/2
  let const.errors = errors + 1
  echo "macro: PORN low with the supply up"
end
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
  let t_end = t_stop + t_period
  tran 50p $&t_end
  let t_second = t_capture + t_period
  meas tran qintact find v(q) at=$&t_capture
  meas tran qblown find v(q) at=$&t_second
  * the 500 ohm fuse must read 0, the 10 kohm one 1
  if qintact gt rail/2
    let const.errors = errors + 1
    echo "macro: wrong bit at tap $&tap with the 500 ohm fuse"
  end
  if qblown lt rail/2
    let const.errors = errors + 1
    echo "macro: wrong bit at tap $&tap with the 10 kohm fuse"
  end
  let const.tap = tap + 1
end
print errors
.endc
