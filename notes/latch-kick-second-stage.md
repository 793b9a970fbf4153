# Latch kick on the preamplifier's outputs

**Seen.** When the StrongARM's tail turns on, OUTP and OUTN rose by about
0.13 V in common mode and their difference fell to half before the latch
decided: 9.8 mV at the latch clock's rising edge and 5.0 mV 2 ns later, then
-5.2 and -3.1 mV for the input 4 mV lower (tt, extracted core, offset bench
at 2 mV either side of the flip point, scratch deck). The review measured the
same at ff_hot, 8.8 to 4.4 mV (R23). The latch's offset then referred through
about half the preamplifier's gain (offset sigma 0.62 mV at ff_hot), the kick
still reached BLS and the fuse (15.0 to 16.8 uA in the fuse within 3 ns), and
the 10 kohm resistors before the preamplifier's gates that held it cost up to
5.6 % of nominal flip at ss_cold.

**Cause.** The tail's step and the rise of the latch's input drains couple
through the latch's input pair onto its gates. With the gates on OUTP and
OUTN, the preamplifier's pair (0.22 V of source-drain voltage at ff_hot) was
pushed toward triode, its gain fell, and its source node and gates followed
the kick into BLS and SENSE.

**Fix.** amp2, a second PMOS pair with 20 kohm rppd loads (blocks/amp2.spice),
sits between preamplifier and latch and takes the kick. Its pair is four
4u/1.08u devices a side: L = 1.08 um keeps its VSG, and so its headroom,
above the 0.25 V that its outputs rise by, and the narrow devices keep its
Cgd, the path back to OUTP and OUTN, small. With the kick held off the
preamplifier's gates, its input resistors are dropped.

The tries, on the schematic (scratch runs): offset sigma over 10 samples at
ff_hot, the fuse's peak in a 0 ohm fuse at ff_hot from a scratch deck of the
offset bench (2k tap, 10 ps steps from the discharge's release to the latch's
reset), and the preamplifier's pole with amp2 as load at ss_cold (preamp
bench).

| try | amp2 pair, a side | input resistors | offset sigma | fuse peak | preamp pole |
|-----|-------------------|-----------------|--------------|-----------|-------------|
| before | none | 10 kohm | 0.73 mV | 19.6 uA | |
| 1 | 4 x 16u/0.54u | 1 kohm | 0.42 mV | 17.4 uA | 5.4 ns |
| 2 | 4 x 16u/0.54u, latch input pair halved | 1 kohm | not run | 17.8 uA | |
| 3 | 4 x 16u/0.54u | none | not run | 18.0 uA | |
| 4 | 4 x 8u/1.08u | 1 kohm | 0.42 mV | 16.6 uA | 5.1 ns |
| 5 | 4 x 4u/2.16u | 1 kohm | 0.52 mV | 16.4 uA | |
| 6 | 4 x 4u/1.08u | 1 kohm | 0.46 mV | 16.5 uA | 3.8 ns |

A wide pair (try 1) enters triode under the kick and its Cgd carries the kick
back; a long one (try 5) has too little gain, so the latch's offset counts
again. The preamplifier's pair alone gives 0.35 mV on the same samples. Try 4
on the extracted core gave 0.44 mV at ff_hot and 0.36 mV at ss_cold (40
samples), but its gates slowed the preamplifier so much that the difference
below still grew by 16.7 % at ss_cold; try 6, drawn, gave 0.39 mV at ff_hot
(40 samples) and 12.5 %, and without the input resistors 9.9 %, which is what
is built.

