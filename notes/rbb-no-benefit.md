# Reverse-biased well shows no benefit

**Seen.** The rbb bench at tt (schematic, `signoff sim signoff/efuse.toml rbb
--corner tt`) gave 165 uV of input-referred disturbance with the input pair's
well at VNW, against 147 uV with the well tied to the pair's sources:
-1.0 dB, where the stretch row asks for 3 dB less with the reverse-biased
well. The preamp's scratch check with unequal source networks found the same
(3.93 mV against 3.94 mV at the output).

**Cause.** In this first cut the burst reaches the decision mostly through
capacitance: the pair's gate-to-well capacitance (about 1 pF a side in weak
inversion) into source networks that are not alike during a read, and the
junctions of BL and SENSE to the substrate. The body-effect path that reverse
bias weakens (gmb/gm) is the smaller one. With the well at VNW, the burst in
series with the n-well tie also reaches the pair's well directly, which the
tied well escapes.

**Fix.** None yet; the row gates nothing. Matching the input networks better
(replica load on BLS as well as on SENSE) would expose the gmb path that the
reverse bias is meant to weaken.

**Later.** With the mirror's outputs degenerated, the input resistors and the
half-size input pair, the rbb bench gave +0.66 dB at tt (schematic,
`signoff sim signoff/efuse.toml rbb --corner tt`): the reverse-biased well now
helps a little, still short of the stretch row's 3 dB.

**Measured as the threshold's shift.** The rbb bench now measures each
path as the disturbance bench does (notes/disturbance-threshold.md): the flip
point of a 2 kohm fuse on its meter source, quiet and under sine and cosine
bursts from 5 and 1 ns before the decision, both paths' searches side by
side in each transient and each ending on a 6.25 uV window. At tt (schematic,
`signoff sim signoff/efuse.toml rbb --corner tt`) the peak over phase and
starts was 93 uV with the well at VNW against 111 uV with the well tied to
the sources: +1.50 dB, still short of the stretch row's 3 dB. The run took
58 CPU-seconds (34 transients) against 94 for the old bench, whose
transients had run at 20 ps steps.

**With amp2.** With amp2 between preamplifier and latch and the input
resistors gone, the rbb bench as it stood before the threshold's shift gave
-0.80 dB at tt (schematic, same command): 178 uV with the well at VNW against
162 uV tied. The first cut, which had no input resistors either, gave
-1.0 dB.

**With amp2 and the cascoded mirror, as the threshold's shift.** The rbb
bench as committed, on the design with amp2, no input resistors, the
cascoded mirror and SENSE and BLS routed as a pair, gave -0.61 dB at tt
(schematic, `signoff sim signoff/efuse.toml rbb --corner tt`, 2026-12-25):
84 uV with the well at VNW against 79 uV tied. The bursts reach the decision
mostly through capacitance, which the reverse bias does not weaken, so the
stretch row stays missed and gates nothing.

**What the body effect alone can give.** The rbb bench prints, at its
operating point (discharge held, inputs near 0, as at the read's start),
gmb/gm of one finger group of each input pair, from the kit's PSP model
(`signoff sim signoff/efuse.toml rbb --corner C`, 2026-12-26):

| corner | V_SB, well at VNW | gmb/gm, well at VNW | gmb/gm, well at CS | 20 log of their ratio | rbb_benefit |
|--------|-------------------|---------------------|--------------------|-----------------------|-------------|
| ss_cold | 0.567 V  | 0.146 | 0.182 | 1.95 dB | not found (below) |
| tt      | 0.726 V  | 0.140 | 0.188 | 2.53 dB | -0.61 dB |
| ff_hot  | 0.921 V  | 0.139 | 0.210 | 3.58 dB | +0.33 dB |

At ss_cold the bench's searches found no flip point: its window is set for
the 2 kohm fuse against the tt ladder's 2008 ohm, and at ss_cold (2195 ohm)
the quiet flip point lies outside it, so only the operating point's figures
came out of that run. The row is judged at tt only.

If every bit of the burst reached the decision by modulating the pair's
body-source voltage by the same amount in both paths, the reverse-biased
well would turn it into 2.5 dB less drain current at tt, the stretch row's
corner: less than the 3 dB the row asks, so the row is out of reach by the
body effect alone, even before the capacitive paths that the reverse bias
does not touch (which the measured -0.61 dB shows to dominate). No further
try at the row was made on that account. At ff_hot the bound is 3.6 dB and
the bench gave +0.33 dB.

**With FORCE's MIM at 5 x 5 um.** The clean-clone CI run of aa0efe2
(2026-12-26) gave +0.14 dB at tt on the same bench; the MIM is in the
ladder's schematic, which the rbb bench uses. The bound from the body
effect alone is unchanged (2.53 dB in that run's rbb log).
