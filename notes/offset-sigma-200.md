# Offset sigma over 200 samples

**Seen.** The offset row's margin lay inside its own estimate's scatter: the
landed core gave 0.62 mV at ff_hot over 40 samples, and 200 samples gave
0.654 mV against the 0.7 mV limit (R24).

**Cause.** The latch's offset referred through about half the preamplifier's
gain, because the latch's clock kicked the preamplifier's outputs (R23,
latch-kick-second-stage.md).

**Fix.** With amp2 between preamplifier and latch, the offset bench on the
extracted core gives, over 40 samples (`signoff sim signoff/efuse.toml offset
--corner C --samples 40`, design-time runs):

| corner | offset sigma | nominal offset (offset_window) |
|--------|--------------|--------------------------------|
| tt      | 0.337 mV | -0.23 mV |
| ss_cold | 0.342 mV | -0.23 mV |
| ff_hot  | 0.414 mV | -0.23 mV |

ff_hot is the worst corner. One run of 200 samples there on that core
(`signoff sim signoff/efuse.toml offset --corner ff_hot --samples 200`,
outside CI) gave a sigma of 0.454 mV and a mean of -0.168 mV. The preamplifier's
pair alone gives about 0.35 mV (schematic, ff_hot, 10 samples), the largest
share left.

**On the design as it now stands** (amp2, the cascoded mirror, and SENSE and
BLS routed as a pair), the same command on 2026-12-25 gave a sigma of
0.491 mV and a mean of -0.120 mV over 200 samples at ff_hot, with offsets
from -1.33 to +1.17 mV and no sample outside the search window (413 s on
8 cores, 51 CPU-minutes). The 95 % interval of that sigma (chi-square, 199
degrees of freedom) is 0.45 to 0.55 mV, so the row holds with 0.70 of its
limit, and the design figure of 0.55 mV holds at the interval's top.

**With FORCE's MIM at 5 x 5 um** (the design as it now stands), the same
command on 2026-12-26 gave a sigma of 0.486 mV and a mean of -0.113 mV over
200 samples at ff_hot, offsets from -1.17 to +1.33 mV, none outside the
search window (316 s on 8 cores, 40 CPU-minutes); the 95 % interval is 0.44
to 0.54 mV.
