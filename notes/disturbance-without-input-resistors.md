# Disturbance figure without the preamplifier's input resistors

**Seen.** With amp2 in and the preamplifier's input resistors dropped, the
disturbance bench gave 2.32 mV at ff_hot (extracted core, `signoff sim
signoff/efuse.toml disturb --corner ff_hot`), against 1.15 mV with the
10 kohm resistors. With 1 kohm resistors it gave 2.09 mV.

**Cause.** The 10 kohm resistors and the pair's gate capacitance filtered the
100 MHz burst on BLS and SENSE before the gates. Per case (same run, the
bench's deck with each case printed, scratch), the figure comes from the
fixed fuses far from the tap, where the preamplifier's output is tens to
hundreds of millivolts and the bench divides its modulation by the
small-signal gain:

| tap | 500 ohm fuse | 10 kohm fuse | fuse at the tap |
|-----|--------------|--------------|-----------------|
| 1k | 0.44 mV | 1.86 mV | 0.41 mV |
| 2k | 1.32 mV | 1.86 mV | 0.64 mV |
| 5k | 2.32 mV | 1.60 mV | 0.95 mV |

(largest of the two burst starts, 5 and 10 ns before the decision). With the
fuse at the tap, where the decision is made, every tap is under 1 mV.

**Fix.** None here: the row was already missed and stays on signoff/pending,
and R22 asks for its figure to be the decision threshold's shift under the
burst, which the fuse at the tap comes closest to. The input resistors stay
out, since they cost nominal flip and settling (latch-kick-second-stage.md).

**Later.** The row is now measured as the shift of the decision threshold
(disturbance-threshold.md), and the fixed 500 ohm and 10 kohm fuses are a
check that no bit changes (own row disturb_bits). On the design with amp2,
the cascoded mirror and SENSE and BLS routed as a pair that bench gave
0.237 mV at ff_hot with no bit changed (`signoff sim signoff/efuse.toml
disturb --corner ff_hot`, 2026-12-25).
