* ------------------------------------------------------------
* por.spice   power-on reset: PORN low until VDD is up
* ------------------------------------------------------------
* PORN rises when VDD rising passes about 0.87 V (0.86 to 0.93 V over the
* three corners) and falls again 30 to 40 mV lower. Self-biased, no bias
* pin; 0.23 uA at tt, 0.61 uA at ff_hot (notes/por-design.md).
*
* Trip. A subthreshold reference runs a PTAT current I = n Ut ln 8 / R1
* (about 90 nA at tt) through MN1 (one unit) and MN2 (eight units); both
* branches return through R2, so VX = 2 I R2 = (2 R2 / R1) n Ut ln 8 and
* NG = VX + Vgs(MN1). The comparator MPC, gate at NG and source at VDD,
* sinks into a copy of I/8: N goes high when
*     VDD > VX + Vgs(MN1) + |Vgs(MPC at I/8)|,
* two threshold voltages whose fall with temperature the PTAT VX offsets;
* the resistor corner moves the currents so that the two gate voltages
* lose much of their process spread (notes/por-design.md).
*
* Fail-safe. KVL round the reference, VDD = |Vgs(MP2)| + Vds(MN2) + I R1
* + VX, puts VDD - NG = |Vgs(MP2)| + Vds(MN2) + I R1 - Vgs(MN1) across
* MPC. MPC runs at 12 times MP2's current density and needs Vgs(MN1) -
* I R1 more drive, so while VDD is too low for the reference to regulate
* (MN2 out of saturation) MPC cannot beat its sink: a starved reference
* holds N low.
*
* Start-up. X is an inverter on NG: a reference with no current (NG at
* VSS) sets X, whose MNS pulls PG down and starts the loop; X also holds
* PORN low. A dead reference cannot release PORN.
*
* Hold. On a fast VDD edge the MIM couples H up with VDD; two copies of
* I/8 discharge it (PORN rises 2 us after a 1 us ramp's end at tt). HB low
* holds PORN low while the reference settles, so a 1 us ramp cannot
* release PORN early. A slow ramp moves H by picoamperes.
*
* PORN = N and not X and not H, through a NAND3 and an output inverter
* sized for one standard-cell input and its wire (20 fF).
*
* Units: NMOS 2u/4u (MN1, MN2, MN3, MNC, MNH), rhigh 0.5u x 40u (R1 six,
* R2 fifteen). Every MOS has its junctions; no ideal element.
* ------------------------------------------------------------
.subckt por VDD VSS SUB VNW PORN

* ---- reference: 1 + 8 units in one common-centroid array
* 2u/4u: 40 nA/sq at tt, weak inversion at every corner, so that the
* difference of the gate voltages is n Ut ln 8; 8 um2 a unit gives the
* pair 2.1 mV of offset, 1 sigma
xmn1  NG   NG  VX   SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2a PG   NG  NS   SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2b PG   NG  NS   SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2c PG   NG  NS   SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2d PG   NG  NS   SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2e PG   NG  NS   SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2f PG   NG  NS   SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2g PG   NG  NS   SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2h PG   NG  NS   SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS mirror: W/L 20 (5u fingers: single fingers over 10u lose current in
* this kit's model), 4 nA/sq; L=1u keeps PG's capacitance small enough
* for the loop to settle within the hold after a 1 us ramp
* each in two halves, drawn A B B A
xmp1a NG   PG  VDD  VNW sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp2a PG   PG  VDD  VNW sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp2b PG   PG  VDD  VNW sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp1b NG   PG  VDD  VNW sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* R1: n Ut ln 8 / I, six units (0.78 Mohm); R2: fifteen units (1.95 Mohm)
* under both branches, VX = 2 I R2, about 0.35 V at tt
xr1a  NS   R1A SUB rhigh w=0.5u l=40u
xr1b  R1A  R1B SUB rhigh w=0.5u l=40u
xr1c  R1B  R1C SUB rhigh w=0.5u l=40u
xr1d  R1C  R1D SUB rhigh w=0.5u l=40u
xr1e  R1D  R1E SUB rhigh w=0.5u l=40u
xr1f  R1E  VX  SUB rhigh w=0.5u l=40u
xr2a  VX   R2A SUB rhigh w=0.5u l=40u
xr2b  R2A  R2B SUB rhigh w=0.5u l=40u
xr2c  R2B  R2C SUB rhigh w=0.5u l=40u
xr2d  R2C  R2D SUB rhigh w=0.5u l=40u
xr2e  R2D  R2E SUB rhigh w=0.5u l=40u
xr2f  R2E  R2F SUB rhigh w=0.5u l=40u
xr2g  R2F  R2G SUB rhigh w=0.5u l=40u
xr2h  R2G  R2H SUB rhigh w=0.5u l=40u
xr2i  R2H  R2I SUB rhigh w=0.5u l=40u
xr2j  R2I  R2J SUB rhigh w=0.5u l=40u
xr2k  R2J  R2K SUB rhigh w=0.5u l=40u
xr2l  R2K  R2L SUB rhigh w=0.5u l=40u
xr2m  R2L  R2M SUB rhigh w=0.5u l=40u
xr2n  R2M  R2N SUB rhigh w=0.5u l=40u
xr2o  R2N  VSS SUB rhigh w=0.5u l=40u

* ---- I/8 to ground, for the comparator's sink and the hold
xmp3  NB3  PG  VDD  VNW sg13_lv_pmos w=2.5u l=1u  as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; half a finger of MP1's four
xmn3  NB3  NB3 VSS  SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- comparator
* MPC at I/8 on W/L 0.2: 12 times MP2's current density, which keeps it
* off until MN2 is saturated (the fail-safe above)
xmpc  N    NG  VDD  VNW sg13_lv_pmos w=0.8u l=4u  as=0.27p ad=0.27p ps=2.28u pd=2.28u
xmnc  N    NB3 VSS  SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hysteresis: a second MPC joins while N is high, n Ut ln 2 of drive (30
* to 40 mV of VDD) under the rising trip
xmph  NH   NG  VDD  VNW sg13_lv_pmos w=0.8u l=4u  as=0.27p ad=0.27p ps=2.28u pd=2.28u
xmps  N    NB  NH   VNW sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- dead reference: X = not NG, and the start-up
* MPX 0.15u/32u is a weak pull-up; MNX takes X over once NG is up
xmpx  X    NG  VDD  VNW sg13_lv_pmos w=0.15u l=32u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmnx  X    NG  VSS  SUB sg13_lv_nmos w=0.15u l=8u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
* 0.15u/20u: 0.3 uA of start current, and off leakage at ff_hot (Vgs 0)
* of some 0.1 nA; at 0.3u/4u it leaked 4 nA into PG, 5 % of the loop
xmns  PG   X   VSS  SUB sg13_lv_nmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* while X is set, N is held low: the comparator starts from reset once the
* loop runs, and cannot pass on its state from the dead loop (MPC fully on
* with NG at VSS)
xmnr  N    X   VSS  SUB sg13_lv_nmos w=0.5u l=2u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- hold after a fast VDD edge
xch   VDD  H   cap_cmim w=7u l=7u                                                            ; 75 fF
xmnh1 H    NB3 VSS  SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 2 I/8 discharge
xmnh2 H    NB3 VSS  SUB sg13_lv_nmos w=2u l=4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- logic, VDD-powered
* long-channel inverters on the slow nodes N, X and H, so that a node
* passing its threshold draws little crowbar current
xi1p  NB   N   VDD  VNW sg13_lv_pmos w=0.5u l=1u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1n  NB   N   VSS  SUB sg13_lv_nmos w=0.5u l=1u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p  XB   X   VDD  VNW sg13_lv_pmos w=0.5u l=1u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n  XB   X   VSS  SUB sg13_lv_nmos w=0.5u l=1u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
* HB's threshold near the NMOS threshold (strong NMOS, weak PMOS): at
* ff_hot the discharge is fastest and H reaches only half of VDD
xi3p  HB   H   VDD  VNW sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xi3n  HB   H   VSS  SUB sg13_lv_nmos w=1u l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* RST = not (N and XB and HB)
xg1p  RST  N   VDD  VNW sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2p  RST  XB  VDD  VNW sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg3p  RST  HB  VDD  VNW sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg1n  RST  N   MG1  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2n  MG1  XB  MG2  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg3n  MG2  HB  VSS  SUB sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output: 20 fF in under 1 ns at 0.8 V
xop   PORN RST VDD  VNW sg13_lv_pmos w=1u l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon   PORN RST VSS  SUB sg13_lv_nmos w=1u l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
