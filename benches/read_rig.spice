* ------------------------------------------------------------
* read_rig.spice   read path with the sequencer in the loop
* ------------------------------------------------------------
.include rig.spice

* clock: a digital oscillator, 50 MHz with 100 ps edges. Its edges stay
* in the event queue and reach the analog solver only through the outputs
* they change, so a sequencer held in reset through a slow power-up ramp
* costs no time steps.
vclkc pclkc 0 1
aclock pclkc clk_d clock
.model clock d_osc cntl_array=[0 2] freq_array=[50meg 50meg] duty_cycle=0.5 init_phase=0
+ rise_delay=100p fall_delay=100p

* sequencer in Icarus, reset by EN and by the macro's power-on reset PORN
* ivlng maps the vectors onto the module's ports in declaration order, buses
* most significant bit first.
ainputs [pen porn ptm1 ptm0 q] [en_d porn_d tm1_d tm0_d q_d] input_bridge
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
