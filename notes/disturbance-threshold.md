# Disturbance measured as the shift of the decision threshold

**Seen (R22).** The disturbance row was missed by a case in which no bit can
change. At ff_hot, on the 5k tap with a 500 ohm fuse, BLS stood at 10.2 mV
and SENSE at 67.7 mV at the decision. The burst injects matched currents
into both inputs, but SENSE sits behind some 5.3 kohm (tap and dummy) and
BLS behind some 0.65 kohm, so their difference follows R_tap - R_fuse, about
2 % of the signal, and vanishes at the flip point. The old bench's 1.15 mV
(1.01 mV at tt and ss_cold) was that modulation of a fixed fuse's signal,
taken at the latch clock edge and divided by a gain taken there, not a shift
of the threshold that decides the bit.

**Change.** The row's figure is now what its name says, the input-referred
disturbance at the latch decision: the shift of the decision threshold under
the burst. The limit (1 mV, every corner) is unchanged. The fixed-fuse cases
stay as a check that no bit changes under the burst, in an own row
(disturb_bits, 0 at every corner).

## Method

At each tap (1k, 2k, 5k) F0 is set to the tap's resistance at the corner,
taken from a copy of the ladder's string, and the flip point is found on
F0's series meter source (vf0 in the rig), whose volts add to BL's and so are
input-referred already. Q is read at the capture instant: every transient
starts at the discharge's release and ends there (t_capture in
benches/sequence.spice).

Each search first finds a window whose two ends decided 0 and 1, from the
decision at a centre and strides away from it, then bisects it to at most
50 uV. A search that finds no change inside its range prints 1000 mV,
never a window's edge.

| search | centre | stride | range |
|--------|--------|--------|-------|
| quiet flip point | -3 % of the tap's voltage | 50 uV doubled up to 2 % of the tap's voltage | about 12 % either way |
| flip point under a burst | the quiet flip point | 50 uV | 1.2 mV either way |

The shift is the burst's flip point less the quiet one, known within 50 uV.
At each start a sine and a cosine burst (10 mV, 100 MHz, 20 ns decay, in
series with SUB and VNW) give two shifts, and since the response is linear
in the 10 mV burst the root of their squares is the peak over phase.
vin_pk_mv is the largest of these over taps and starts. A 500 ohm and a
10 kohm fuse are then read at each tap, quiet and under the burst that moved
that tap's threshold most (its worst start, at the phase that raises the
threshold for the 10 kohm fuse and lowers it for the 500 ohm one), and
bits_changed counts the reads that the burst changes.

ngspice holds a sine source of nonzero phase at its starting value
(10 mV for the cosine) before its delay, and from the operating point on.
The rig now has a step source in series with each burst source (vsubh,
vnwh) that cancels that level until the burst starts, so every burst is zero
before its start. On the 5k tap at tt the cosine's shift was -81, +97 and
-19 uV (starts 10, 5 and 1 ns before the decision) with the burst zero before
its start, and -194, +44 and +69 uV with SUB and VNW held 10 mV off until it
(scratch runs of the search below with the SR pair free, 12.5 uV).

## Burst starts

