# CI time over what a 2-core machine gives it

**Seen.** `.ci/run` took 198 CPU-minutes in a fresh clone (review of the
drawn core, R28) and 185 in the README's run of 16ff53b, against the 180
that a 2-core machine gives it within its 120-minute limit. A sign-off run
of efuse.toml at 103dc4c on this machine, beside other simulations, took
188 CPU-minutes (`/usr/bin/time signoff run signoff/efuse.toml`). By the
wall time that each run folder took, the flip searches were about 38 % of
it, the offset searches 24 %, the three reads with the RTL sequencer 13 %,
the routed sequencer's run 10 % and the model bench 5 %.

**Cause.** Each step of a search is a transient with its own operating
point. In the flip deck the operating point took some 290 Newton
iterations against about 600 for the 30 ns transient (ngspice's rusage, one
sample at tt): the first Newton run is skipped already, and dynamic gmin
stepping then spent some 230 of them.

**Fix.**

| change | where | saving |
|--------|-------|--------|
| gmin stepping skipped as well (`.option noopiter gminsteps=0`): source stepping finds the point in about 120 iterations | flip, offset and model path decks | about 14 % of a flip sample, 7 % of an offset sample (CPU time of the 9 flip and 12 offset scratch decks below, on a machine shared with other runs) |
| the offset window's ends checked only where no decision of the bisection bounds them | offset deck | 2 of 9 transients a sample |
| the search bisects the middle half of its window first (flip 0.8 to 1.2 of the tap in 5 steps, offset +-2.5 mV in 5), reads the one edge that the flip lies beyond, and bisects that outer part (4 steps); the grid is the old one (0.6 to 1.4 in 6 steps, +-5 mV in 6) | flip, offset and model path decks | flip 4167 against 5636 CPU-seconds over three corners, offset 1420 against 2171, model 241 against 385 |
| then, in place of the middle half: each search bisects a window about the expected flip as wide as the spread needs (flip 0.8 to 1.2 of the tap at 1k, 0.9 to 1.1 at 2k, 0.95 to 1.05 at 5k; offset +-1.25 mV, about 2.5 sigma), reads the edge beyond which its decisions all went, and bisects the band out to a window twice as wide, up to the old window's edge; the grid is the old one | flip and offset decks | 520 against 640 analyses a corner in the flip bench (40 samples), 205 against 246 in the offset bench; about a fifth of each |

The same 21 scratch decks (flip samples 2 to 4 and offset samples 0 and 2
to 4 at every corner, from the sign-off run of 103dc4c) gave the same figures with source
stepping as with gmin stepping. The offset bench's 40 samples at tt gave
the same offsets but two, each one bisection step (156 uV) away, where the
flip point lies on a step's edge: the sigma went from 0.48887 to
0.48925 mV. The model bench at tt gave the same figures to the last digit
printed. Checking the window's ends after the bisection gives the same
figure for every sample whose flip lies inside the window, since the
bisection's steps are the same; a latch that never decides still prints
+-1000 mV (the planted fault discharge_inverted).

The windows about the expected flip were run the same way on 2026-12-26
(flip and offset at the three corners, 40 samples) and compared with the
clean-clone CI run of aa0efe2, which had the middle-half search: every flip
point and every offset is the same (0 of 40 samples differ at each
corner), and the planted fault discharge_inverted still prints 1000 mV
(offset bench at tt, nominal sample). Those runs shared the machine with
two others, so their CPU seconds (flip 1337, 1406 and 1277 at tt, ss_cold
and ff_hot) are not comparable with the runs below; the count of analyses
is. The CI run of aa0efe2 took 188.6 CPU-minutes, with the disturbance
bench's earlier figure added (notes/disturbance-threshold.md); the
clean-clone CI run of 69a42c0, with these windows, took 159.3 (9494 s user
and 64 s system time, 30 minutes of wall time on 8 cores, 2026-12-26), and
every figure of its efuse sign-off equals that of aa0efe2. The run of
cd297dc (the kick and rbb decks tidied) took 156.0 CPU-minutes (9297 s
user, 62 s system, 29 minutes of wall time) with the same figures.

The middle-half search was run as `signoff sim` of the flip and offset
benches at tt, ss_cold and ff_hot (40 samples each) and of the model bench
at the same corners, beside nothing else, and compared sample by sample with
the clean-clone CI run of bb02b85: every flip point, every offset and every
model figure is the same to the last digit printed (0 of 40 samples differ
at each corner). The savings above set this run's CPU seconds against that
CI run's wall seconds a run folder, each folder a single thread. The CI run
of bb02b85 took 206 CPU-minutes in all on 8 cores.

**Tried and left out.**

| try | result |
|-----|--------|
| pins that hold one level through a search (S3 to S15, TS1, TS2, TS5, BEN) driven from their source through 1 kohm, the output resistance of an sg13g2_buf_1 (978 ohm low, 1.74 kohm high at tt), instead of through the buffer | 35 % less CPU a flip sample, but the flips moved by one step at two taps of one sample at tt, and by one step in 6 of the 9 scratch flip decks (every one at ff_hot and tt) with S3 to S15 alone held: the buffers' drive on BEN, the tap selects and the unused selects reaches the sensed path |
| guesses (.nodeset) on the buffers' inner nodes | no fewer iterations with the first Newton run skipped |
| the first Newton run with 300 or 500 iterations | more iterations in all |
| Q held at 0 through the operating point (.ic, as the disturbance deck does) | the same figures in 6 flip and offset decks, one at each corner; not kept |

**The macro (2026-12-26).** With the read path simulated from the extracted
macro (the column select drawn, the power-on reset, the routes and the MIM
on BL), one flip sample at tt took 31.2 CPU-seconds run alone (sample 1 of
the CI run of bd97ded, rerun by hand), against about 25 s a sample in the
CI run of cd297dc; the power-on reset's devices account for some 10 % of the
matrix load time in a flip deck (scratch run with them taken out). With
the power-up bench, the configurations of the macro, the column select and
the power-on reset, and the fault porn_not_wired, which reruns the power-up
bench at every corner, the clean-clone run of bd97ded took 270 CPU-minutes
(1 h 17 min of wall time beside two other jobs of five cores), and that of
73cd58c, with the same figures and the rbb row measured again, 262
CPU-minutes (15615 s user, 96 s system, 52 minutes of wall time). This is over the 180 CPU-minutes kept for a 2-core machine.

Tried: KLU in place of Sparse 1.3, 7 % less CPU in a flip deck (40.2 s
against 43.0 s, side by side); reltol 1e-3 in place of 1e-4 in the same
deck, 25 % less (23.3 s against 31.2 s) with the same flip points, not
kept, since the tighter reltol is what keeps the lv devices out of
"timestep too small" (kit notes) and was not tried over every bench and
corner. Open: the CPU of the read path's rows on the macro.
