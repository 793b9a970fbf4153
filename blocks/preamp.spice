* ------------------------------------------------------------
* preamp.spice   PMOS-input preamplifier, reverse-biased well
* ------------------------------------------------------------
.subckt preamp VDD VSS SUB VNW NWIN INP INN OUTP OUTN CS PBIAS BEN

* enable complement
xmbenp  BENB BEN VDD VNW sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbenn  BENB BEN VSS SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail, five units of the PBIAS diode
* The mirror pulls PBIAS to VDD with BEN low, which turns the tail off. A
* series switch here left its node floating above VDD after each row.
xmt1    CS PBIAS VDD   VNW sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA unit, 50 uA in all
xmt2    CS PBIAS VDD   VNW sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt3    CS PBIAS VDD   VNW sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt4    CS PBIAS VDD   VNW sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt5    CS PBIAS VDD   VNW sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CS held low with BEN low
xmcsoff CS   BENB VSS SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, own well NWIN, ABBA/BAAB
* The gates sit on BLS and SENSE directly: the latch's kick stops at amp2,
* so the 10 kohm resistors that held it here are gone, and with them 10 ns of
* input settling.
* Fingers of 4 um: the lv model's current stops scaling with W above ~12 um a finger.
xmia1   OUTN INP CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u ; 104 um2 a side: 0.31 mV sigma, the largest share of the offset at ff_hot
xmia2   OUTN INP CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmia3   OUTN INP CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmia4   OUTN INP CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmia5   OUTN INP CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmia6   OUTN INP CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmia7   OUTN INP CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmia8   OUTN INP CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmib1   OUTP INN CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmib2   OUTP INN CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmib3   OUTP INN CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmib4   OUTP INN CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmib5   OUTP INN CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmib6   OUTP INN CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmib7   OUTP INN CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u
xmib8   OUTP INN CS NWIN sg13_lv_pmos w=24u l=0.54u ng=6 as=5.76p ad=4.56p ps=38.08u pd=30.08u

* loads
xrlp    OUTP VSS SUB rppd w=2u l=66u ; 8.6 kohm: 0.2 V at 24 uA; 132 um2 for 0.15 % sigma
xrln    OUTN VSS SUB rppd w=2u l=66u

.ends preamp
