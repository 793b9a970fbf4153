# Review table

Each finding of the design review (doc/design_review.rst) is listed with the
bench or run that shows its fix and its state in the circuits. Figures come
from the schematic (no layout exists yet). Those of the sign-off run of
2026-12-24 are in the README's results table; the others came from design-time
scratch benches that are not kept in the project, and say so.

| id | finding, in short | shown by | state |
|----|-------------------|----------|-------|
| R1 | select edges couple charge into a shorted fuse | read.ifuse_pk_ua at every corner (50 ps steps); column select scratch bench with 10 ps steps | select edges fixed: slew-limited drivers, gate edges 2.2 to 2.8 ns (scratch bench), the sequencer drops DIS 10 ns after the select edge and raises it 10 ns before the deselect edge; the row is still missed through latch kickback (notes/latch-kick-fuse-current.md) |
| R2 | latch clock too early for the 5k tap | tests/seq_tb.sv (latch clock 30 ns after every select edge); flip_5k | fixed in the sequencer |
| R3 | preamp gain lowest at ff_hot | preamp.gain at every corner, offset_sigma | fixed: gain 3.87 at ff_hot (sign-off run) |
| R4 | input pair in triode at ff_hot | preamp.vsd_pair_v at every corner | fixed: output common mode 0.20 to 0.23 V, pair VSD 0.226 V at ff_hot (sign-off run) |
| R5 | bursts arrive differential | disturb at every corner | built, row still missed (1.94 mV at ff_hot): sense-gate copy on BL, 17 replica drains on SENSE |
| R6 | one dummy biased unlike the column switch | flip rows | fixed: one dummy a tap, sensed at its drain |
| R7 | the input pair's well floats | read; LVS of the core once drawn | fixed in efuse_core (NWIN tied to VNW); LVS not yet run |
| R8 | no IREF still raises DONE | noiref at every corner; seq_tb stuck-latch cases | fixed: two check reads gate DONE |
| R9 | power-up with EN high | seq_tb power-up case | handled: EN low is the only reset, stated in the datasheet (not yet written) |
| R10 | CI time of the flip rows | CI run time in the README | fixed: three taps in one transient, 8 steps from a settled bias; the read and the 120 flip samples took 29 minutes of the 42-minute run on 7 cores |
| R11 | preamp output pole at 30 ns | preamp.tau_ns; flip rows | fixed: 2.3 to 2.6 ns (sign-off run); the BL side's own settling through the pair's 1 pF input is open (notes/flip-5k-settling.md) |
| R12 | flip_1k at the worst corner | flip_1k at ff_hot | met: -11.6 % at ff_hot, 3 sigma of 40 samples (sign-off run) |
| S1 | bisection redraws mismatch | flip: fuses stepped with alter, one run a sample | fixed; a repeated resistance gave the same decision node voltages (notes/flip-repeat.md) |
| S2 | offset bench unable to reach the extracted core | offset: V(BL) against V(SENSE) at the core's ports | fixed in the bench; SENSE must carry a label in the layout (pending with the drawn core) |
| S3 | disturbance at one tap only | disturb: taps 1k, 2k, 5k with 500 ohm, 10 kohm and tap-valued fuses | fixed in the bench |
