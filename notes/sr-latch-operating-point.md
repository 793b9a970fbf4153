# SR latch metastable at the operating point

**Seen.** The operating point put the latch's SR pair at Q = QB = 0.65 V, with
26 uA through it.

**Cause.** A cross-coupled pair has a balanced solution that DC analysis finds.

**Fix.** Idle and supply currents are taken from transients, never from an
operating point. Buffers between the StrongARM outputs and the SR pair keep the
stored state from loading OP and ON unequally.
