# Preamp layout: small M2 pads on resistor heads, a doubled Via1

**Seen.** First cut: M2.d (M2 area 0.144 um2) on the six resistor heads that
rise to M3, and one V1.b (Via1 space) on the SUB row.

**Cause.** The narrow via stack leaves 0.29 x 0.26 um of M2 (0.075 um2) where no
track continues it. The load dummies' SUB tie put its own Via1 on top of the
ptap row, next to the row's Via1.

**Fix.** A 0.6 x 0.26 um M2 pad at each head stack (head_stack()); the load
dummies land on the ptap's Metal1 and take no Via1. DRC clean after that.