**Result.** benches/kick.sp, a deck used by no row (`make kick`, or
`signoff sim signoff/efuse.toml kick --corner C`), gives the preamplifier's
difference at the latch clock's rising edge (LCLK at half the supply) and
at the decision (the latch's inner difference OP - ON past 0.1 V), with the
latch clock held low for reference: nominal sample, extracted core as it now
stands (amp2, the cascoded mirror, SENSE and BLS as a pair, FORCE's MIM
5 x 5 um), 2 kohm fuse with its meter source 2 mV either side of the flip
point, runs of 2026-12-26:

| corner | input | at the clock | at the decision | change | clock held low |
|--------|-------|--------------|-----------------|--------|----------------|
| tt      | +2 mV | 9.99 mV (20.12 ns)  | 10.00 mV (22.97 ns)  | +0.1 % | -0.0 % |
| tt      | -2 mV | -9.68 mV            | -9.97 mV (23.04 ns)  | +3.0 % | +2.6 % |
| ss_cold | +2 mV | 11.56 mV (20.15 ns) | 11.15 mV (24.07 ns)  | -3.5 % | -3.4 % |
| ss_cold | -2 mV | -10.70 mV           | -11.71 mV (24.16 ns) | +9.5 % | +8.7 % |
| ff_hot  | +2 mV | 7.62 mV (20.10 ns)  | 7.54 mV (22.72 ns)   | -1.1 % | +0.7 % |
| ff_hot  | -2 mV | -7.45 mV            | -7.34 mV (22.78 ns)  | -1.6 % | +0.9 % |

Times run from the discharge's release; the held-clock column compares the
same two instants. The difference at the decision is within 9.5 % of its
value at the clock's edge at every corner; the kick's share (clocked less
held) is 2.5 points at most (ff_hot), and what is left at ss_cold is
settling, the same with the clock held low: between the two instants the
outputs move down by 0.4 and 1.0 mV, 0.7 mV on average, about the input's
own drift (0.13 mV) through the preamplifier's gain, as SENSE still follows
BLS and the preamplifier follows its input.

![OUTP - OUTN at ss_cold and ff_hot](latch-kick-second-stage.png)

The plot (doc/kick_plot.py from the runs above, `make kick`) shows OUTP -
OUTN for both inputs, the clock running (solid) and held low (dashed): the
running clock's traces leave the held ones by a few tenths of a millivolt
while the latch evaluates and regenerates, against some 8 to 12 mV of
signal.

**FORCE's MIM.** With the MIM at 6 x 6 um (the core before this change,
same deck), the change at ss_cold was +10.1 % for the input 2 mV below the
flip point (+9.4 % with the clock held low), just outside the tenth
aimed at. Shrinking the MIM lets SENSE keep up with BLS (flip-reference-mim.md):

| MIM | change at ss_cold, -2 mV | clock held low | nominal flip, 1k, 2k, 5k at ss_cold |
|-----|---------------------------|----------------|--------------------------------------|
| 6 x 6 um | +10.1 % | +9.4 % | -0.6, -0.6, -0.6 % |
| 5 x 5 um | +9.5 %  | +8.7 % | -0.6, -0.6, -0.6 % |
| 4 x 4 um | +9.0 %  | +8.2 % | -0.6, -0.6, +0.6 % |

(scratch copies of the project with the MIM edited in the layout script and
the ladder, kick and flip benches, samples 0). 5 x 5 um is drawn: in the
sweep of flip-reference-mim.md (input resistors then at 1 kohm) it left
SENSE 0.05 mV ahead of BLS at the clock on the 5k tap at ss_cold, the tap
where a lag costs most, against 0.12 mV behind at 6 x 6 um; 4 x 4 um gains
half a point more here, but by that sweep's trend would put SENSE further
ahead there.

**Before the mirror's cascodes.** The same figures from a scratch deck of
the offset bench's rig on the core with amp2 as first drawn (6 x 6 um MIM,
no cascodes), with the clock held low for reference:

| corner | input | at the clock | at the decision | change | without clock | kick's share |
|--------|-------|--------------|-----------------|--------|---------------|--------------|
| tt      | +2 mV | 10.01 mV (20.12 ns) | 10.01 mV (22.98 ns) | -0.0 % | 9.99 mV | +0.2 % |
| tt      | -2 mV | -9.66 mV | -9.96 mV (23.06 ns) | +3.1 % | -9.93 mV | +0.3 % |
| ff_hot  | +2 mV | 7.63 mV (20.11 ns) | 7.55 mV (22.73 ns) | -1.1 % | 7.68 mV | -1.8 % |
| ff_hot  | -2 mV | -7.44 mV | -7.32 mV (22.79 ns) | -1.6 % | -7.51 mV | -2.6 % |
| ss_cold | +2 mV | 11.63 mV (20.16 ns) | 11.17 mV (24.05 ns) | -3.9 % | 11.18 mV | -0.1 % |
| ss_cold | -2 mV | -10.63 mV | -11.69 mV (24.15 ns) | +9.9 % | -11.61 mV | +0.7 % |

The kick then moved the difference by 2.6 % at most and the common mode by
9 mV at tt (it rose by 0.13 V before amp2). In the 0 ohm deck above the
fuse's peak is 16.8 uA at ff_hot, at the discharge's release, and 16.6 uA
after the latch clock's edge.
