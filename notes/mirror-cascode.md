# Mirror cascodes over the degenerated units

**Seen.** The specification (The IP) names a cascoded PMOS mirror, and the
degenerated outputs had none (R25). BL swings from 0 to about 0.85 V for an
open fuse, and without a cascode that swing sits on the output units' drains
and reaches PM through their Cgd, and so IOR and FORCE. A 2 ns step of V(BL)
from 0 to 0.85 V moved FORCE by +2.5 and -2.4 mV at tt and PM by 28 mV, and
IOR was still 0.12 % low 200 ns later (scratch bench below, uncascoded
mirror).

**Circuit.** Every unit (16u/2u, 5 uA) now has its own cascode (16u/0.5u)
above it, gate PCAS. The master is three units over one 13.3 kohm unit at
15 uA, a copy of each output, with three cascodes whose drain is PM, so the
master's unit drains DM sit where the outputs' DF and DR do and the PMOS ratio
is one. xnm sinks 15 uA (6u/8u), so IOF = 1.5 IREF as before. PCAS comes from
IREF: xnb (2u/8u) sinks 5 uA from a cascode copy under six degeneration units
(80 kohm, 0.4 V), which puts each unit drain 0.4 V under VDD, 0.16 to 0.19 V
across each unit at every corner, tracking the 0.2 V of degeneration. A 64 um2
PMOS (0.75 pF) decouples PCAS to VDD. With BEN low PCAS is pulled to VSS, so
the cascodes conduct and the unit drains follow PM, BL and FORCE; xswc opens
the bias diode so that it draws nothing then. The bias branch draws 4.3 to
5.0 uA.

**Compliance.** IOF against V(BL), IOR held at 0.1 V, IREF 10 uA, BEN high;
a dc sweep of the mirror schematic alone in a scratch deck:

    vdd vdd 0 {vdd}
    vben ben 0 {vdd}
    iref vdd iref 10u
    vof iof 0 0
    vor ior 0 0.1
    xm vdd 0 0 vdd iref ben iof ior pbias mirror
    dc vof 0 1.3 0.005, rel = 100 (IOF / IOF(0 V) - 1)

The table gives the change of IOF at 0.15 V (a 10 kohm fuse's read at
ss_cold, 14.5 uA into 10.2 kohm with its switch), at 0.25 V (that read plus
0.1 V) and at 0.5 V, and the V(BL) at which IOF has fallen 0.1 % and 1 %.
Before is the degenerated mirror without cascodes, after is this one.

| corner | mirror | IOF at 0 V | 0.15 V | 0.25 V | 0.5 V | -0.1 % at | -1 % at |
|--------|--------|-----------|--------|--------|-------|-----------|---------|
| tt | before | 15.03 uA | -0.108 % | -0.192 % | -0.471 % | 0.14 V | 0.75 V |
| tt | after | 14.95 uA | -0.004 % | -0.008 % | -0.021 % | 0.76 V | 0.86 V |
| ss_cold | before | 14.53 uA | -0.125 % | -0.225 % | -0.585 % | 0.12 V | 0.65 V |
| ss_cold | after | 14.48 uA | -0.007 % | -0.013 % | -0.036 % | 0.64 V | 0.73 V |
| ff_hot | before | 15.37 uA | -0.092 % | -0.162 % | -0.380 % | 0.16 V | 0.86 V |
| ff_hot | after | 15.27 uA | -0.009 % | -0.015 % | -0.035 % | 0.82 V | 0.96 V |
| ss, 1.08 V, 105 C | before | 14.51 uA | -0.113 % | -0.203 % | -0.533 % | 0.13 V | 0.65 V |
| ss, 1.08 V, 105 C | after | 14.44 uA | -0.016 % | -0.028 % | -0.082 % | 0.54 V | 0.69 V |
| ff, 1.08 V, 105 C | before | 15.02 uA | -0.121 % | -0.217 % | -0.556 % | 0.13 V | 0.66 V |
| ff, 1.08 V, 105 C | after | 14.94 uA | -0.013 % | -0.023 % | -0.062 % | 0.59 V | 0.72 V |

