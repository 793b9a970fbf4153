# Latch offset against speed

**Seen.** The first StrongARM (tail 8u, inputs 2 x 10u/1u a side) had about
3 mV of offset. With a 4 um tail it was 2.0 mV at tt and 3.9 mV at ff_hot.
A 10 mV shift in either cross-coupled pair moved the offset by 4.2 to 4.5 mV.

**Cause.** A strong tail puts the input pair in strong inversion, so little
differential current builds up before the cross-coupled pairs regenerate, and
their mismatch then counts almost in full. ff_hot is worst, with more tail
current and less gm/I. Larger cross-coupled devices made it worse and slower.

**Fix.** A weak tail (1.5u/0.5u), a wide input pair (4 x 20u/0.5u a side) and
the NMOS cross-coupled pair at L = 1 um. The latch alone is now 0.88 mV at tt
and 1.26 mV at ff_hot (10 samples, preamp scratch bench), above its own 1.0 mV
plan at ff_hot but within the 0.7 mV row for preamp and latch together.

**Cost, still open.** The latch decides in 5.8 ns at ss_cold for 5 mV, against
the plan's 3 ns. It is inside the 10 ns latch clock window. A stronger tail
(4u/0.13u) gave 2.6 ns but 3.9 mV of offset at ff_hot.
