* ------------------------------------------------------------
* ladder.spice   rppd reference ladder with tap gates
* ------------------------------------------------------------
.subckt ladder VDD VSS SUB VNW FORCE SENSE BEN DIS TS1 TS2 TS5

* tap select complements
xm_i1n ts1b TS1 VSS SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_i1p ts1b TS1 VDD VNW sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_i2n ts2b TS2 VSS SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_i2p ts2b TS2 VDD VNW sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_i5n ts5b TS5 VSS SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_i5p ts5b TS5 VDD VNW sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable complement
xm_ibn benb BEN VSS SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ibp benb BEN VDD VNW sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FORCE and SENSE held low with BEN low, so that neither floats
xm_fo FORCE benb VSS SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_so SENSE benb VSS SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* discharge replica
* A copy of the column select's DIS driver and switch holds FORCE, and through
* the tap gates the dummy drain and SENSE, at VSS while DIS is high, so that
* both inputs start each read from VSS and settle alike.
xm_da disb  DIS  VDD VNW sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_db disb  DIS  VSS SUB sg13_lv_nmos w=0.15u l=1u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_dc gdis  disb VDD VNW sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_dd gdis  disb VSS SUB sg13_lv_nmos w=0.15u l=2.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_ds FORCE gdis VSS SUB sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; as the column select's DIS switch

* force gates
* They carry the 15 uA reference current but sit outside the sensed path,
* so only their headroom matters.
xm_f1n FORCE TS1  d1 SUB sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_f1p FORCE ts1b d1 VNW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_f2n FORCE TS2  d2 SUB sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_f2p FORCE ts2b d2 VNW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_f5n FORCE TS5  d5 SUB sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_f5p FORCE ts5b d5 VNW sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dummy switches, copies of a column switch
* Each tap has its own so that the dummy's source sits at I R_tap, the same
* bias as the selected column switch at the flip point.
xm_d1 d1 BEN tap1 SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; column switch W/L
xm_d2 d2 BEN tap2 SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_d5 d5 BEN tap5 SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* sense gates, no current
xm_s1n d1 TS1  SENSE SUB sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_s1p d1 ts1b SENSE VNW sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_s2n d2 TS2  SENSE SUB sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_s2p d2 ts2b SENSE VNW sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_s5n d5 TS5  SENSE SUB sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_s5p d5 ts5b SENSE VNW sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica of BL's 17 switch drains
* Off devices of column-switch size put the same junction and overlap load on
* SENSE that the column select puts on BL, so substrate bursts arrive common mode.
xm_r1  SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r2  SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r3  SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r4  SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r5  SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r6  SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r7  SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r8  SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r9  SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r10 SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r11 SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r12 SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r13 SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r14 SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r15 SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r16 SENSE VSS VSS SUB sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_r17 SENSE VSS VSS SUB sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; as the DIS switch

* ladder, unit rppd 2u x 7.5u (1 kohm, 15 um2, 0.25 % sigma)
xr_1a tap1 VSS  SUB rppd w=2u l=7.5u
xr_2a tap2 tap1 SUB rppd w=2u l=7.5u
xr_5a tap5 n5b  SUB rppd w=2u l=7.5u
xr_5b n5b  n5c  SUB rppd w=2u l=7.5u
xr_5c n5c  tap2 SUB rppd w=2u l=7.5u


* BL's wire load, matched
* The column select's BL carries about 180 fF of wire to SUB, less what the
* drawn FORCE and SENSE carry beyond the core's BL and BLS. 5 x 5 um
* settles SENSE with BLS on the 5k tap at ss_cold (11 x 11 um left SENSE
* 1.6 mV behind at the latch clock, 6 x 6 um 0.12 mV, extracted), and keeps
* the preamplifier's difference within 9.5 % from the latch clock to the
* decision at ss_cold (notes/flip-reference-mim.md).
xcmatch FORCE SUB cap_cmim w=5u l=5u ; 1.5 fF/um2
.ends ladder
