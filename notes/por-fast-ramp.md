# Power-on reset on a 1 us ramp and from the zero-current state

**Seen, 1 us ramp.** PORN rose at 0.52 V during the ramp at tt (scratch
deck, design time): X, the dead-reference flag, had already cleared, the
reference's current was still a third of its final value, VX with it, and
the comparator saw VDD - NG far above its trip.

**Cause.** The loop's nodes charge from 90 nA: NG carries the gates of nine
2u/4u units, PG those of the mirror, and the reference needs several
microseconds to settle. On a 1 us ramp it lags VDD, and a lagging VX lowers
the trip. X only knows a dead loop from a live one.

**Fix.** A hold: a 7 x 7 um MIM from VDD to H couples the edge into H, and
two copies of I/8 discharge it; HB, on an inverter whose threshold sits near
the NMOS threshold, holds PORN low while H is up. The discharge follows the
reference, so a slow reference holds longer. Release after the end of the
ramp: 2.0 us at tt, 4.3 us at ss_cold, 0.12 us at ff_hot (benches/por.sp,
schematic, at commit b7fb4f1); on a 1 ms ramp H moves by picoamperes.
The mirror was made L = 1u (20u per device) so that the loop settles within
the hold at ss_cold.

**Seen, zero-current start.** At ss_cold PORN rose twice: a 0.4 us pulse as
X cleared, then the final release 1 us later (bench, case c).

**Cause.** In the dead state NG is at VSS, so MPC is fully on and N is high;
PORN was held only by X. When the start-up brought NG up and X cleared, N
was still high from the dead state while the loop overshot.

**Fix.** MNR holds N low while X is set. The comparator starts from reset
once the loop runs and rises once, when the loop says so. Every case of
the bench now rises once at every corner.
