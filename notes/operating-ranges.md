# Operating ranges of IREF and of the sequencer's clock

**Runs.** Commit 959fb33, 2026-12-26, `make rtl layout lef`, then in four
copies of the tree `signoff sim signoff/efuse.toml BENCH --corner C` (-j 3
at most): row at tt, ss_cold and ff_hot; flip and offset at ff_hot (40
samples); latency at ss_cold; disturb at ff_hot; noiref at tt.

- IREF variants: every `.param iref_ua=10` in benches/*.sp, benches/*.spice
  and benches/model/*.spice set to 9.0 or 10.5.
- Clock variants (45 MHz, T = 22.222 ns; 60 MHz, T = 16.667 ns): the edges of
  benches/timing.spice scaled to T (each a multiple of T/2; tests/seq_timing.sv
  run with those half periods gives the same edges), vclk in
  benches/read_rig.spice set to period T, high for T/2, 100 ps edges; the
  benches' own instants counted in 20 ns clocks scaled by T/20 ns (read.sp's
  EN and TM sources, windows and bit sampling; noiref.sp's EN source and
  window; latency.sp's t_first, stop and windows), and t_first of flip,
  offset and disturb set to -T/2 (the discharge's release). rtl/efuse_seq.sv
  unchanged.
- noiref runs with no IREF, so its deck is the nominal one in the IREF
  variants: it was run at 9.0 uA only.

Every row run was met. The row bench's errors are read_typ (tt) and
read_all; its ifuse_pk_ua is fuse_current_peak.

| variant | bench, corner | figures (limit) |
|---|---|---|
| IREF 9.0 uA | row tt / ss_cold / ff_hot | errors 0, 0, 0 (0); ifuse_pk 15.91, 15.40, 15.97 uA (20) |
| | flip ff_hot | flip_1k -11.28 %, flip_2k -6.55 %, flip_5k -5.00 % (+-20) |
| | offset ff_hot | offset_sigma 0.415 mV (0.7); offset_window -0.23 mV (+-5) |
| | latency ss_cold | latch_time 34.50 ns (40) |
| | disturb ff_hot | disturbance 0.146 mV (1); disturb_bits 0 (0) |
| | noiref tt | 0 (0) |
| IREF 10.5 uA | row tt / ss_cold / ff_hot | errors 0, 0, 0; ifuse_pk 18.54, 17.87, 18.62 uA |
| | flip ff_hot | -9.30 %, -5.60 %, -4.43 % |
| | offset ff_hot | 0.366 mV; -0.23 mV |
| | latency ss_cold | 34.46 ns |
| | disturb ff_hot | 0.146 mV; 0 |
| clock 45 MHz | row tt / ss_cold / ff_hot | errors 0, 0, 0; ifuse_pk 17.66, 17.06, 17.74 uA |
| | flip ff_hot | -9.88 %, -5.49 %, -4.21 % |
| | offset ff_hot | 0.374 mV; -0.23 mV |
| | latency ss_cold | 37.80 ns |
| | disturb ff_hot | 0.146 mV; 0 |
| | noiref tt | 0 |
| clock 60 MHz | row tt / ss_cold / ff_hot | errors 0, 0, 0; ifuse_pk 17.67, 17.06, 17.74 uA |
| | flip ff_hot | -10.75 %, -6.57 %, -5.91 % |
| | offset ff_hot | 0.402 mV; -0.23 mV |
| | latency ss_cold | 29.51 ns |
| | disturb ff_hot | 0.146 mV; 0 |
| | noiref tt | 0 |

**Ranges.** IREF 9.0 to 10.5 uA and clock 45 to 60 MHz, each end the
farthest point run, not a point where a row fails. The rows nearest their
limits there: at 10.5 uA fuse_current_peak at ff_hot (18.62 of 20 uA, which
grows 1.77 uA per uA of IREF between the two runs, so some 11.3 uA would
reach 20); at 45 MHz latch_time at ss_cold (37.80 of 40 ns; it follows the
latch clock's edge at 1.5 T, so some 42 MHz would reach 40 ns); at 9.0 uA
and at 60 MHz flip_1k at ff_hot (-11.28 and -10.75 % of 20). The two
estimates are extrapolations, not runs. At 60 MHz the sequencer's 16 settle
cycles are 267 ns, under the mirror's 300 ns, and the row still reads right.

**Not run in the variants:** supply_current and sequencer_gates (the routed
sequencer at tt), the model rows (model_1k, 2k, 5k, model_centre_2k),
enable_low_leak, the logic and flow rows, the power-up rows, rbb, the
preamplifier's rows, and flip, offset and disturbance at tt and ss_cold.

**Circuit.** The runs are of 959fb33, before the 8 x 8 um MIM on BL
(notes/macro-bl-load.md), which moved the nominal 5k flip at tt from -3.1 to
-0.6 %; the flip figures above are of the macro without it. The variants
were not run again on the macro with the MIM.

**Benches' own instants.** flip, offset and disturb start at t_first =
-10 ns and read, noiref and latency hold instants counted in 20 ns clocks;
benches/timing.spice alone does not carry a clock change to them, which is
why the clock variants edited them too.
