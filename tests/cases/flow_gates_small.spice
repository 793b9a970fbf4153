* ------------------------------------------------------------
* seq_gates.spice   routed efuse_seq on the kit's cells
* ------------------------------------------------------------
* written by flow/gates.tcl from flow_gates_small.v and flow_gates_small.spef
.subckt efuse_seq_gates VDD VSS CLK EN PORN TM1 TM0 Q S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 DIS DISR BEN TS1 TS2 TS5 LCLK DOUT DONE
xclkbuf_0_clk n_net7 CLK VDD VSS sg13g2_buf_4
xbits_3___DFFE_PN0P_ n_bits_3_ n_net7 Q n_net7 VDD VSS sg13g2_dfrbpq_1
x_101_ S2 n_bits_3_ VDD VSS sg13g2_inv_1
xclkload0 nc_xclkload0_X n_net7 VDD VSS sg13g2_buf_1

* routed net capacitance
cn_net7 n_net7 VSS 0.0125p
cn_bits_3_ n_bits_3_ VSS 0.00175p
cS2 S2 VSS 0.0018p
.ends efuse_seq_gates
