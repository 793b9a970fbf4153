# One wide PMOS finger in the power-on reset's mirror

**Seen.** With the mirror's PMOS drawn as single fingers of 40 um (W/L 20 at
L = 2 um), a 10 um copy on the same gate carried 331 nA where the 40 um
diode carried 42 nA, and the supply current of the first cut was 1.0 uA at
tt. A scratch operating point (tt, 1.2 V, gate at 0.86 V, drain 0.3 V) gave,
for W = 5, 10, 20 and 40 um at L = 2 um: 186, 360, 538 and 47 nA; the
10 um device in four fingers gave 394 nA. Design-time runs by hand, not kept.

**Cause.** The kit's PSP model set loses its width scaling for a single
finger wider than about 10 um: the current stops growing near 20 um and
collapses at 40 um.

**Fix.** No finger over 5 um: the mirror halves are 10u/1u in two fingers
(blocks/por.spice), and MP3 is one 2.5 um finger. Any wide device of this
kit belongs in fingers of at most 10 um.
