* ------------------------------------------------------------
* efuse_analog.spice   the analog macro: read core, column select, power-on reset
* ------------------------------------------------------------
* Drawn by layout/efuse_macro.py. BL runs from the column switches' common
* drain to the core's force output and carries the read current; BLS, the
* Kelvin sense taken at that common drain through an always-on gate in the
* column select, carries none, so the route between the blocks stays out of
* the sensed path. PORN is the power-on reset's output for the sequencer.
.subckt efuse_analog VDD VSS SUB VNW IREF F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 DIS DISR BEN TS1 TS2 TS5 LCLK Q QB PORN
xcore   VDD VSS SUB VNW IREF BL BLS BEN DISR TS1 TS2 TS5 LCLK Q QB efuse_core
xcolsel VDD VSS SUB VNW BL BLS F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 DIS colsel16
xpor    VDD VSS SUB VNW PORN por
* BL's load: the reference side (FORCE's MIM and the replica junctions in the
* ladder) was sized for BL's estimated wire load; drawn, BL is about 100 fF
* lighter, and SENSE lagged BLS at the decision (nominal flip -3.1 % at the
* 5k tap at tt). This MIM restores the balance (notes/macro-bl-load.md).
xcbl    BL  SUB cap_cmim w=8u l=8u
.ends efuse_analog
