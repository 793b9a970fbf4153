# Flip resistance high at the 5 kohm tap

**Seen.** The nominal flip bench at tt put the 5k tap's flip resistance 9.3 %
above the tap (1k: -0.1 %, 2k: +1.3 %), schematic, `signoff sim
signoff/efuse.toml flip --corner tt --samples 0`. The review of the first cut
found +12.7 % at ss_cold.

**Cause.** BL starts each read at VSS, held there by DIS until 10 ns after the
select edge, while SENSE sat settled at the tap voltage. BL then charges
through the fuse and switch into its own capacitance and the input pair's
1 pF, so 20 ns later it still lacks several per cent of its final value and a
larger fuse is needed to flip.

**Fix.** The ladder holds FORCE at VSS with a copy of the column select's DIS
driver and switch, so the tap, its dummy switch and SENSE start each read from
VSS as BL does, and are released on the same edge. That alone left the 5k tap
at +5.0 % (tt, with 10 kohm input resistors in the preamplifier), because BL
carries about 180 fF of wire that FORCE lacked. A MIM capacitor of 11 x 11 um
from FORCE to SUB matches it: 1k -1.9 %, 2k -0.3 %, 5k +0.9 % at tt
(schematic, samples 0). The first check read keeps DIS high throughout, so
the reference side now has its own discharge pin, DISR, which the sequencer
drives like DIS in every fuse read but releases in the first check read too
(see check-read-reference.md).
