# Check read lost with the reference discharged

**Seen.** After the ladder's discharge replica was added, the read bench at tt
gave no DONE in any of its three reads (errors 48, schematic).

**Cause.** The first check read holds DIS high for the whole read, so that BL
sits at VSS and must read 0. The replica, driven by the same DIS, then held
FORCE and SENSE at VSS too, and the latch compared two grounded inputs.

**Fix.** The sequencer has a second discharge output, DISR, for the reference
side only. It falls 10 ns after the select edge and rises at 40 ns in every
read, the first check read included, while DIS keeps its own pattern. tests/seq_tb.sv
checks DISR at every half cycle.