At ss_cold IOF holds within 0.013 % up to the 10 kohm read plus 0.1 V, and
within 1 % up to 0.73 V. Above the cascodes' compliance the units follow into
triode, so an open fuse still takes BL close to VDD, as before.

**BL step.** The same mirror with IOR into 2.3 kohm and 1 pF (a 2 kohm tap
with its dummy switch and FORCE's MIM) and V(BL) stepped from 0 in 2 ns, held
200 ns and stepped back; largest change of V(FORCE) and of PM from their
settled values (scratch transient, mirror schematic):

| corner | step | FORCE before | FORCE after | PM before | PM after |
|--------|------|--------------|-------------|-----------|----------|
| tt | 0.85 V | +2.53 / -2.42 mV | +0.56 / -0.49 mV | +28 / -29 mV | +4.4 / -5.3 mV |
| ff_hot | 0.85 V | +2.16 / -2.13 mV | +0.42 / -0.45 mV | +25 / -25 mV | +1.9 / -2.0 mV |
| ss_cold | 0.85 V | +6.73 / -4.54 mV | +4.18 / -2.86 mV | +47 / -72 mV | +31 / -46 mV |
| tt | 0.6 V | +1.60 / -1.58 mV | +0.22 / -0.23 mV | +19 / -19 mV | +0.9 / -0.9 mV |
| ss_cold | 0.6 V | +1.63 / -1.61 mV | +0.26 / -0.28 mV | +20 / -20 mV | +1.1 / -1.1 mV |
| ff_hot | 0.6 V | +1.45 / -1.45 mV | +0.28 / -0.30 mV | +17 / -17 mV | +1.1 / -1.2 mV |

FORCE moves four to seven times less within the compliance. At ss_cold
0.85 V lies above it (0.73 V), the IOF units go into triode and their gate
charge reaches PM again, so the gain there is only 1.6 times.

**Attempts.**

| try | change | result |
|-----|--------|--------|
| 1 | PCAS from a VDD-referred diode branch, its sink xnb mirrored from IREF | VDD = 0.2 V of degeneration + unit VSD + a cascode's VSG (0.52 V with body effect at ss_cold) + the sink's VDS leaves PCAS about 0.2 V at ss_cold, in the knee of an L = 8 um sink (0.28 V). The branch settles a little low (4.3 uA), which the 0.16 V across the units at ss_cold allows; the unit drains then sit 0.16 V under the degeneration, and a shift of one output's cascode gates moves IOF by only 80 ppm/mV at ss_cold (scratch dc run). Kept. |
| 2 | master kept at one unit and 5 uA, cascoded | IOF settled to 1 % in 312, 313 and 336 ns after BEN rose at tt, ss_cold and ff_hot (288, 294 and 307 ns with PCAS pulled to VDD instead of VSS with BEN low), against 280, 282 and 289 ns without cascodes (scratch transient, IOF into 10.2 kohm and 1.2 pF, IOR into 2.3 kohm and 1 pF). PM's 1 pF of unit gates behind the master's 47 kohm (40 kohm of degeneration and 1/gm) sets it. Fix: the master as three units at 15 uA over 13.3 kohm, three times the transconductance for 1.3 times the gate: 171, 162 and 206 ns (189 and 193 ns at 1.08 V, 105 C, ff and ss). It costs 10 uA more. |
| 3 | PCAS without a decap | BL's 0.85 V step came through the IOF cascodes' Cgd onto PCAS (80 kohm of bias branch behind it) and out through the IOR cascodes: IOR -15 % for 2 ns and FORCE +1.3 / -1.8 mV at tt, against +2.5 / -2.4 mV without cascodes. The 0.75 pF decap brings FORCE to +0.56 / -0.49 mV; 1.5 pF gave +0.47 / -0.42 mV and 223 ns of settling at ff_hot. |

**Settling.** IOF reaches 1 % of its final value 171, 162 and 206 ns after
BEN rises at tt, ss_cold and ff_hot, and 189 and 193 ns at 1.08 V, 105 C (ff
and ss), against 280, 282 and 289 ns before (scratch transient, mirror
schematic, IOF into 10.2 kohm and 1.2 pF, IOR into 2.3 kohm and 1 pF, BEN
stepped in 1 ns).

**Supply.** The mirror draws 69.7 uA at tt against 55.0 uA before (mirror
alone, scratch op): 10 uA in the master and 4.9 uA in the cascode bias.

**Matching.** IOF against IOR with both at 0.05 V, 100 seeds of the kit's
mismatch models on the mirror schematic (scratch op): sigma 0.266 % at ff_hot
and 0.284 % at ss_cold, against 0.262 % and 0.277 % before. A cascode's gate
moves its output by 60 to 136 ppm/mV, so the cascodes' own mismatch adds
little.

**Layout.** Each cascode sits on its unit's centroid, in a row of the same
order (dummy M F R R M F F R M dummy) with ntaps at the same places, in one
NWell with the units. In the mirror's channels BL's track has VDD and its own
cascode sources beside it, and PM keeps a slot away from the n-well tie. The
extraction (capacitance only) gives BL no wiring capacitance to PM or FORCE
above 0.5 fF, where the uncascoded core had 7.5 and 12.4 fF, and PM 44 fF to
VNW against 30 fF.

**In the read path.** The read bench's deck at ss_cold, extracted core, run
by hand to 1 us with BL, FORCE and SENSE saved: an open fuse takes BL to
0.37 V at the latch clock's edge and 0.62 to 0.65 V at the capture edge, at
the top of the cascodes' compliance. FORCE at the latch clock's edge is 4.4 mV
higher with an open fuse than with a short one, in the uncascoded core as in
this one (within 0.3 mV), so that rise does not come through the mirror.

**Disturbance.** The VNW burst reaches IOF and IOR through the p+ junctions on
their path, and the cascodes add their sources and drains to the units'
drains: 535 nA peak into each output at ff_hot against 424 nA before, alike on
both (scratch transient, mirror schematic, 10 mV at 100 MHz on VNW). The
disturb bench at ff_hot reads 1.221 mV on the extracted core against 1.151 mV
before, and 1.183 against 1.079 mV on the schematic (`signoff sim
signoff/efuse.toml disturb --corner ff_hot`, with and without --schematic,
both versions on the same day).

**Extracted core.** Scratch runs of the sign-off benches on this core
(`signoff sim signoff/efuse.toml BENCH --corner C`), against the same benches
on the uncascoded core where a figure was taken on the same day, else the
README's run:

| bench | corner | samples | this core | before |
|-------|--------|---------|-----------|--------|
| flip, 1k / 2k / 5k | tt | nominal | -3.1 / -3.1 / -3.1 % | -3.1 / -3.1 / -3.1 % |
| flip, 1k / 2k / 5k | ss_cold | nominal | -4.4 / -3.1 / -5.6 % | -4.4 / -3.1 / -5.6 % |
| flip, 1k / 2k / 5k | ff_hot | nominal | -3.1 / -3.1 / -3.1 % | -3.1 / -3.1 / -3.1 % |
| flip, 3 sigma, 1k / 2k / 5k | ff_hot | 40 | -15.8 / -9.4 / -6.3 % | -16.2 / -10.0 / -6.1 % |
| read: errors, fuse current peak | ss_cold | nominal | 0, 16.14 uA | 0, 16.24 uA |
| read: errors, fuse current peak | ff_hot | nominal | 0, 19.08 uA | 0, 19.15 uA |
| read: errors, fuse current peak, supply | tt | nominal | 0, 17.22 uA, 225.8 uA | 0, 17.32 uA, 213.6 uA |
| noiref | all three | nominal | 0 | 0 |
| leak | ff_hot | nominal | 0.0008 nA | 0.0006 nA |
| disturb | ff_hot | nominal | 1.221 mV | 1.151 mV |
| core_read (signoff/core.toml) | all three | nominal | 0 | 0 |
