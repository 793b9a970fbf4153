* ------------------------------------------------------------
* mirror.spice   read-current mirror, wide-swing cascoded PMOS outputs
* ------------------------------------------------------------
.subckt mirror VDD VSS SUB VNW IREF BEN IOF IOR PBIAS

* enable complement
xinvp  BENB  BEN   VDD   VNW  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xinvn  BENB  BEN   VSS   SUB  sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* off switches
xoffn  IREF  BENB  VSS   SUB  sg13_lv_nmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; shorts the input diode, 10 mV at 10 uA
xoffb  PBIAS BEN   VDD   VNW  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; tail and cascodes off
xoffm  PM    BEN   VDD   VNW  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; output pair off
* The nodes under the cascodes would float, and gate coupling pumped them
* above VDD when BEN fell, so they are held at VDD too.
xoffsm SM    BEN   VDD   VNW  sg13_lv_pmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xoffsf SF    BEN   VDD   VNW  sg13_lv_pmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xoffsr SR    BEN   VDD   VNW  sg13_lv_pmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* input mirror
xnin   IREF  IREF  VSS   SUB  sg13_lv_nmos w=4u   l=8u  ng=2   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; 10 uA; L=8u keeps the copies within 3 %
xnpb   PBIAS IREF  VSS   SUB  sg13_lv_nmos w=4u   l=8u  ng=2   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; 10 uA to the PBIAS unit
xnm    PM    IREF  VSS   SUB  sg13_lv_nmos w=2u   l=8u         as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; 5 uA to the output master

* PBIAS unit diode
xpb    PBIAS PBIAS VDD   VNW  sg13_lv_pmos w=8u   l=4u         as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; fixed unit shared with the preamp tail

* output master
xpm    SM    PM    VDD   VNW  sg13_lv_pmos w=16u  l=2u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u ; one third of an output device
xpmc   PM    PBIAS SM    VNW  sg13_lv_pmos w=16u  l=1u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u ; full size at 5 uA: trims IOF to 1.5 IREF

* outputs
xpof   SF    PM    VDD   VNW  sg13_lv_pmos w=48u  l=2u  ng=12  as=16.32p ad=16.32p ps=96.68u pd=96.68u ; 96 um2 for 0.7 % sigma at VSD 0.17 V
xpcf   IOF   PBIAS SF    VNW  sg13_lv_pmos w=16u  l=1u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u ; gate at PBIAS: xpof at VSD 0.16 to 0.20 V
xpor   SR    PM    VDD   VNW  sg13_lv_pmos w=48u  l=2u  ng=12  as=16.32p ad=16.32p ps=96.68u pd=96.68u ; same as xpof
xpcr   IOR   PBIAS SR    VNW  sg13_lv_pmos w=16u  l=1u  ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u ; same as xpcf

.ends
