# SENSE and BLS routed unlike each other

**Seen.** On the core drawn first, extraction gave SENSE 26.6, 21.3 and
10.3 fF to VSS, SUB and VNW and BLS 9.8, 14.5 and 2.2 fF (R26). With amp2 in
and the preamplifier's input resistors dropped, the preamplifier's gate
wiring joined both nets, and the core as merged before this change gave
(`signoff extract signoff/core.toml efuse_core`, capacitance only):

| net | VSS | SUB | VNW | the other input | all |
|-----|-----|-----|-----|-----------------|-----|
| SENSE | 26.6 | 21.0 | 27.5 | 14.1 | 125.2 fF |
| BLS | 9.8 | 14.5 | 19.3 | 14.1 | 71.2 fF |

**Cause.** In channel H the SENSE track ran beside the VNW track for some
52 um, and BLS beside SUB and VSS. In the column gap before the preamplifier
BLS ran beside the VNW column and SENSE beside the preamplifier, with a SUB
column between them. So the n-well burst reached SENSE through about 8 fF
more than BLS.

**Fix.** The two run as a pair of equal length: in channel H between two VSS
tracks (VSS below, VSSH above), and up the gap to the preamplifier between
the VSS column and a VSS shield column (layout/efuse_core.py, H_NETS and
V1_NETS). Each input sees the other and VSS alike, and neither runs beside
VNW or SUB. Extracted the same way:

| net | VSS | SUB | VNW | the other input | all |
|-----|-----|-----|-----|-----------------|-----|
| SENSE | 39.6 | 7.2 | 17.6 | 27.0 | 127.4 fF |
| BLS | 13.3 | 1.5 | 17.2 | 27.0 | 72.2 fF |

The capacitance to VNW is now within 3 %; the VNW that both still see is
the preamplifier's own gate wiring over its input pair's well. What SENSE has
more of (VSS 26, SUB 6, FORCE 8, the tap selects 6 and the ladder's inner
nets 8 fF) is its wiring inside the ladder, to the 17 replica drains and the
three sense gates; that wiring is the counterpart of BL's load in the column
select, which BLS sees through the always-on gate and which is outside the
core. The totals and the capacitance to SUB are therefore not within 10 % of
each other, and the two nets couple to each other by 27 fF instead of 14.

**Effect.** Nominal flip error with the pair (flip bench, samples 0,
extracted core): -0.6, -0.6 and +0.6 % at tt, -0.6 % at every tap at
ss_cold, -1.9, -0.6 and -0.6 % at ff_hot, the same figures as the core
with amp2 gave before the mirror's cascodes and this change
(flip-reference-mim.md). Disturbance at ff_hot: 0.237 mV (disturb bench, nominal), no bit
changed. Both from `signoff sim` runs of the committed decks on 2026-12-25.
