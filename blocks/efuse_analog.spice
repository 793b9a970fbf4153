* ------------------------------------------------------------
* efuse_analog.spice   read core with the column select
* ------------------------------------------------------------
.subckt efuse_analog VDD VSS SUB VNW IREF F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 DIS DISR BEN TS1 TS2 TS5 LCLK Q QB
xcore   VDD VSS SUB VNW IREF BLC BLSC BEN DISR TS1 TS2 TS5 LCLK Q QB efuse_core
xcolsel VDD VSS SUB VNW BL BLS F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 DIS colsel16

* routes from the core to the column select, not drawn yet
* About 150 um of 1 um Metal2 each. BL carries the read current, BLS none,
* so the route's resistance stays outside the sensed path.
rroute_bl  BLC  BL  15
croute_bl  BLC  SUB 30f
rroute_bls BLSC BLS 15
croute_bls BLSC SUB 30f
.ends efuse_analog
