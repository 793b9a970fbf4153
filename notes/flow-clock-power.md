# Sequencer power and its clock tree

**Seen.** The flow's routed netlist of efuse_seq, run alone on the kit's
standard-cell transistors at tt for one row's read with 20 fF on each output,
drew 184 uA on average (a scratch bench of the gate-level netlist, one run of
57 CPU-minutes). With the analog blocks' 92.7 uA that is about 277 uA for the
whole IP, above the 250 uA of supply_current.

**Cause, in part.** The stock clock tree built 16 sg13g2_buf_8 leaves and four
more buf_8 for 76 flip-flops, and the flip-flops' own clock power is the
largest share. OpenROAD's report_power on the routed design at typical, with
an input activity of 0.05: 437 uW in all, 116 uW of it in the clock tree and
251 uW in the flip-flops.

**Fix, in part.** CTS_BUF_LIST = sg13g2_buf_2: the same report gives 375 uW,
55 uW in the tree; route violations 0, setup slack 5.15 ns and hold slack
0.11 ns at the slow and fast corners (flow/run). The selects were then
rebuilt from one rising-edge one-hot column, gated by a single window pair
that is timed on both edges, so the 16 falling-edge copies of the selects are
gone: 62 flip-flops instead of 76, the same edges (tests/seq_tb.sv, the logic
bench, benches/timing.spice unchanged), and 209 uW in the same report, route
violations 0, setup slack 4.44 ns, hold slack 0.11 ns. The same transistor
run on that netlist (buf_2 tree, 62 flip-flops) drew 115.9 uA, with the select,
latch clock and tap edges at the times of the first run (one run of 55
CPU-minutes), so the whole IP would draw about 209 uA. The sequencer's share
stays out of read.idd_avg_ua: the gate-level netlist beside the analog path
took over an hour of CPU for one row in the read bench.

**In the read bench.** The read bench is now a command bench
(benches/read.tcl). At every corner it runs the read deck with the RTL
sequencer in Icarus and meters the analog blocks (vdd) and the pin drivers
with the analog pins' charge (vdig); at tt it also runs the routed sequencer
on the kit's transistors through the same first read, in its own run
(benches/read_gates.sp), with each output into an sg13g2_buf_1 like the
rig's drivers and Q from a source that gives the latch's answers. That run
reads the row out of DOUT (gate_errors, own row sequencer_gates) and prints
idd_seq_ua; idd_avg_ua is the sum of the three. In the clean-clone run of 16ff53b: 92.71 uA
analog, 0.56 uA drivers, 120.34 uA sequencer, 213.60 uA in all, the row read
right out of DOUT, the first latch clock 0.66 ns after the Q source expects
it. The sequencer draws 4 uA more than in the run above, which had 20 fF
loads and Q held low. Its run took 18 minutes of one core in that run. The
deck alone takes KLU, trapezoidal integration and reltol 1e-3 (scratch runs
of the same netlist: 115.92 uA at reltol 1e-4 against 115.99 uA at 1e-3,
and less than half the time); at reltol 1e-4 with the default solver and
gear the same row took 55 CPU-minutes.
