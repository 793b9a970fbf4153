# Offset sigma over the limit on the extracted core

**Seen.** The sign-off run in CI of 2026-12-25 (extracted core, 40 samples a
corner) gave an offset sigma of 0.63 mV at tt, 0.78 mV at ff_hot and 1.18 mV at
ss_cold against 0.7 mV, with mean offsets of -0.5 to -0.8 mV. flip_1k follows
it: 3 sigma about the mean reached -29.1 % at ss_cold and -20.6 % at ff_hot. The
first cut (schematic, full-size pair, no input resistors) gave 0.43 mV at its
worst corner.

**Cause, in part.** The budget of the devices alone (pair 0.43 mV at half
size, loads 0.15 mV, latch about 0.3 mV referred to the input) adds to about
0.55 mV. The rest appears only in the decision: when LCLK rises, the latch's
kick lifts both of the pair's gates by some 30 mV, and behind the 10 kohm input
resistors it stays there for the 5 to 6 ns that the latch takes to resolve at
ss_cold. Mismatch of the pair's gate charge and of the two resistors turns part
of that common kick into a differential one. The nominal offset also moved
with the layout's coupling balance (notes/latch-layout-balance.md).

**Tried.** Balancing the latch's layout (nominal offset +2.9 mV to -0.92 mV at
tt), and the half-size pair (nominal -0.33 mV at tt and ff_hot, -1.19 mV at
ss_cold). Neither was aimed at the sigma, so the row has no three recorded
attempts yet.

**Next.** Cut the kick at its source rather than filter it: a sampling switch
between preamplifier and latch that opens before the latch's tail turns on, so
that the input resistors and the pair's half size can be undone.
