# Latch clock fall at the deselect edge not seen

**Seen.** With LCLK falling 50 ns after the select edge, on the same falling
clock edge as S, the logic bench flagged only the 70 ns edge time. Its check
that S is low and settled when LCLK falls counted nothing.

**Cause.** S and LCLK change in the same time step. Icarus had already
updated S when the LCLK monitor ran, but the S monitor had not yet stored
the time of that change, so the monitor saw S low and an old edge time.

**Fix.** Both monitors keep the time of their last edge, and the one that
runs second in a time step counts the coincidence. The planted fault
latch_reset_at_deselect now fails both checks in every read (47 failures).
