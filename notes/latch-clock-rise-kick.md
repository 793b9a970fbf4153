# Latch clock's rising edge in the fuse

**Seen.** With the latch reset moved after the deselect (four clock cycles a
fuse), the falling latch clock no longer reached a fuse, but its rising edge
still did: 25.6 uA peak in a 0 ohm fuse and 23.5 uA in a 500 ohm one, 1 ns
after LCLK rose, ff_hot, 2k tap (schematic, read timing from
benches/timing.spice, 10 ps steps, scratch bench).

**Cause.** When the StrongARM's tail turns on, OUTP and OUTN jump by about
0.15 V common mode and CS by 30 mV. The input pair's capacitance carries that
onto its gates, about +30 mV, and BLS passes the charge through the
always-on gate to BL and the selected fuse within a nanosecond.

**Fix, tries** (peak in the 0 ohm fuse at ff_hot, 15.7 uA of it DC):

| try | change | peak |
|-----|--------|------|
| 1 | rppd of 5 kohm between each input and its gate | 21.1 uA |
| 2 | 5 kohm, latch input pair at half width | 21.0 uA |
| 3 | 10 kohm, latch input pair at half width | 19.3 uA |
| 4 | 15 kohm | 18.7 uA |
| 5 | 10 kohm | 19.6 uA |
| 6 | 10 kohm, preamp input pair at half width | 18.8 uA |

The latch's input pair is not the main path (try 2). 15 kohm with the pair's
1 pF is a 15 ns time constant: the gate then keeps a share of the previous
fuse's level into the next read, and the nominal 5k flip moved to +5.6 %.
Try 6 is in: each input of the preamplifier sees BLS or SENSE through a
10 kohm rppd, equal on both sides, and the input pair is half its first size
(4 x 24u/0.54u a side). The smaller pair halves the charge that reaches its
gates and the time constant behind the resistors (about 5 ns), which the
extracted core needed: with the full pair, a 1 ns difference in the release of
BL and FORCE moved the nominal flip by up to -9 % at ss_cold. It costs offset:
the pair's sigma goes from 0.31 to 0.43 mV. The next step, if a corner
misses, is an isolating switch between preamplifier and latch that opens
before the tail turns on.

**Later.** The offset search showed that the half-size pair carried most of
the offset at ff_hot (offset-sigma-extracted.md), so the pair is back to its
full size, still behind 10 kohm: 18.9 uA in a shorted fuse at ff_hot on the
drawn core (scratch kick bench, 10 ps steps), and the preamp's input time
constant is about 10 ns.

**Later still.** The latch now sits behind a second gain stage, amp2, which
takes the kick, and the input resistors are gone (R23,
latch-kick-second-stage.md).
