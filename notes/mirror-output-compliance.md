# Mirror output compliance

**Seen.** With the 8u/4u PBIAS unit as the output device, IOF at ss_cold was
2.7 % low at a source-drain voltage of 0.3 V before any cascode was added, so
the 0.3 V compliance budget could not be met (mirror scratch bench, dc sweep of
V(IOF)).

**Cause.** At 15 uA the unit runs in strong inversion, with a saturation
voltage near 0.3 V at ss_cold.

**Fix.** Output PMOS of 48u/2u in 12 fingers, fed from a one-third master at
5 uA, with cascodes biased from PBIAS. The loss at 0.3 V below VDD is now
0.37 % at ss_cold. Scaling the master's cascode to one third made it worse
(0.69 %), so it stays full size.
