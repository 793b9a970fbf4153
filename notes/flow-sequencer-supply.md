# Sequencer supply current above the analog budget

**Seen.** The routed sequencer, on the kit's transistor-level cells with its
routed net capacitance, draws 183.9 uA at tt (1.2 V, 25 C) averaged from 25 ns
to 2150 ns of one row's read, the window of idd_avg_ua (own bench, TM 00, Q
held low). With the 92.7 uA of the analog blocks the IP needs about 277 uA,
above the specification's 250 uA.

**Cause.** The current is set by the clock, not the data. All 76 registers
are clocked on every edge at 50 MHz, with 21 clock buffers and about 1 pF of
routed wire. Between edges the sequencer draws about 0.1 uA, and during reset,
with no data moving, already 165 uA. The two copies of the one-hot select
(select_rise and select_fall) and the 16 bits of the row are 48 of the 76
registers.

**Fix.** Not made yet. Each select line can be decoded from count, which is
stable while a fuse is selected, and gated by one rise and one fall register;
that removes 30 registers.
