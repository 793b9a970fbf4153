# Pegmar eFuse read path

Pegmar reads the repair and ID fuse bank of a processor on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, 0 to 105 C). For each fuse of a 16-fuse row it
decides intact (0) or blown (1), and it gives the production tester two
margin-read modes. It comes as a hard macro, efuse_analog, which holds the
whole analog read path, and a SystemVerilog sequencer, efuse_seq, which the
chip's digital flow builds beside it.

**The macro.** efuse_analog is 236.12 x 194.44 um (45910 um2), drawn by
script (layout/efuse_macro.py places the core, the column select and the
power-on reset, each drawn by its own script, and draws the BL and BLS routes,
the supply columns, a MIM on BL and a substrate guard ring). Its pins lie on
its outline:

| edge | pins | layer |
|------|------|-------|
| bottom | F0 to F15, the fuses | Metal3 |
| left | S0 to S15, DIS (column selects and discharge), BEN, IREF | Metal2 |
| top | VDD, VNW, SUB, VSS (1 um columns); TS1, TS2, TS5, DISR | Metal3 |
| right | LCLK, Q, QB; PORN, the power-on reset for the sequencer | Metal2 |

Its views: the GDS (`make layout`, build/gds/efuse_analog.gds), the LEF
abstract lef/efuse_analog.lef (`make lef`, written by Magic from the GDS and
judged by signoff's lef check), the schematic blocks/efuse_analog.spice with
its blocks, the extracted netlist on which every read-path row is signed
off, and a real-number model of the read path (rtl/efuse_model.sv). A
power-on reset inside the macro holds the sequencer through PORN until VDD is
up, so EN may be high through power-up. The picture is
doc/efuse_analog_layout.png; the datasheet is doc/datasheet.md.

**The read path.** A cascoded PMOS mirror with rppd source degeneration
forces 15 uA into the selected fuse and into an rppd reference ladder. A
PMOS-input preamplifier compares the two, a second gain stage (amp2) follows
it, and a StrongARM latch decides 30 ns after each select edge. amp2 takes
the latch's evaluation kick, so that it reaches neither the preamplifier's
outputs nor the fuse. The input pair of the preamplifier sits in its own n-well held at
reverse body bias, which lowers its gmb/gm (0.140 against 0.188 with the
well at the pair's sources, rbb bench at tt in the run of section 2); the
substrate and well bursts reach the decision mostly through capacitance,
which the bias does not weaken, so the measured benefit is small (the rbb
stretch row, missed). The row's bits shift out serially, fuse 0 first,
followed by a done flag. A real-number SystemVerilog model of the read path
serves chip simulations, with parameters taken from block benches on the
extracted macro at each corner.

## 1. Block diagram

```
 efuse_analog (hard macro) ───────────────────────────────────────────────────────┐
 IREF 10 uA ──► efuse_core (drawn) ────────────────────────────────────────────┐  │
               mirror ─ IOF 15 uA ─────────────────────► BL ─┐                   │  │
                      ─ IOR 15 uA ─► FORCE ─► force gate ─► dummy switch ─► tap 1k/2k/5k (rppd)
                                     FORCE ◄─ discharge replica (DISR), MIM load as BL's
                                                   sense gate ─► SENSE          │  │
               preamp (pair in own well NWIN = VNW)                             │  │
                      INP = BLS, INN = SENSE ─► OUTP, OUTN                      │  │
               amp2 (PMOS pair, rppd loads) ─► LINP, LINN                       │  │
               latch (StrongARM, NOR SR) ─► Q ──────────────────────────────────┼──┼─► efuse_seq
 colsel16 (drawn): BL ─► 16 NMOS switches ─► F0..F15 (fuses to VSS); DIS ─► VSS │  │
           BL ─► always-on gate ─► BLS (Kelvin sense at the common drain)       │  │
 BL, BLS routed side by side from the column select to the core, BLS shielded;  │  │
 a MIM on BL matches its load to the reference side's                           │  │
 por (drawn): self-biased power-on reset ─► PORN ───────────────────────────────┼──┼─► efuse_seq
 CLK, EN, TM1:0 ─► efuse_seq (SystemVerilog; reset by EN low or PORN low)
                   ─► S15:0, DIS, DISR, BEN, TS1/2/5, LCLK; DOUT, DONE
```

Q is 1 when V(BLS) is above V(SENSE), that is when the fuse is above the tap.
The table gives the modes.

| mode (TM1 TM0) | tap     | use                                    |
|----------------|---------|----------------------------------------|
| 00 (and 11)    | 2 kohm  | normal read                            |
| 01             | 1 kohm  | margin read: every intact fuse reads 0 |
| 10             | 5 kohm  | margin read: every blown fuse reads 1  |

A fuse takes four clock cycles (80 ns at 50 MHz). The select edge is at 0,
DIS and DISR fall at 10 ns, LCLK rises at 30 ns, the bit is captured at 40 ns
when DIS and DISR rise, the column is deselected at 50 ns and the latch is
reset at 70 ns, once DIS holds BL. benches/timing.spice holds these edges; it
is written from the sequencer by tests/seq_timing.sv, and every bench that does
not run the sequencer itself takes its edges from it.

## 2. Results

Every figure below was made by the clean-clone run of `.ci/run` on
2026-12-26 (commit 73cd58c, `signoff run` on every configuration in
signoff/, empty HOME), unless the row says otherwise. The whole run took
52 minutes of wall time on 8 cores (beside a stray job of two cores for
its first 10 minutes),
and 262 CPU-minutes (user and system time of `/usr/bin/time`), over the
180 CPU-minutes that the project keeps for a 2-core machine: the read
path's rows cost more on the macro than on the core, and the power-up bench
and its fault are new (notes/ci-time.md). The run of bd97ded before it took
270 CPU-minutes beside other jobs, with the same figures.
The corners are tt (1.2 V, 25 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V,
105 C). Flip and offset rows are over 40 fixed-seed mismatch samples a
corner, and the worst corner is given.

In efuse.toml the whole analog read path is one extracted cell, the macro
efuse_analog (core, column select, power-on reset, the BL and BLS routes and
the MIM on BL, capacitance only), so every read-path row is measured as
drawn; signoff's own table says "on the schematic" for the plain decks' rows
all the same, since the kit's standard cells that drive the pins in the
benches are schematics. The preamplifier's own rows (gain, headroom, noise)
and rbb use block schematics. The model rows compare the model with the
transistors (extracted macro) at each corner. macro.toml, core.toml,
colsel16.toml and por.toml hold each drawn cell alone.

| row | limit | figure | worst corner | view | state |
|-----|-------|--------|--------------|------|-------|
| read_typ: wrong bits, modes 00, 01, 10 | 0 | 0 | tt | extracted macro, RTL sequencer | met |
| read_all: wrong bits, every corner | 0 | 0 | all | extracted macro, RTL sequencer | met |
| fuse_current_peak | 20 uA | 17.74 uA (tt 17.66, ss_cold 17.06) | ff_hot | extracted macro | met |
| supply_current, whole IP | 250 uA | 242.9 uA (macro 119.6, pin drivers 1.1, sequencer 122.2) | tt | extracted macro; routed sequencer on the kit's transistors | met |
| flip_1k, 3 sigma about the mean | +-20 % | -9.4 % (tt -7.6, ss_cold -7.5) | ff_hot | extracted macro | met |
| flip_2k, 3 sigma about the mean | +-20 % | -5.1 % (tt -4.5, ss_cold -4.8) | ff_hot | extracted macro | met |
| flip_5k, 3 sigma about the mean | +-20 % | -4.2 % (tt -2.7, ff_hot -3.2) | ss_cold | extracted macro | met |
| offset_sigma | 0.7 mV | 0.38 mV (tt 0.32, ss_cold 0.33) | ff_hot | extracted macro | met |
| latch_time, 10 kohm fuse, from the select edge at the column select | 40 ns | 34.48 ns | ss_cold | extracted macro | met |
| disturbance, the shift of the decision threshold under the bursts | 1 mV | 0.106 mV (ss_cold 0.079, ff_hot 0.079) | tt | extracted macro | met |
| enable_low_leak | 50 nA | 0.0008 nA | ff_hot | extracted macro | met |
| model_1k, model_2k, model_5k: model against transistors | +-5 % | -0.40 %, -0.40 %, -3.24 % | tt | model against extracted macro | met |
| logic_bench: failed checks | 0 | 0 | none | logic, Icarus | met |
| logic_reset: unknown outputs | 0 | 0 | none | logic, Icarus | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 4.74 ns, 0.097 ns | slow and fast | routed logic | met |
| rbb_benefit (stretch) | 3 dB | +0.53 dB | tt | block schematics | missed, gates nothing |
| offset_window: nominal offset inside the checked window (own row) | +-5 mV | -0.23 mV (ff_hot -0.08) | tt, ss_cold | extracted macro | met |
| disturb_bits: reads of 500 ohm and 10 kohm fuses changed by the worst burst (own row) | 0 | 0 | all | extracted macro | met |
| noiref: DONE with no IREF (own row) | 0 | 0 | all | extracted macro, RTL sequencer | met |
| sequencer_gates: wrong bits out of the routed sequencer on transistors (own row) | 0 | 0 | tt | routed sequencer on the kit's transistors | met |
| model_centre_2k: model's nominal flip against the tap (own row) | +-5 % | -1.21 % | ff_hot | model | met |
| preamp_gain (own row) | 3.3 | 3.88 | ff_hot | schematic | met |
| preamp_headroom, pair VSD (own row) | 0.13 V | 0.223 V | ff_hot | schematic | met |
| preamp noise, input-referred rms (estimate from .noise) | none | 82 uV | tt | schematic | printed |
| powerup_release: VDD at PORN's release, 1 ms ramp (own row) | 0.8 to 1.0 V | 0.934 V (tt 0.870, ff_hot 0.883) | ss_cold | extracted macro, pins in the sequencer's reset state | met |
| powerup_startup: power-ups with PORN not released once between 0.8 V and the end (own row) | 0 | 0 | all | extracted macro | met |
| powerup_read: DONE early or missing and wrong bits after a 1 ms and a 1 us ramp with EN high (own row) | 0 | 0 | all | extracted macro, RTL sequencer | met |
| macro_read: the macro alone reads 500 ohm and 10 kohm at each tap (macro.toml) | 0 | 0 | all | extracted macro | met |
| macro DRC, LVS, extraction, LEF, rebuilt LEF (macro.toml) | clean | clean, LVS match (318 devices, 47 ports), 45910 um2, LEF checks pass, committed LEF equal to the one built | | layout | met |
| core_read: the core alone (core.toml) | 0 | 0 | all | extracted core | met |
| core DRC, LVS, extraction (core.toml) | clean | clean, LVS match, 28929 um2 | | layout | met |
| ron_max: column select's worst on-resistance (colsel16.toml, own limit) | 200 ohm | 164.6 ohm (tt 123.8, ff_hot 124.0) | ss_cold | extracted column select | met |
| ioff_max: column select's worst off leakage, BL at VDD - 0.3 V (colsel16.toml, own limit) | 2 nA | 21.5 nA (tt 0.14, ss_cold 0.001) | ff_hot | extracted column select | missed, on signoff/pending |
| column select DRC, LVS, extraction | clean | clean, LVS match, 2855 um2 | | layout | met |
| por_release, por_fall, por_iq, por_startup (por.toml) | 0.8 to 1.0 V, 0.6 V, 1 uA, 0 | release 0.870, 0.934, 0.883 V; fall 0.830, 0.894, 0.839 V; 0.23, 0.14, 0.61 uA; 0 failed start-ups (tt, ss_cold, ff_hot) | | extracted power-on reset | met |
| power-on reset DRC, LVS, extraction | clean | clean, LVS match, 4754 um2 | | layout | met |

doc/datasheet.md and its plots were generated from the same run by
`make datasheet RUN=...` (doc/datasheet.py, doc/plots.py).

The five planted faults were caught in that run: discharge_inverted (the
column select's DIS switch driven from the wrong driver stage, in schematic
and layout) by offset_window, column_switch_small (every column switch drawn
at the DIS switch's size, in schematic and layout) by model_centre_2k,
latch_reset_at_deselect (the latch clock lowered on the deselect edge) by
logic_bench, porn_not_wired (the power-on reset left out of the sequencer's
reset) by powerup_read, and preamp_inputs_swapped (BLS and SENSE joined to
the wrong preamplifier inputs in the layout) by LVS of the core.

**The power-on reset.** PORN releases between 0.87 and 0.93 V on a 1 ms ramp
(por.toml, the block alone: 0.870, 0.934, 0.883 V at tt, ss_cold, ff_hot; the
power-up bench on the macro gives the same within 0.1 mV), falls again 40 to
44 mV lower (0.830, 0.894, 0.839 V), draws 0.23, 0.14 and 0.61 uA, and after
a 1 us ramp holds the sequencer a further 1.7, 3.8 and 0.04 us while its
reference settles (PORN then rises at the full supply). Its reference is
self-biased; started from zero current it comes up at every corner
(por_startup, powerup_startup). With EN high from the start of a 1 ms ramp,
then off for 10 us and a 1 us ramp, the sequencer on the extracted macro
reads 1001110100101011 after each release at every corner, and DONE never
rises before the release or on a partial row (powerup_read). The
power-up bench runs the clock in bursts from 1 us before each release,
which a first run without the sequencer finds: every clock edge is a time
step of the whole macro, and the logic bench shows the sequencer held while
clocked. Outside the three corners, at ss 105 C and ff 0 C, it released at
0.949 and 0.796 V (schematic, hand runs, notes/por-design.md); over 40
mismatch samples at tt its release was 0.864 V with a sigma of 14.9 mV.

**The column select, drawn.** Its on-resistance is at most 164.6 ohm
(ss_cold). Its off leakage with BL at VDD - 0.3 V is 21.5 nA a switch at
ff_hot against the 2 nA the architecture budgeted with no voltage across an
off switch; the 6u/0.13u switch, matched to the ladder's dummy switches,
leaks that much at 105 C, longer channels leak more in the kit's model and
two in series break the 200 ohm: the row stays on signoff/pending, and the
reads' flip rows simulate its effect (notes/colsel-off-leakage.md).
Drawn, its gate wires were lighter than estimated, and its drivers' second
stages were lengthened to keep the select edges at 1.5 ns or more at ff_hot
(notes/colsel-drawn-gate-edges.md). BL drawn was about 100 fF lighter than
the load the reference side was sized on; an 8 x 8 um MIM on BL in the macro
brings the nominal flips back within 2 % (notes/macro-bl-load.md).

The nominal flip error (samples 0) of each tap on the extracted macro, from
design-time runs of the flip bench (`signoff sim signoff/efuse.toml flip
--corner C --samples 0`, 2026-12-26, on the macro of commit 1706291, whose
circuits the run above has), not from the CI run, which runs the mismatch
samples only. The bisection's grid is 1.25 % of the tap.

| corner | 1k tap | 2k tap | 5k tap |
|--------|--------|--------|--------|
| tt      | -0.6 % | -0.6 % | -0.6 % |
| ss_cold | -0.6 % | -0.6 % | -0.6 % |
| ff_hot  | -1.9 % | -0.6 % | -0.6 % |

**Operating ranges.** Every row run held at IREF 9.0 and 10.5 uA and with
the clock at 45 and 60 MHz (runs of 959fb33, before the MIM on BL: the row
bench at every corner, flip, offset and disturbance at ff_hot, latency at
ss_cold, noiref at tt; notes/operating-ranges.md lists the rows not run).
Each end is the farthest point run, not where a row fails: nearest their
limits were fuse_current_peak at 10.5 uA (18.62 of 20 uA at ff_hot) and
latch_time at 45 MHz (37.80 of 40 ns at ss_cold).

The supply current covers the whole IP at tt. The read bench meters the
macro (vdd, with the power-on reset's 0.23 uA) and the pin drivers with the
analog pins' charge (vdig) in the read with the RTL sequencer, and runs the
flow's routed sequencer on the kit's standard-cell transistors through the
same first read in its own run (benches/read_gates.sp), which reads the row
out of DOUT right (sequencer_gates) and draws 122.2 uA; the IP draws
242.9 uA, 3 % under the limit. The drivers drew 1.1 uA against 0.6 uA with
the schematic column select: the drawn select lines and their route to the
macro's edge load them. The two runs use ideal sources, so the sequencer's
clock-edge current on a VDD shared with the analog blocks is in no bench;
the datasheet asks for a low-impedance VDD at the IP.

The rbb bench instantiates the column select's schematic, which efuse.toml
no longer lists once the macro is the one listed cell: its deck includes it
now (the clean-clone run of bd97ded could not measure the row; this one
did, +0.53 dB against +0.14 dB with the column select's estimated loads).

signoff/pending, which CI prints, holds the rbb stretch row (+0.53 dB
against 3 dB: the bursts reach the decision mostly through capacitance, and
the body effect alone could give at most 2.5 dB at tt) and the column
select's off leakage (21.5 nA against the project's own 2 nA), and the CI
run's CPU time (262 against about 180 CPU-minutes). The finding
done_at_power_up is closed. efuse, macro, core and por end SIGNOFF PASS;
colsel16 ends SIGNOFF OPEN, its one miss on the pending list; only SIGNOFF
PASS is signed off.

## 3. Tools

The project needs these tools, all present on the build machine:

| tool | use |
|------|-----|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, SIGNOFF OPEN means every failure is on signoff/pending |
| ngspice 45 with d_cosim (ivlng) | every bench |
| Icarus Verilog 13 | the sequencer in the read bench, its directed test, the logic bench, the reset test, the real-number model and the timing include's generator |
| KLayout 0.30 with IHP's PCells | the layout scripts of the core, the column select, the power-on reset and the macro; the klayout Python module for the own rule script |
| Magic 8.3 | the macro's LEF abstract from its GDS (`make lef`) |
| Tcl 8.6 | the read, power-up, model and logic command benches, the column-select generator, the routed netlist's SPICE writer |
| Python 3.11 | the own rule script, the datasheet generator |
| OpenROAD-flow-scripts (FLOW_HOME) with OpenROAD and Yosys | the sequencer through the kit's stock flow |
| IHP SG13G2 under PDK_ROOT | device models, PCells and standard cells |
| ImageMagick (magick) | the datasheet's plots (`make datasheet` only, not CI) |

## 4. Commands

The main job reads the fuse row at the typical corner and prints the 16 bits
of each mode:

    make read

It builds the sequencer and the macro's layout, then runs the read path with
the RTL sequencer through signoff's bench row (the read bench's first run, on
the extracted macro). It exits non-zero when a bit, or DONE, is wrong, after printing the bits. In
the fresh clone of the run of section 2, after that run, with an empty HOME
(2026-12-26), it took 9.4 CPU-minutes of one core (user and system time of
`/usr/bin/time`) and 9.5 minutes of wall time, and printed
1001110100101011 in each mode; on the extracted core with the schematic
column select it had taken 6.6 CPU-minutes. `make layout` writes the GDS of the core, the column select,
the power-on reset and the macro to build/gds/, and `make lef` the macro's
LEF to build/lef/ (the committed lef/efuse_analog.lef must equal it:
signoff's rebuilt check).

The whole IP's supply at tt adds the flow's routed sequencer on the kit's
transistors through the first read, and prints that run's row as read out
of DOUT and the three supply currents:

    make supply

It was last run by itself at commit 98af2c7, before the macro (23
CPU-minutes with the flow's build: the same row from DOUT, no gate error,
119.5, 0.6 and 122.2 uA in the analog blocks, pin drivers and sequencer);
the read bench of the run of section 2 makes the same two runs at tt.

The tests run with:

    make test

They hold the sequencer's directed test in Icarus, the same test on the
flow's routed netlist, checks that the generated column-select netlist and
timing include equal their generators' output, the known-answer tests of the
command benches', logic bench's and datasheet generator's parsers, the real-number model's own closed-form checks, and the
own rule script (LU.b and the wide-line spacing rules) with its test cases,
then the same script on the layouts of the core, the column select, the
power-on reset and the macro, each of which must count zero.
`make logic` runs the logic bench and the reset test around the model outside
signoff, `make flow` the sequencer through the stock flow into build/flow,
`make test-flow-netlist` the directed test on the routed netlist, `make gates`
writes that netlist as a SPICE subcircuit on the kit's cells
(build/seq_gates.spice, which the read bench runs at tt; `make all` builds
it), `make datasheet RUN=build/signoff` writes doc/datasheet.md and its
plots from a sign-off run, and `make kick` runs benches/kick.sp at ss_cold and
ff_hot and draws the plot of the latch's kick in notes/.

Continuous integration runs `.ci/run`, which builds everything (the
sequencer for d_cosim, the layout, and the sequencer through the stock flow
to its routed netlist on the kit's cells), runs `make test`, runs `signoff run` on every
configuration in signoff/ and prints signoff/pending.

## 5. Files

The table lists the project's folders.

| path | contents |
|------|----------|
| blocks/ | one SPICE subcircuit a block: mirror (cascoded), colsel16 (written by colsel16.tcl), ladder, preamp, amp2, latch, por (power-on reset), and the levels efuse_core and efuse_analog (the macro) |
| layout/efuse_core.py, colsel16.py, por.py | KLayout scripts drawing the core (one function a block), the column select and the power-on reset |
| layout/efuse_macro.py, efuse_analog_lef.tcl | the script that places the three into the macro and draws what joins them; the Magic script that writes its LEF |
| lef/efuse_analog.lef | the macro's LEF abstract, written by `make lef` |
| rtl/efuse_seq.sv | read sequencer and shift register |
| rtl/efuse_model.sv | real-number model of the read path, for chip simulations |
| flow/ | the sequencer through the kit's stock OpenROAD flow: configuration, constraints, run script, report reader |
| layout/rules.py | own measurement of LU.b and the wide-line spacing rules on a GDS |
| benches/ | ngspice benches, one a figure group; rig.spice (fuses, meters, drivers), sequence.spice and timing.spice (written by tests/seq_timing.sv) shared by them; kick.sp, a design deck used by no row |
| signoff/ | efuse.toml (kind models, every read-path row on the extracted macro), macro.toml, core.toml, colsel16.toml, por.toml (kind analog: each drawn cell alone, DRC, LVS, extraction and its own rows; the macro's LEF), the locked limits, and pending |
| benches/read.tcl, benches/powerup.tcl, benches/model/, benches/logic.tcl | the read, power-up, model and logic command benches; benches/figures.tcl holds their deck and figure helpers |
| tests/ | the sequencer's directed test, the logic bench and reset test, the timing generator, the parsers' and rule script's tests with their cases, the d_cosim smoke deck and the planted faults |
| doc/design_review.rst | faults found by review in the plan, the first cut and the drawn core, and their fixes |
| doc/review.md | the state of each review finding in the circuits |
| doc/datasheet.md | the datasheet, generated by doc/datasheet.py from a sign-off run, with plots from doc/plots.py |
| doc/efuse_analog_layout.png, doc/efuse_core_layout.png | the macro's and the core's layouts, drawn by their scripts |
| notes/ | design failures met, each with cause and fix; latch-kick-second-stage.png drawn by doc/kick_plot.py from benches/kick.sp (`make kick`) |
