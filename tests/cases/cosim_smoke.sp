* ------------------------------------------------------------
* cosim_smoke.sp   efuse_seq in ngspice through d_cosim
* ------------------------------------------------------------

* stimulus, 100 ps edges
vclk clk 0 pulse(0 1.2 0 100p 100p 9.9n 20n)
ven  en  0 pwl(0 0 25n 0 25.1n 1.2)
vporn porn 0 1.2
vtm1 tm1 0 0
vtm0 tm0 0 1.2
vq   q   0 pwl(0 0 455n 0 455.1n 1.2)

* analog to digital
ainputs [clk en porn tm1 tm0 q] [clk_logic en_logic porn_logic tm1_logic tm0_logic q_logic] input_bridge
.model input_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p

* sequencer
* ivlng maps the input vector onto the module's inputs and the output vector
* onto its outputs in declaration order, each bus most significant bit first:
* inputs clk en porn tm[1] tm[0] q, outputs s[15] .. s[0] dis disr ben ts1 ts2 ts5 lclk dout done.
* The output delay defaults to 1 ns; 100 ps matches the bridges.
asequencer [clk_logic en_logic porn_logic tm1_logic tm0_logic q_logic]
+ [s15_logic s14_logic s13_logic s12_logic s11_logic s10_logic s9_logic s8_logic
+  s7_logic s6_logic s5_logic s4_logic s3_logic s2_logic s1_logic s0_logic
+  dis_logic disr_logic ben_logic ts1_logic ts2_logic ts5_logic lclk_logic dout_logic done_logic]
+ sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["build/efuse_seq.vvp"] delay=100p

* digital to analog
aoutputs [s15_logic s0_logic dis_logic ben_logic ts1_logic ts2_logic ts5_logic
+ lclk_logic dout_logic done_logic] [s15 s0 dis ben ts1 ts2 ts5 lclk dout done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

* select 0 and done
.options noinit
.save v(ben) v(s0) v(lclk) v(done)
.tran 100p 2.4u
.meas tran ben_rise    when v(ben)=0.6  rise=1
.meas tran select_rise when v(s0)=0.6   rise=1
.meas tran select_fall when v(s0)=0.6   fall=1
.meas tran latch_rise  when v(lclk)=0.6 rise=3
.meas tran done_rise   when v(done)=0.6 rise=1

.end
