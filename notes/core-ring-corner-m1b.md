# Core layout: Metal1 notch at the guard-ring corners

**Seen.** In the first cut of layout/efuse_core.py, KLayout DRC reported M1.b (Metal1
space or notch, 0.18 um) at all four corners of the ptap guard ring. LVS and PEX
passed.

**Cause.** The ring is four ptap1 PCells: full-width bars at the bottom and top,
with side bars between them. Each PCell pulls its Metal1 in from its ends, so the
Metal1 of the bars and the sides left a step at each corner that is narrower than
the space rule.

**Fix.** ring() also draws one Metal1 strip down the middle of each side
(0.18 to 1.02 um in from the outer edge), which closes the corners. DRC has been
clean since that fix.
