.. ------------------------------------------------------------
.. design_review.rst   faults found in the plan and their fixes
.. ------------------------------------------------------------

Design review
=============

The plan was reviewed twice by reading, before circuits existed, by reviewers
who had no part in it, and the first cut and the drawn core once each. Each finding below is a concrete failing case worked
through the plan. Severity is high where a locked row would fail, medium where
its margin would be lost, and low otherwise. The state of each fix in the
circuits is tracked in the review table of doc/review.md.

First review
------------

The table lists the first round's findings.

==== ======== =========================================================== ================================================================ ==============================
id   severity failing case                                                fix                                                              covered by
==== ======== =========================================================== ================================================================ ==============================
R1   high     50-100 ps select edges couple 35-90 uA into a 0 ohm fuse    slew-limited select drivers (>= 1.5 ns), DIS overlaps both edges read.ifuse_pk_ua, every corner
R2   high     latch clock 10 ns after select: 5k tap 80 % settled         latch clock 30 ns after the select edge                          seq_tb, flip_5k
R3   high     preamp gain falls 2x to ff_hot, offset sigma 0.78 mV        gain >= 3.3 at ff_hot, latch sigma <= 1.0 mV, 4 instances a side preamp.gain, offset_sigma
R4   medium   output common mode 0.4 V puts the pair in triode at ff_hot  output common mode 0.2 V, pair VSD >= 0.13 V                      preamp.vsd_pair_v
R5   high     bursts arrive differential, 1-2 mV                          BL through a sense-gate copy, replica junctions on SENSE         disturb, every corner
R6   medium   one dummy at the ladder foot biased unlike the column       one dummy a tap, sensed at its drain                             flip rows
              switch
R7   high     NWIN in no port list: the pair's well floats                efuse_core ties NWIN to VNW                                      read, LVS of the core
R8   high     no IREF: all bits alike and DONE still rises                two check reads, DONE withheld unless both pass                  noiref, seq_tb
R9   medium   power-up with EN high leaves the sequencer in a random      EN low is the only reset and must be low while VDD ramps         seq_tb
              state
R10  medium   3,600 restarted transients for the flip rows                three taps in one transient, 8 bisection steps                   CI run time
R11  medium   preamp output pole leaves 3-11 % of the step at 30 ns       output tau <= 4 ns at ss_cold                                    preamp.tau_ns, flip rows
R12  high     flip_1k budgeted at typical, 19 % at ff_hot                 budget at the worst corner, aim 3 sigma + bias <= 15 %           flip_1k at ff_hot
==== ======== =========================================================== ================================================================ ==============================

Second review
-------------

The second round's cases held for the plan as it then stood. The table lists
them.

==== ======== =========================================================== ================================================================ ==============================
id   severity failing case                                                fix                                                              covered by
==== ======== =========================================================== ================================================================ ==============================
S1   high     a bisection that resets the circuit redraws mismatch at     fuse resistors stepped with alter, which keeps the sample        flip, repeat check in notes
              each step: a true 7.5 % sigma reads as 4.9 %
S2   high     the offset bench drives internal preamp inputs, so on the   offset taken at the core's ports, BL against the SENSE net       offset
              extracted core it would simulate schematic devices
S3   medium   disturbance at the 2k tap only; a mode 10 read of an        every tap, with 500 ohm, 10 kohm and tap-valued fuses            disturb
              intact fuse sees 2.5 mV of input mismatch
==== ======== =========================================================== ================================================================ ==============================

Review of the first cut
-----------------------

The first whole read path (schematic, sequencer in the loop) was reviewed by
reading its netlists and benches and by simulating its latch clock edges and
disturbance paths one corner at a time with 10 ps steps. The table lists what
was found.

==== ======== =========================================================== ================================================================ ==============================
id   severity failing case                                                fix                                                              covered by
==== ======== =========================================================== ================================================================ ==============================
R13  high     latch clock edges reach the fuse: +24.6 uA after LCLK       latch reset only once the column is deselected (four cycles a    read.ifuse_pk_ua, every corner
              rises, -41.9 uA after it falls, 0 ohm fuse, ff_hot          fuse); 10 kohm rppd between each preamp input and its gate
