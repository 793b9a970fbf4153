* ------------------------------------------------------------
* colsel16.spice   16-way column select, written by colsel16.tcl
* ------------------------------------------------------------
.subckt colsel16 VDD VSS SUB VNW BL BLS F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 DIS
* channel 0
xpa0     SB0    S0     VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; slow SB edge, no kick into G
xna0     SB0    S0     VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb0     G0     SB0    VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; starved: rise >= 1.5 ns at ff_hot on the drawn G
xnb0     G0     SB0    VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; starved: fall >= 1.5 ns at ff_hot on the drawn G
xsw0     BL     G0     F0   SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; R_on <= 200 ohm at ss_cold; min L leaks least
* channel 1
xpa1     SB1    S1     VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna1     SB1    S1     VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb1     G1     SB1    VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb1     G1     SB1    VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw1     BL     G1     F1   SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 2
xpa2     SB2    S2     VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna2     SB2    S2     VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb2     G2     SB2    VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb2     G2     SB2    VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw2     BL     G2     F2   SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 3
xpa3     SB3    S3     VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna3     SB3    S3     VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb3     G3     SB3    VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb3     G3     SB3    VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw3     BL     G3     F3   SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 4
xpa4     SB4    S4     VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna4     SB4    S4     VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb4     G4     SB4    VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb4     G4     SB4    VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw4     BL     G4     F4   SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 5
xpa5     SB5    S5     VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna5     SB5    S5     VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb5     G5     SB5    VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb5     G5     SB5    VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw5     BL     G5     F5   SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 6
xpa6     SB6    S6     VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna6     SB6    S6     VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb6     G6     SB6    VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb6     G6     SB6    VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw6     BL     G6     F6   SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 7
xpa7     SB7    S7     VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna7     SB7    S7     VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb7     G7     SB7    VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb7     G7     SB7    VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw7     BL     G7     F7   SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 8
xpa8     SB8    S8     VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna8     SB8    S8     VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb8     G8     SB8    VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb8     G8     SB8    VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw8     BL     G8     F8   SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 9
xpa9     SB9    S9     VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna9     SB9    S9     VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb9     G9     SB9    VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb9     G9     SB9    VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw9     BL     G9     F9   SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 10
xpa10    SB10   S10    VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna10    SB10   S10    VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb10    G10    SB10   VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb10    G10    SB10   VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw10    BL     G10    F10  SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 11
xpa11    SB11   S11    VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna11    SB11   S11    VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb11    G11    SB11   VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb11    G11    SB11   VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw11    BL     G11    F11  SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 12
xpa12    SB12   S12    VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna12    SB12   S12    VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb12    G12    SB12   VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb12    G12    SB12   VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw12    BL     G12    F12  SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 13
xpa13    SB13   S13    VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna13    SB13   S13    VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb13    G13    SB13   VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb13    G13    SB13   VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw13    BL     G13    F13  SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 14
xpa14    SB14   S14    VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna14    SB14   S14    VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb14    G14    SB14   VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb14    G14    SB14   VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw14    BL     G14    F14  SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* channel 15
xpa15    SB15   S15    VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna15    SB15   S15    VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb15    G15    SB15   VDD  VNW  sg13_lv_pmos w=0.15u l=0.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb15    G15    SB15   VSS  SUB  sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsw15    BL     G15    F15  SUB  sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* discharge switch, same driver with a lighter load
xpadis   DISB   DIS    VDD  VNW  sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnadis   DISB   DIS    VSS  SUB  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpbdis   GDIS   DISB   VDD  VNW  sg13_lv_pmos w=0.15u l=1.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L=1.6u: rise as the ladder copy's (0.8u)
xnbdis   GDIS   DISB   VSS  SUB  sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L=4u: fall as the ladder copy's (2.2u)
* The DIS driver's second stage is longer than its copy's in the core's
* ladder, whose drawn wires load GDIS and DISB some 4 and 6 fF more, so
* that BL and FORCE are released on the same edge.
xdis     BL     GDIS   VSS  SUB  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; BL < 20 mV at 15 uA
* BL sensed here, at the switches' common drain, on a wire that carries no
* current: a copy of a ladder sense gate, always on
xkn      BL     VDD    BLS  SUB  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkp      BL     VSS    BLS  VNW  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
