# Offset sigma over the limit on the extracted core

**Seen.** The sign-off run in CI of 2026-12-25 (extracted core, 40 samples a
corner) gave an offset sigma of 0.63 mV at tt, 0.78 mV at ff_hot and 1.18 mV at
ss_cold against 0.7 mV, with mean offsets of -0.5 to -0.8 mV. flip_1k followed
it: 3 sigma about the mean reached -29.1 % at ss_cold and -20.6 % at ff_hot. The
first cut (schematic, full-size pair, no input resistors) gave 0.43 mV at its
worst corner.

**Cause.** Two parts, found by editing the extracted netlist of ten ss_cold
and ten ff_hot samples of the offset bench and running them by hand:

| run (extracted, 10 samples) | ss_cold | ff_hot |
|-----------------------------|---------|--------|
| as committed, Q read 7 ns after LCLK | 1.33 mV | 0.79 mV |
| input resistors shorted | 1.28 mV | not run |
| mismatch in the preamp pair only | 0.45 mV | 0.52 mV |
| mismatch in the latch only | 1.21 mV | 0.39 mV |
| mismatch everywhere else | not run | 0.15 mV |
| Q read 9.5 ns after LCLK | 0.63 mV | 0.79 mV |

At ss_cold the latch-only offsets were bimodal, +0.6 to +1.0 mV and -1.3 to
-1.6 mV: inputs below about 1.3 mV did not resolve by the bench's read, 7 ns
after LCLK rose, and Q kept the state of the operating point. The sequencer
captures Q at the clock edge 10 ns after LCLK rises, so the benches read the
latch earlier than the logic does. The input resistors are not the cause (the
first explanation, the kick held on the gates behind them, is withdrawn). At
ff_hot the half-size preamp pair is the largest share.

**Fix.** The flip, offset, core and model benches read Q 0.5 ns before the
capture edge (t_capture in sequence.spice), and the preamp pair is back to its
full size (8 x 24u/0.54u a side, DBAABBAABD under DABBAABBAD). With both,
10 samples of the drawn core gave 0.60 mV at ss_cold and 40 samples 0.62 mV at
ff_hot (scratch runs of the offset bench). The full pair behind 10 kohm puts
18.9 uA into a shorted fuse at ff_hot against 18.3 uA with the half pair; with
5 kohm resistors it was 20.1 uA, so the resistors stay at 10 kohm (scratch
kick bench, 10 ps steps, extracted).

**Tried and left out.**

| try | change | result |
|-----|--------|--------|
| 1 | NMOS switches between preamp and latch, opened by LCLK through a fast inverter before the starved tail turns on | the held latch gates follow the tail up through Cgs: offsets of 7.6 to 9.9 mV and two window failures in 12 samples (schematic, ss_cold) |
| 2 | latch tail 3u/0.5u, Q at the capture edge | 0.65 mV at ss_cold, 0.88 mV at ff_hot (extracted netlist edit) |
| 3 | preamp loads 23 % longer, Q at the capture edge | 0.73 mV at ff_hot (extracted netlist edit) |
