* ------------------------------------------------------------
* latch.spice   PMOS-input StrongARM comparator, NOR SR output
* ------------------------------------------------------------
.subckt latch VDD VSS SUB VNW INP INN CLK Q QB

* clock complement
xmckp   CLKB CLK  VDD  VNW sg13_lv_pmos w=0.3u l=0.5u  as=0.1p  ad=0.1p  ps=1.28u  pd=1.28u  ; slow edges: less kick back into BL and the fuse
xmckn   CLKB CLK  VSS  SUB sg13_lv_nmos w=0.3u l=0.5u  as=0.1p  ad=0.1p  ps=1.28u  pd=1.28u

* tail
xmtail  TAIL CLKB VDD  VNW sg13_lv_pmos w=1.5u l=0.5u  as=0.51p ad=0.51p ps=3.68u  pd=3.68u  ; weak tail: inputs near weak inversion, later stages matter less

* input pair, ABBA/BAAB
xmia1   DP   INP  TAIL VNW sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 40 um2 a side: 0.49 mV sigma
xmia2   DP   INP  TAIL VNW sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; W/L 160 a side for gm/I
xmia3   DP   INP  TAIL VNW sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmia4   DP   INP  TAIL VNW sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmib1   DN   INN  TAIL VNW sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmib2   DN   INN  TAIL VNW sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmib3   DN   INN  TAIL VNW sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmib4   DN   INN  TAIL VNW sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* cross-coupled pairs
xmcp1   ON   OP   DP   VNW sg13_lv_pmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; larger slowed it and raised the NMOS pair's share
xmcp2   OP   ON   DN   VNW sg13_lv_pmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmcn1   ON   OP   VSS  SUB sg13_lv_nmos w=3u   l=1u    as=1.02p ad=1.02p ps=6.68u  pd=6.68u  ; L=1u: 3 um2 for matching
xmcn2   OP   ON   VSS  SUB sg13_lv_nmos w=3u   l=1u    as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* reset to VSS while CLK low
xmrdp   DP   CLKB VSS  SUB sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmrdn   DN   CLKB VSS  SUB sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmrop   OP   CLKB VSS  SUB sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmron   ON   CLKB VSS  SUB sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* buffers: SR state hidden from OP and ON
xmbp1   OPB  OP   VDD  VNW sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmbn1   OPB  OP   VSS  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmbp2   SET  OPB  VDD  VNW sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmbn2   SET  OPB  VSS  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmbp3   ONB  ON   VDD  VNW sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmbn3   ONB  ON   VSS  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmbp4   RST  ONB  VDD  VNW sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmbn4   RST  ONB  VSS  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* NOR SR latch: SET from OP, RST from ON
xmq1    Q1   RST  VDD  VNW sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmq2    Q    QB   Q1   VNW sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmq3    Q    RST  VSS  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmq4    Q    QB   VSS  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmqb1   QB1  SET  VDD  VNW sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmqb2   QB   Q    QB1  VNW sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmqb3   QB   SET  VSS  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmqb4   QB   Q    VSS  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

.ends latch
