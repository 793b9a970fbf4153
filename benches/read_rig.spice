* ------------------------------------------------------------
* read_rig.spice   read path with the sequencer in the loop
* ------------------------------------------------------------
.include rig.spice

* clock, 100 ps edges
* An analog source: its edges are breakpoints, so the co-simulated
* sequencer never sees a time step that the analog solver takes back (a
* digital oscillator's edges did, and Icarus stopped on time reversals).
* A second source in series, silent here, lets the power-up bench run the
* clock in two bursts.
vclk  pclk  pclkb pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vclkb pclkb 0     pulse(0 0 0 100p 100p 9.9n 20n 1)

* sequencer in Icarus, reset by EN and by the macro's power-on reset PORN
* ivlng maps the vectors onto the module's ports in declaration order, buses
* most significant bit first.
ainputs [pclk pen porn ptm1 ptm0 q] [clk_d en_d porn_d tm1_d tm0_d q_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
asequencer [clk_d en_d porn_d tm1_d tm0_d q_d]
+ [s15_d s14_d s13_d s12_d s11_d s10_d s9_d s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+  dis_d disr_d ben_d ts1_d ts2_d ts5_d lclk_d dout_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/efuse_seq.vvp"] delay=100p
aoutputs [s15_d s14_d s13_d s12_d s11_d s10_d s9_d s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+  dis_d disr_d ben_d ts1_d ts2_d ts5_d lclk_d dout_d done_d]
+ [ps15 ps14 ps13 ps12 ps11 ps10 ps9 ps8 ps7 ps6 ps5 ps4 ps3 ps2 ps1 ps0
+  pdis pdisr pben pts1 pts2 pts5 plclk dout done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
