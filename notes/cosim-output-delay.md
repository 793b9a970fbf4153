# Sequencer outputs late in co-simulation

**Seen.** Every sequencer output lagged its clock edge by 1.2 ns in the d_cosim
smoke deck.

**Cause.** d_cosim has its own output delay, 1 ns by default, on top of the
bridges.

**Fix.** delay=100p on the d_cosim model, matching the bridges' 100 ps.
