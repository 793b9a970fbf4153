# Latch kickback into the fuse

**Seen.** The first whole read gave a peak fuse current of 63.7 uA at tt,
101 uA at ff_hot and 25.2 uA at ss_cold (schematic, read bench), against the
20 uA limit. The peak was not at a select edge: BL dipped to -21 mV 0.5 to
1 ns after the latch clock fell (40 ns after the select edge), pulling current
backwards through a 500 ohm fuse, and 61 uA through the shorted one. A smaller
positive kick of 20.2 uA followed the latch clock's rising edge.

**Cause.** The StrongARM's reset edge swings its internal nodes, which couple
through its input pair onto the preamp outputs, and from there through the
preamp pair's gate-drain capacitance (192 um of gate a side) onto BLS. The
always-on gate passes that charge to BL, and with the latch clock falling at
the same instant as DIS started to rise, only the fuse path held BL.

**Fix, three tries** (latency bench layout with a 500 ohm and a shorted fuse
metered, 10 ps steps, peak |I| of the two fuses at tt / ff_hot):

| try | change | tt | ff_hot |
|-----|--------|----|--------|
| base | as drawn first | 35.0 / 62.6 uA | 61.9 / 100.2 uA |
| 1 | latch clock inverter starved (0.3u/0.5u both devices) | 27.1 / 43.9 uA | 47.8 / 70.3 uA |
| 2 | latch clock falls 50 ns after the select edge, with DIS on | 23.1 / 20.9 uA | 30.8 / 24.9 uA |
| 3 | both | 20.6 / 20.8 uA | 23.4 / 24.9 uA |

Both changes are in: the sequencer now lowers LCLK at the falling edge 50 ns
after the select edge, and the latch's clock inverter is starved. The row is
still missed by a few uA and stays pending. What is left comes with the latch
clock's rising edge; a cascode in the preamplifier, which would cut the path
from its outputs back to its gates, is the next step.

**Later.** The latch reset moved again, to 70 ns after the select edge, once
the column is deselected (latch-clock-rise-kick.md).
