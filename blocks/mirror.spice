* ------------------------------------------------------------
* mirror.spice   read-current mirror, degenerated PMOS outputs
* ------------------------------------------------------------
.subckt mirror VDD VSS SUB VNW IREF BEN IOF IOR PBIAS

* enable complement
xinvp  BENB  BEN   VDD   VNW  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xinvn  BENB  BEN   VSS   SUB  sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* off switches
xoffn  IREF  BENB  VSS   SUB  sg13_lv_nmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; shorts the input diode, 10 mV at 10 uA
xoffb  PBIAS BEN   VDD   VNW  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; preamp tail off
xoffm  PM    BEN   VDD   VNW  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; output units off

* input mirror
xnin   IREF  IREF  VSS   SUB  sg13_lv_nmos w=4u   l=8u  ng=2   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; 10 uA; L=8u keeps the copies within 3 %
xnpb   PBIAS IREF  VSS   SUB  sg13_lv_nmos w=4u   l=8u  ng=2   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; 10 uA to the PBIAS unit
xnm    PM    IREF  VSS   SUB  sg13_lv_nmos w=2u   l=8u         as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; 5 uA to the output master

* PBIAS unit diode
xpb    PBIAS PBIAS VDD   VNW  sg13_lv_pmos w=8u   l=4u         as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; fixed unit shared with the preamp tail

* master, one unit at 5 uA over three degeneration units
* 0.2 V across each unit's share: gm Rs near 5 cuts the current that the
* n-well burst modulates through the body, and resistors match better than Vt.
xrm1   VDD   SM1   SUB   rppd w=1u l=51u                                                               ; 13.3 kohm unit
xrm2   SM1   SM2   SUB   rppd w=1u l=51u
xrm3   SM2   SM    SUB   rppd w=1u l=51u
xpm    PM    PM    SM    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u ; unit; wide for a low VSG, PM >= 0.33 V at ss_cold

* outputs, three units over one degeneration unit each
* No cascode: both outputs sit at the same voltage at the flip point, so
* their output resistance cancels, and the compliance is 0.85 V at ss_cold.
xrf    VDD   SF    SUB   rppd w=1u l=51u
xpf1   IOF   PM    SF    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xpf2   IOF   PM    SF    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xpf3   IOF   PM    SF    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xrr    VDD   SR    SUB   rppd w=1u l=51u
xpr1   IOR   PM    SR    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xpr2   IOR   PM    SR    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
xpr3   IOR   PM    SR    VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u

.ends
