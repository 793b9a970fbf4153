# Read bench stopped at the first idle clock edge

**Seen.** The read bench stopped with "Timestep too small" at 1.51 us, the
first falling clock edge after the row's last fuse, at every try: with the
floating nodes of mirror and preamp held (see below), with trapezoidal
integration, with slower bridge and clock edges, and with a larger gmin. It
ran through when the maximum step of 20 ps was dropped (50 ps steps), and
also when the latch's Q was replaced at the sequencer's input by a source.

**Cause.** Not traced. A step of 2.5e-23 s at a clock breakpoint points to
ngspice's breakpoint handling under a forced maximum step, with the latch
output's bridge evaluated at that edge, rather than to the circuit.

**Fix.** The read bench runs with 50 ps steps and no forced maximum. The 10 ps
steps around each select edge that the plan asks for are not in the bench;
the peak fuse current was checked with 10 ps steps throughout in the column
select's own scratch bench (16.2 uA at ff_hot, 0 ohm fuse).