A scratch deck of the same search with a 12.5 uV bisection and the quiet
point to 15 uV or better (extracted core, nominal, F0 at the nominal tap, Q
held at 0 through the operating point as in the bench) gave the peak over
phase below, in uV, for starts from 10 ns before the decision (the latch
clock's rise) to 1 ns into the evaluation.

| corner, tap | 10 | 7.5 | 5 | 2.5 | 1 | -1 |
|-------------|----|-----|---|-----|---|----|
| tt 1k      | 33  | 33  | 48  | 45  | 19  | 19 |
| tt 2k      | 72  | 79  | 78  | 69  | 33  | 33 |
| tt 5k      | 116 | 131 | 149 | 94  | 76  | 32 |
| ss_cold 1k | 55  | 56  | 56  | 68  | 63  | 4  |
| ss_cold 2k | 92  | 106 | 97  | 114 | 72  | 22 |
| ss_cold 5k | 117 | 135 | 181 | 159 | 71  | 54 |
| ff_hot 1k  | 36  | 44  | 56  | 41  | 36  | 9  |
| ff_hot 2k  | 76  | 87  | 89  | 64  | 80  | 9  |
| ff_hot 5k  | 117 | 153 | 144 | 122 | 136 | 4  |

The threshold moves most for starts 2.5 to 7.5 ns before the decision, and
little for bursts that start once the latch evaluates: its regeneration is
done before they build up. Of the starts 10, 5 and 1 ns before the decision
and 1 ns into the evaluation, the largest at every tap and corner came from
5 or 1 ns before. The bench therefore takes those two starts, and a burst
from 1 ns before still rings through the whole evaluation. The 5k tap moves
most at every corner. An earlier study with the SR pair free (see
Waveforms) also took starts 15, 12.5 and 0 ns before the decision and 2.5
and 4 ns into the evaluation; at no tap or corner did they move the threshold
more than the largest of the starts above (at most 94 uV, 15 ns before on the
5k tap at ff_hot). With a 200 ps maximum step in place of 1 ns, the quiet
point on the 5k tap at tt was the same and the shifts moved by at most 12 uV.

## Figures

Runs of the bench as committed, `signoff sim signoff/efuse.toml disturb
--corner C` on 2026-12-26 (extracted core with amp2, the cascoded mirror,
SENSE and BLS routed as a pair and FORCE's MIM at 6 x 6 um; nominal, one run
a corner). With the MIM at 5 x 5 um the clean-clone CI run of aa0efe2 gave
0.177, 0.215 and 0.257 mV at tt, ss_cold and ff_hot, no bit changed, and
1.52, 1.38 and 1.59 mV as the earlier figure. Shifts are in uV
for the sine and the cosine burst, then the peak over phase. The quiet flip
point is given on the meter source with F0 at the tap's resistance, and as a
share of the tap's voltage.

| corner | tap | quiet flip | 5 ns before | 1 ns before | reads changed |
|--------|-----|-----------|-------------|-------------|---------------|
| tt      | 1k (1004 ohm) | -127 uV, -0.84 % | +25, +75, 79    | -75, -75, 106   | 0 of 2 |
| tt      | 2k (2008 ohm) | -179 uV, -0.59 % | -25, +125, 127  | -75, -125, 146  | 0 of 2 |
| tt      | 5k (5020 ohm) | +16 uV, +0.02 %  | -125, +125, 177 | -75, -125, 146  | 0 of 2 |
| ss_cold | 1k (1097 ohm) | -169 uV, -1.03 % | +75, +75, 106   | -75, -25, 79    | 0 of 2 |
| ss_cold | 2k (2195 ohm) | -313 uV, -0.95 % | +25, +75, 79    | -125, -75, 146  | 0 of 2 |
| ss_cold | 5k (5487 ohm) | -444 uV, -0.54 % | -25, +125, 127  | -175, -125, 215 | 0 of 2 |
| ff_hot  | 1k (918 ohm)  | -188 uV, -1.37 % | -25, +125, 127  | -25, -75, 79    | 0 of 2 |
| ff_hot  | 2k (1837 ohm) | -252 uV, -0.91 % | -75, +125, 146  | -75, -125, 146  | 0 of 2 |
| ff_hot  | 5k (4592 ohm) | -41 uV, -0.06 %  | -225, +75, 237  | -75, -175, 190  | 0 of 2 |

The row's figures follow, with the figure that the row had before (below).

| corner | vin_pk_mv | bits_changed | mod_pk_mv, the earlier figure |
|--------|-----------|--------------|-------------------------------|
| tt      | 0.177 | 0 | 1.546 |
| ss_cold | 0.215 | 0 | 1.408 |
| ff_hot  | 0.237 | 0 | 1.627 |

The bench's shifts land on odd multiples of 25 uV, since each burst's
window is a 50 uV stride from the quiet point, so a shift near zero reads
25 uV and its peak over phase 35 uV. The study above was run on the core
before amp2 and the cascoded mirror were merged; there the 5k tap's peaks
5 ns before the decision were 149, 181 and 144 uV, here 177, 127 and
237 uV. Earlier states of the bench and circuit read 0.106 to 0.190 mV at
the three corners: the figure moves by a few of its 50 uV steps, far inside
the 1 mV limit.

**The earlier figure, printed beside the row's.** After the row's own
search, the bench runs the row's earlier measurement on the same circuit
and prints it as mod_pk_mv, which no row judges: the preamplifier's
differential output at the latch clock's rise under a sine and a cosine
burst starting 5 and 10 ns before it, less its quiet value, divided by the
gain there (from fuses 2 % either side of the tap: 4.6 to 5.0 at tt, 5.2 to
5.7 at ss_cold, 3.6 to 3.8 at ff_hot), over 500 ohm, 10 kohm and tap-valued
fuses, the bursts zero before their start. On the landed core before amp2
it read 1.15 mV at ff_hot (1.01 at tt and ss_cold); on this circuit 1.41 to
1.63 mV, against a threshold shift of 0.18 to 0.24 mV: the fixed fuses'
signals are modulated by some 2 % while the threshold moves by a few tens
of microvolts a millivolt of burst.

## Waveforms

A scratch copy of the bench as committed at tt (5k tap, F0 at 5020 ohm,
vf0 at -2.20 and -2.05 mV, about 90 uV below and 70 uV above the quiet flip
point) printed Q, QB, LCLK, DIS, SUB and the fuse meter's current, quiet and
under a cosine burst from 15 ns (5 ns before the decision):

- At the transient's start, 10 ns after the select edge, DIS holds BL and
  the fuse carries 1.3 uA; Q is 0 and QB 1.2 V, held so through the
  operating point. DIS is down by 0.3 ns.
- The fuse current reaches 10.2 uA at 5 ns, 13.4 uA at 10 ns and 14.8 uA at
  the latch clock edge (20 ns); the clock is up by 20.3 ns.
- Quiet, the decision of 1 raises Q between 26 and 27 ns; the input below
  the flip point leaves Q at 0. The fuse current rises to 16.2 uA at 25 ns
  (the clock's kick) and is 15.4 uA at the capture instant (29.5 ns).
- Under the burst, SUB steps to +9.9 mV at its start and is -7.8 mV at the
  clock edge; the fuse current is 16.1 uA just after the start and 16.9 uA
  at 23 to 25 ns. Q stays 0 at both inputs: the burst raised the flip point
  above -2.05 mV.

Q is held at 0 through the operating point (.ic) because, left free, the
operating point puts the NOR SR pair at its balanced point. A quiet run's
clock then tipped it to 1 before the StrongARM decided, while a burst before
the clock tipped it to 0 (Q at 0 by 17.5 ns), so quiet and burst runs started
their decisions from different states. On the 5k tap at tt the free pair's
quiet flip point lay between -2.16 and -2.12 mV, the held pair's between
-2.12 and -2.11 mV, held at 0 or at 1 alike, and inputs within 20 uV of it
decided by 27 ns, well before the capture instant (scratch runs).

A scratch copy of the bench at tt (commit 69a42c0's circuit) ran one of
the earlier figure's runs, the 5k tap with a 500 ohm fuse and a sine burst
from 15 ns, and printed it at the discharge's release, through the burst and
at the latch clock's rise: DIS is down by 0.5 ns, SUB starts at 15 ns and
peaks near 8.6 mV at 17 ns, LCLK rises from 20.0 ns (1.2 V by 20.2 ns), and
OUTP - OUTN is -0.278 V at the rise with BLS at 6.4 mV and SENSE at 71 mV:
the preamplifier is far out of its linear range on such a fuse, which the
earlier figure still divided by the small-signal gain at the tap.

## CPU time

`/usr/bin/time` around `signoff sim signoff/efuse.toml disturb --corner C`,
one thread, on the shared machine:

| run | tt | ss_cold | ff_hot | transients a corner |
|-----|----|---------|--------|---------------------|
| old bench, core before amp2 | 83 s | 101 s | 93 s | 52 |
| this bench without the earlier figure, core before amp2 | 108 s | 105 s | 108 s | 57, 58, 59 |
| this bench, the merged core (2026-12-26) | 217 s | 249 s | 273 s | 121, 120, 124 |

The last row's tt run ran beside three flip runs of one sample, its
ss_cold and ff_hot runs beside each other; the earlier figure's 51 short
transients a corner (21 ns each) take some 35 s of it, and the merged core
(amp2 and the cascodes) makes each transient dearer. The clean-clone CI run
of bb02b85, without the earlier figure, spent 547 s of wall time on this
bench over three corners. Each transient of the search costs about as much
as one of the old bench's (29.5 ns at a 1 ns maximum step against 31 ns at
200 ps). The bench stays small by its narrow windows (a 50 uV stride from
the quiet point finds most burst windows in one or two runs, with no
bisection after), two starts, and transients that start at the discharge's
release with the operating point's failing first Newton run skipped.
