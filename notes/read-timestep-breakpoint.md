# Read bench stopped at the first idle clock edge

**Seen.** The read bench stopped with "Timestep too small" at 1.51 us, the
first falling clock edge after the row's last fuse, at every try: with the
floating nodes of mirror and preamp held, with trapezoidal integration, with
slower bridge and clock edges, and with a larger gmin. It ran through when the
forced maximum step of 20 ps was dropped, and also when the latch's Q was
replaced at the sequencer's input by a source.

**Cause.** Not traced. A step of 2.5e-23 s at a clock breakpoint points to
ngspice's breakpoint handling under a forced maximum step, with the latch
output's bridge evaluated at that edge, rather than to the circuit.

**Fix.** The read bench gives ngspice a 1 ns maximum step and lets its error
control pick the step at the edges. With the row at four cycles a fuse, the
same read at tt took 1284 s with every step held at 50 ps and 518 s this way,
with the same figures: 0 wrong bits, 17.311 uA peak fuse current, 92.64 uA
supply (extracted core, scratch runs of the read bench). The fuse current's
peak at 10 ps steps is in latch-clock-rise-kick.md.
