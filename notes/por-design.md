# Power-on reset: design

The block (blocks/por.spice, ports VDD VSS SUB VNW PORN) holds PORN low
until VDD is up and again when VDD dips; PORN is the sequencer's second
asynchronous reset beside EN. Figures below are from benches/por.sp on the
schematic at commit 960e14d (`signoff sim signoff/efuse.toml por --corner C`,
which listed the block then; the bench runs in signoff/por.toml since),
and on the extracted layout by `signoff run signoff/por.toml` at commit
c9cb6a2 (the layout of 94.5 x 50.3 um), unless a line says otherwise.

## Trip

A threshold voltage alone spreads far wider than the 0.8 to 1.0 V window
(the kit's lv PMOS at 20 nA: 0.22 to 0.40 V over the corners). The trip is
built instead from two threshold voltages and a PTAT voltage:

    VDD_trip = VX + Vgs(MN1, I) + |Vgs(MPC, I/8)|,   VX = (2 R2 / R1) n Ut ln 8

- A subthreshold reference: MN1 (one 2u/4u unit) and MN2 (eight units,
  common centroid with MN1 in the middle), R1 between their sources, a PMOS
  mirror; I = n Ut ln 8 / R1, 90 nA at tt. Both branches return through R2,
  so VX = 2 I R2 rides under the reference at no extra current.
- The comparator MPC has its gate on NG = VX + Vgs(MN1) and its source on
  VDD, and sinks into a copy of I/8; N goes high above the trip. A second
  MPC joins while N is high: the fall level is n Ut ln 2 of drive (30 to
  40 mV of VDD) lower.
- Why two threshold voltages: with the comparator's gate on VX alone (one
  PMOS Vgs plus PTAT) the trip's temperature coefficient came out near
  +1.8 mV/K (scratch runs at tt: 0.765 V at 25 C, 0.908 V at 105 C), since
  the reference current, and with it the comparator's bias, rises 2.4 times
  from tt to ff_hot (PTAT, and rhigh's -2300 ppm/K and bcs sheet). Adding
  Vgs(MN1) adds a second falling term; its process spread is largely taken
  back by the resistor corner, which moves the currents the other way
  (ss with wcs: less current, lower gate voltages).
- Current: every static branch is bounded by the reference (2 I, I/8 in
  the copy, I/8 in the comparator, X's pull-up through a 0.15u/32u PMOS); none grows
  with VDD. rhigh in 21 units of 0.5u x 40u (R1 six, R2 fifteen, 2.7 Mohm
  in all) keeps the area to a 33 x 41 um array with its two end dummies.

## Fail-safe, start-up, hold

- Starved reference: around the loop VDD - NG = |Vgs(MP2)| + Vds(MN2) +
  I R1 - Vgs(MN1). MPC runs at 12 times MP2's current density, so it
  cannot beat its sink until MN2 is well into saturation: while VDD is too
  low for the reference to regulate, N stays low by construction
  (notes/por-starved-reference.md).
- Dead reference (zero current): NG at VSS sets X (an inverter on NG);
  X pulls PG down through MNS, which starts the loop, holds N low through
  MNR and holds PORN low. The zero-current state cannot stay: from it,
  forced by initial conditions, PORN rises once at every corner (bench
  case c) and in all 40 mismatch samples.
- Fast ramp: the loop takes microseconds to settle from 90 nA, and a
  lagging VX lowers the trip. A 75 fF MIM couples the VDD edge into H; two
  copies of I/8 discharge it, and HB holds PORN low meanwhile
  (notes/por-fast-ramp.md).

## Figures

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| release, 1 ms ramp (V), schematic | 0.865 | 0.927 | 0.880 | 0.8 to 1.0 |
| release, 1 ms ramp (V), extracted | 0.870 | 0.934 | 0.883 | 0.8 to 1.0 |
| fall, down to 0.5 V in 1 ms (V) | 0.832 | 0.897 | 0.839 | >= 0.6 |
| supply current, PORN high (uA) | 0.231 | 0.137 | 0.610 | <= 1 (aim 0.6) |
| 1 us ramp: release after the ramp's end (us) | 2.05 | 4.30 | 0.12 | a few |
| start-up cases failed (of four) | 0 | 0 | 0 | 0 |

Extracted (capacitance, 392 fF of wiring): fall 0.830, 0.894, 0.839 V;
supply 0.231, 0.137, 0.609 uA; 1 us ramp 1.66, 3.82, 0.04 us; no start-up
case failed. The earlier layout of 137.4 x 91.9 um (as at 85104c2, 464 fF
of wiring) gave 0.869, 0.933 and 0.883 V of release (run at 960e14d).

The supply current at ff_hot, 0.61 uA, is a hair over the 0.6 uA aimed at:
it is 2.6 times tt's, as the reference current is, from the PTAT rise and
rhigh's lower sheet and negative temperature coefficient.

**Hand corners** (`--corner ss_cold --at temp=105`, `--corner ff_hot --at
temp=0`, schematic, 960e14d). The corner set pairs slow with cold and fast
with hot; the release is decided by process and temperature together:

| point | release (V) | fall (V) | start-up cases failed |
|---|---|---|---|
| ss, wcs, 105 C, 1.08 V | 0.949 | 0.908 | 0 |
| ff, bcs, 0 C, 1.32 V | 0.796 | 0.767 | 2 |

At ff 0 C the release is 4 mV under 0.8 V; the two failed cases are the
two ramps, counted for that alone (each rises once and ends high). The
spread over the five points, 0.796 to 0.949 V, is the trip's own; moving
the centre up by 15 mV would trade ff 0 C against ss 105 C's 51 mV and
ss_cold's margin under 1.0 V with mismatch. Not done: the gating corners
are centred.

**Mismatch** (tt, 40 samples, fixed seeds, `--samples 40`, schematic,
960e14d): release mean 0.864 V, sigma 14.9 mV (0.836 to 0.889 V); fall mean
0.832 V, sigma 15.0 mV; no start-up case failed in any sample. The largest
share is the reference pair's offset multiplied by 2 R2 / R1 (about 5)
into VX. Three sigma about the three gating corners: 0.820 to 0.972 V.

## Layout

layout/por.py, 94.5 x 50.3 um (4,750 um2; the cell's box from (0, 0))
inside a ptap ring (SUB), for the macro's 95 um beside the column select:

- the reference row along the bottom (D B B B B A B B B B D, units 0.6 um
  apart) and to its right the rhigh bank standing over the whole height
  (D, R2 eight, R1 six, R2 seven, D; one 0.5u x 40u unit at 1.4 um pitch,
  R1 at the centroid of R2). Its ends alternate so that NS and VX leave at
  the bottom, into the channel under the reference row (Metal3 up to its
  sources), and VSS and both ends of the R2 jump at the top; the left dummy
  is tied to VSS, the right one to the ring. No metal lies over a resistor
  body.
- left of the bank, four shorter rows: the I/8 copies with MNX and MNS;
  MNR and the logic's NMOS, with the MIM over the channels beside them
  (11 um2 of Metal2 tracks under its plates, no Metal3 column); the mirror
  (D A B B A D) with MP3, the comparator and two inverters; MPX with the
  NAND3's and the output's PMOS. Both PMOS rows share one NWell with four
  ntaps (LU.a clean).
- VDD, VSS, SUB, VNW and PORN on Metal2 at the left edge.

`signoff run signoff/por.toml` at c9cb6a2 ends SIGNOFF PASS: DRC zero, LVS
match (61 devices), extraction, the release on the extracted block at every
corner; `make rules` finds no LU.b or wide-line violation. The height is
the rhigh unit's 40 um plus its two channels; the width is the reference
row and the bank side by side.

## Not covered

- Ramps between the bench's two, by hand (a copy of the bench's case b
  with a 10 us and a 100 us ramp, schematic, 960e14d): PORN rose once in
  each, at 0.929, 1.08 (after the ramp) and 0.940 V for 10 us and 0.880,
  0.945 and 0.891 V for 100 us (tt, ss_cold, ff_hot). Not in the bench.
- The n-well to substrate junction is not extracted (kit-notes); VNW is
  VDD in every bench.
- The power-up bench of signoff/efuse.toml (benches/powerup.tcl) runs the
  macro with this block and the sequencer together: 1 ms and 1 us ramps
  with EN high, the row read after each.