R14  high     disturbance 1.94 mV at ff_hot, mostly through the mirror's  rppd degeneration of the mirror's PMOS outputs; the burst stays   disturb, every corner; rbb
              wells and the input pair's well                             at every tie
R15  high     5k tap settles unlike BL: +9 to +13 % flip bias             reference side discharged like BL (DISR), BL's wire load matched  flip rows, nominal error per tap
                                                                          by a MIM on FORCE
R16  medium   flip, latency and disturb benches time LCLK apart from the  one timing include written from the sequencer; latency from      latch_time; test-generated
              sequencer; latency timed after the select drivers           the select edge at the column select's input
R17  high     the offset search cannot fail: a stuck latch reads sigma 0  both window ends checked first, a failing figure otherwise        offset_window, planted fault
R18  high     BL sensed at the core: the route's resistance adds to the   BLS taken at the column select's common drain through an         flip_1k
              fuse, -1.1 points of flip_1k a 10 ohm                       always-on gate; routes as estimated R and C
R19  medium   BL's wire load to VSS, SENSE's and BLS's to SUB             every wire load to SUB                                           disturb
R20  medium   flip decisions at 100 ps read 0.6 to 1.3 points low         10 ps reference runs at each corner against the bench's step     flip rows; note flip-step-size
R21  medium   benches probe unlabelled inner nets and repeat the rig      SENSE, FORCE, OUTP, OUTN labelled in the layout; one rig include every bench on the extracted core
==== ======== =========================================================== ================================================================ ==============================

Review of the drawn core
------------------------

The landed design with every row built (core drawn and extracted, model,
logic, flow, datasheet) was reviewed from a fresh clone: CI run whole, the
main job run as a new user would run it, and netlists and waveforms read with
single benches at one corner on the extracted core. The table lists what was
found.

==== ======== =========================================================== ================================================================ ==============================
id   severity failing case                                                fix                                                              covered by
==== ======== =========================================================== ================================================================ ==============================
R22  high     the disturbance row fails on a fixed 500 ohm fuse, where    the figure is the shift of the decision threshold under the      disturbance, every corner;
              the burst modulates the signal and no bit can change        burst, bisected at each tap; fixed-fuse reads as their own row   disturb_bits
R23  high     the latch's evaluation halves the preamplifier's output     a second stage (amp2) takes the kick; the preamplifier's input   offset_sigma,
              before the decision and kicks the fuse through BLS          resistors dropped                                                fuse_current_peak, flip rows
R24  medium   offset sigma 0.62 mV from 40 samples, inside its own        design to 0.55 mV; 200 samples at the worst corner recorded      offset_sigma; note
              scatter against 0.7 mV                                                                                                       offset-sigma-200 
R25  medium   the mirror is not cascoded: BL's swing reaches PM and       cascodes over the degenerated units, biased from IREF            flip rows, read_all;
              FORCE through the outputs' Cgd                                                                                               note mirror-cascode
R26  medium   SENSE runs beside VNW for 52 um, BLS does not: the n-well   SENSE and BLS routed as a pair of equal length between VSS       extraction; disturbance;
              burst reaches the reference input alone                     shields                                                          note sense-bls-routing
R27  medium   make read fails on a fresh clone (no GDS built) and runs    make read builds the layout and reads the three modes alone;     make read in a fresh clone
              the routed sequencer for 20 minutes                         the whole IP's supply is make supply
R28  medium   CI took 198 CPU-minutes, over a 2-core machine's 180        searches skip gmin stepping and bisect the middle half of their  CI time in the README;
                                                                          window first, on the same grid; the offset window's ends         note ci-time
                                                                          checked only where the bisection leaves them open
==== ======== =========================================================== ================================================================ ==============================
