* ------------------------------------------------------------
* efuse_core.spice   mirror, ladder, preamp and latch
* ------------------------------------------------------------
.subckt efuse_core VDD VSS SUB VNW IREF BL BEN TS1 TS2 TS5 LCLK Q QB

* bias and reference
xmirror VDD VSS SUB VNW IREF BEN BL force pbias mirror
xladder VDD VSS SUB VNW force sense BL bls BEN TS1 TS2 TS5 ladder

* decision
* The input pair's well NWIN is tied to VNW here, so it sits at VDD and the
* pair runs with reverse body bias.
xpreamp VDD VSS SUB VNW VNW bls sense outp outn cs pbias BEN preamp
xlatch  VDD VSS SUB VNW outp outn LCLK Q QB latch
.ends efuse_core
