# ------------------------------------------------------------
# constraint.sdc   efuse_seq clock, ports and derates
# ------------------------------------------------------------

source /opt/signoff/sdc.tcl

# clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# electrical
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each output runs to an analog pin about 150 um away.
set_load 0.02 [all_outputs]

# ports
# TM, EN and PORN are static during a read and Q settles 10 ns before its
# capture edge, so 20 % of the period each way is a loose budget. EN and
# PORN clear the synchroniser asynchronously through their AND; the
# release of either is timed by the recovery check like any other input.
set port_budget [expr {0.2 * $clk_period}]
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay  {*}$outside -max $port_budget $inputs
set_input_delay  {*}$outside -min 0.0          $inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0          [all_outputs]
