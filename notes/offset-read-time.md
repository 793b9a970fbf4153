# Offset search biased by its read time

**Seen.** Reading Q 5.5 ns after the latch clock counted slow decisions near
the threshold as 0, which moved the measured offset.

**Cause.** Near its threshold the latch takes longer than 5.5 ns to resolve
at the slow corner.

**Fix.** The offset bench reads Q 8 ns after the latch clock, just before the
sequencer captures it 10 ns after.
