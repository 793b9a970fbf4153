# Flip resistance high at the 5 kohm tap

**Seen.** The nominal flip bench at tt put the 5k tap's flip resistance 9.3 %
above the tap (1k: -0.1 %, 2k: +1.3 %), schematic, `signoff sim
signoff/efuse.toml flip --corner tt --samples 0`.

**Cause.** BL starts each read at VSS, held there by DIS until 10 ns after the
select edge, while SENSE sits settled at the tap voltage. BL then charges
through the fuse and switch into about 1.5 pF: the column select's 0.25 pF
and the preamplifier's input pair, whose 104 um2 a side (set by the offset
budget) presents about 1 pF in weak inversion. With 5 kohm that is a time
constant near 8 ns, so 20 ns later BL still lacks several per cent of its
final value and a larger fuse is needed to flip.

**Fix.** None yet. The bias stays within the row's 20 % at tt. Two ways are
open: start the reference side from VSS as well, so that both inputs settle
alike (this needs the DIS state inside the ladder, a change of the block's
ports and so of the plan), or take the input pair's capacitance off BLS.
