* ------------------------------------------------------------
* efuse_core.spice   mirror, ladder, preamp, amp2 and latch
* ------------------------------------------------------------
.subckt efuse_core VDD VSS SUB VNW IREF BL BLS BEN DIS TS1 TS2 TS5 LCLK Q QB

* bias and reference
xmirror VDD VSS SUB VNW IREF BEN BL FORCE PBIAS mirror
xladder VDD VSS SUB VNW FORCE SENSE BEN DIS TS1 TS2 TS5 ladder

* decision
* The input pair's well NWIN is tied to VNW here, so it sits at VDD and the
* pair runs with reverse body bias.
xpreamp VDD VSS SUB VNW VNW BLS SENSE OUTP OUTN CS PBIAS BEN preamp

* The latch's evaluation kicks its inputs. A second stage takes that kick,
* so that it stays off OUTP, OUTN and the preamp's gates.
xamp2   VDD VSS SUB VNW OUTP OUTN LINP LINN PBIAS BEN amp2
xlatch  VDD VSS SUB VNW LINP LINN LCLK Q QB latch
.ends efuse_core
