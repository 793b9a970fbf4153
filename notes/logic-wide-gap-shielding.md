# Gap between two wide lines not measured

**Seen.** The rule script counted no violation for two 1 um Metal2 lines
0.23 um apart over a 2 um run, though it counted one for a 1 um line beside
a 0.2 um line at the same space. The kit's DRC deck, run on the same two
layouts, gives the same answers (no M2.e for the two wide lines).

**Cause.** The check measures each line against the wide part of the layer,
which lies on top of the wide lines themselves. KLayout's separation check
shields by default, and each wide line's own edge then hides the gap.

**Fix.** The separation is measured unshielded. Two edge pairs come back
for one gap, one each way, and merging their polygons counts the gap once.
The kit's LU.b check, which flags only an N+ area with no part near a tie,
also passes a 15 um long strip that starts 15 um from its tie. The script
flags any part beyond 20 um, so that strip counts.
