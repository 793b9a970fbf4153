# Flip bench step size

**Seen.** The nominal flip bench at tt gave 1k: +0.88 %, 2k: +1.86 %,
5k: +10.6 % with 20 ps steps and -0.10 %, +1.27 %, +9.28 % with 100 ps steps.

**Cause.** The decision 30 ns after the select edge depends on the preamp's
state at the latch clock, which the step size moves by a few LSB of the
bisection (0.2 % of the tap at 8 steps).

**Fix.** None yet. The CI bench uses 100 ps steps to fit the 40-sample runs at
three corners in the time budget (63 s a sample at 100 ps, about four times
that at 20 ps). A reference run at 10 ps steps for each tap is still to be made.
