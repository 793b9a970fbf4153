* ------------------------------------------------------------
* mirror.spice   read-current mirror, degenerated and cascoded PMOS
* ------------------------------------------------------------
.subckt mirror VDD VSS SUB VNW IREF BEN IOF IOR PBIAS

* enable complement
xinvp  BENB  BEN   VDD   VNW  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xinvn  BENB  BEN   VSS   SUB  sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* off switches
* With BEN low PCAS sits at VSS, so every cascode conducts and the unit
* drains follow PM, BL and FORCE instead of floating between two off devices.
xoffn  IREF  BENB  VSS   SUB  sg13_lv_nmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; shorts the input diode, 10 mV at 10 uA
xoffb  PBIAS BEN   VDD   VNW  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; preamp tail off
xoffm  PM    BEN   VDD   VNW  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; output units off
xoffc  PCAS  BENB  VSS   SUB  sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; cascodes on as switches
xswc   DB    BEN   PCAS  SUB  sg13_lv_nmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; closes the bias diode, no DC current

* input mirror
xnin   IREF  IREF  VSS   SUB  sg13_lv_nmos w=4u   l=8u  ng=2   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; 10 uA; L=8u keeps the copies within 3 %
xnpb   PBIAS IREF  VSS   SUB  sg13_lv_nmos w=4u   l=8u  ng=2   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; 10 uA to the PBIAS unit
xnm    PM    IREF  VSS   SUB  sg13_lv_nmos w=6u   l=8u  ng=3   as=2.04p  ad=2.04p  ps=12.68u pd=12.68u ; 15 uA to the output master
xnb    DB    IREF  VSS   SUB  sg13_lv_nmos w=2u   l=8u         as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; 5 uA to the cascode bias

* PBIAS unit diode
xpb    PBIAS PBIAS VDD   VNW  sg13_lv_pmos w=8u   l=4u         as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; fixed unit shared with the preamp tail

* master, three units at 15 uA over one degeneration unit, cascoded
* A copy of each output, so that its unit drains DM sit where DF and DR do
* and the PMOS ratio is one. 0.2 V across the degeneration: gm Rs near 5 cuts
* the current that the n-well burst modulates through the body, and
* resistors match better than Vt. Three units rather than one at 5 uA give
* the PM node three times the transconductance, for the settling from BEN.
xrm    VDD   SM    SUB   rppd w=1u l=51u                                                               ; 13.3 kohm unit
xpm1   DM    PM    SM    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u ; unit; wide for a low VSG, PM >= 0.32 V at ss_cold
xpm2   DM    PM    SM    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xpm3   DM    PM    SM    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xcm1   PM    PCAS  DM    VNW  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u ; cascode, 5 uA as in every branch
xcm2   PM    PCAS  DM    VNW  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xcm3   PM    PCAS  DM    VNW  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u

* outputs, three units over one degeneration unit each, cascoded
* The cascodes keep BL's swing off the unit drains and so off PM: IOF stays
* within 0.1 % up to 0.64 V at ss_cold, where a 10 kohm fuse reads 0.15 V.
xrf    VDD   SF    SUB   rppd w=1u l=51u
xpf1   DF    PM    SF    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xpf2   DF    PM    SF    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xpf3   DF    PM    SF    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xcf1   IOF   PCAS  DF    VNW  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xcf2   IOF   PCAS  DF    VNW  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xcf3   IOF   PCAS  DF    VNW  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xrr    VDD   SR    SUB   rppd w=1u l=51u
xpr1   DR    PM    SR    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xpr2   DR    PM    SR    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xpr3   DR    PM    SR    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xcr1   IOR   PCAS  DR    VNW  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xcr2   IOR   PCAS  DR    VNW  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xcr3   IOR   PCAS  DR    VNW  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u

* cascode bias, 5 uA from IREF
* Six degeneration units and a cascode copy at the cascodes' 5 uA put PCAS a
* cascode's VSG under VDD less 0.4 V, so every unit drain sits near VDD less
* 0.4 V: 0.16 to 0.19 V across each unit at every corner, tracking the
* degeneration. A drain bias from VDD leaves PCAS near 0.2 V at ss_cold, in
* xnb's knee, which then draws 4.3 uA instead of 5. The decap keeps BL's
* swing, which reaches PCAS through the IOF cascodes, off the IOR cascodes.
xrb1   VDD   SB1   SUB   rppd w=1u l=51u
xrb2   SB1   SB2   SUB   rppd w=1u l=51u
xrb3   SB2   SB3   SUB   rppd w=1u l=51u
xrb4   SB3   SB4   SUB   rppd w=1u l=51u
xrb5   SB4   SB5   SUB   rppd w=1u l=51u
xrb6   SB5   SB    SUB   rppd w=1u l=51u
xpcb   DB    PCAS  SB    VNW  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u ; cascode copy
xdec   VDD   PCAS  VDD   VNW  sg13_lv_pmos w=16u  l=4u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u ; 64 um2 to VDD, 0.75 pF

.ends
