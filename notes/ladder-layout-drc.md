# Ladder layout: first DRC run

**Seen.** M2.b at eight places, Sal.b between the rppd units, LU.a on the
PMOS row; LVS and PEX passed.

**Cause.** Metal2 tracks 0.2 um high left a 0.11 um notch between two
0.39 um via pads of one net 0.5 um apart. The rppd units stood 0.6 um apart,
their SalBlock only 0.2 um. One ntap at the left end of the PMOS row left
the discharge PMOS more than 20 um from a tie.

**Fix.** Tracks as high as the pads (0.39 um, pitch 0.64); rppd units 1.0 um
apart; an ntap at both ends of the PMOS row. The mirror took all three from
the start (rppd pitch 2.0 um, an ntap between every two PMOS units).
