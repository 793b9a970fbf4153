* ------------------------------------------------------------
* amp2.spice   second gain stage, takes the latch's clock kick
* ------------------------------------------------------------
.subckt amp2 VDD VSS SUB VNW INP INN OUTP OUTN PBIAS BEN

* enable complement
xmbenp  BENB BEN   VDD VNW sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmbenn  BENB BEN   VSS SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* tail, two units of the PBIAS diode
xmt1    CS   PBIAS VDD VNW sg13_lv_pmos w=8u   l=4u    as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA unit, 20 uA in all
xmt2    CS   PBIAS VDD VNW sg13_lv_pmos w=8u   l=4u    as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CS held low with BEN low
xmcsoff CS   BENB  VSS SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* input pair, ABBA/BAAB
* The latch's evaluation lifts OUTP and OUTN by about 0.25 V. L=1.08u raises
* VSG so that the pair stays saturated under it, and the narrow pair keeps
* Cgd small, so little of the kick returns to the preamplifier. Its gates load
* the preamp: twice the area slowed the preamp's pole from 3.8 to 5.1 ns at
* ss_cold.
xmia1   OUTN INP   CS  VNW sg13_lv_pmos w=4u   l=1.08u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 17 um2 a side: pair sigma 0.75 mV, 0.19 mV at the preamp input
xmia2   OUTN INP   CS  VNW sg13_lv_pmos w=4u   l=1.08u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmia3   OUTN INP   CS  VNW sg13_lv_pmos w=4u   l=1.08u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmia4   OUTN INP   CS  VNW sg13_lv_pmos w=4u   l=1.08u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmib1   OUTP INN   CS  VNW sg13_lv_pmos w=4u   l=1.08u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmib2   OUTP INN   CS  VNW sg13_lv_pmos w=4u   l=1.08u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmib3   OUTP INN   CS  VNW sg13_lv_pmos w=4u   l=1.08u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmib4   OUTP INN   CS  VNW sg13_lv_pmos w=4u   l=1.08u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* loads
xrlp    OUTP VSS   SUB rppd w=1u l=77u ; 20 kohm: 0.2 V at 10 uA, the latch's input level
xrln    OUTN VSS   SUB rppd w=1u l=77u
.ends amp2
