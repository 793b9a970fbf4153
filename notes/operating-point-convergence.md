# Operating points of the read path's benches

**Seen.** In the flip deck every transient's operating point took some 330
Newton iterations, against 592 for the 30 ns transient itself: the first,
direct Newton run failed after its 100 iterations and dynamic gmin stepping
then found the point in about 230 (ngspice's rusage, one sample at tt). The
searches run 18 or 8 such transients a sample, 40 samples at three corners.
Separately, signoff noted at ss_cold that an operating point of the core
bench and one of the disturbance bench converged only by ngspice's transient
fallback: both gmin stepping methods and source stepping failed.

**Cause.** The direct Newton run fails on the column select: with ideal
drivers and the column select replaced by two resistors the deck converged
in 48 iterations, with the column select in it needed gmin stepping, and
with guesses (.nodeset) on its 34 starved inverters' nodes converged
directly again. The fallback at ss_cold came from the benches' first
operating point, taken before any tap was selected: SENSE then floats, and
the transient fallback left it at 149 mV, against 4.4 mV with a tap on.
Only the rail was read from that point.

**Fix.** The flip, offset, disturbance and model path decks skip the direct
Newton run (`.option noopiter`): a tenth off each search, with the same
figures to six digits on one sample of each at tt. The core, disturbance,
flip and model path decks start with the 2k tap on, so SENSE is driven in
their first operating point; the core and disturbance benches then converge
at ss_cold by gmin stepping, with the same disturbance figure (1.0125 mV).

**Tried and left out.** Guesses on every driver's and column-select
inverter's nodes, and Q held low: the flip deck's operating point converged
directly in about 50 iterations and the flips were the same on one sample a
corner, but the ss_cold sample then failed gmin stepping and took longer
than before (48 s against 39 s), so the guesses were not kept.
