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
2026-12-26 (commit cd297dc, `signoff run` on signoff/core.toml and
signoff/efuse.toml, empty HOME), unless the row says otherwise. The whole
run took 29 minutes of wall time on 8 cores and 156 CPU-minutes
(user and system time of `/usr/bin/time`), under the 180 CPU-minutes that
the project keeps for a 2-core machine. The review of the drawn core
measured 198 CPU-minutes, and the clean-clone run of bb02b85 206, with amp2,
the cascoded mirror and the disturbance search in; the searches that bisect
a window about the expected flip first, on the same grid, took it down
(notes/ci-time.md). The corners are tt (1.2 V, 25 C), ss_cold (1.08 V, 0 C)
and ff_hot (1.32 V, 105 C). Flip and offset rows are over 40 fixed-seed
mismatch samples a corner, and the worst corner is given.

In efuse.toml the core (mirror, ladder, preamplifier, amp2, latch) is
simulated from its extracted layout (capacitance only), while the column
select and the routes between them are schematic with estimated wire loads.
signoff's own table calls these rows "on the schematic" for that reason.
The preamplifier's own rows (gain, headroom, noise) and rbb use the block
schematics. The model rows compare the model with the transistors
(extracted core) at each corner.

| row | limit | figure | worst corner | view | state |
|-----|-------|--------|--------------|------|-------|
| read_typ: wrong bits, modes 00, 01, 10 | 0 | 0 | tt | extracted core | met |
| read_all: wrong bits, every corner | 0 | 0 | all | extracted core | met |
| fuse_current_peak | 20 uA | 17.76 uA (tt 17.68, ss_cold 17.06) | ff_hot | extracted core | met |
| supply_current, whole IP | 250 uA | 240.4 uA (analog blocks 119.5, pin drivers 0.6, sequencer 120.3) | tt | extracted core; routed sequencer on the kit's transistors | met |
| flip_1k, 3 sigma about the mean | +-20 % | -11.7 % (tt -9.1, ss_cold -8.3) | ff_hot | extracted core | met |
| flip_2k, 3 sigma about the mean | +-20 % | -5.9 % (tt -5.1, ss_cold -5.4) | ff_hot | extracted core | met |
| flip_5k, 3 sigma about the mean | +-20 % | +3.5 % (tt +3.4, ss_cold -2.7) | ff_hot | extracted core | met |
| offset_sigma | 0.7 mV | 0.50 mV (tt 0.41, ss_cold 0.41) | ff_hot | extracted core | met |
| latch_time, 10 kohm fuse, from the select edge at the column select | 40 ns | 34.50 ns | ss_cold | extracted core | met |
| disturbance, the shift of the decision threshold under the bursts | 1 mV | 0.257 mV (tt 0.177, ss_cold 0.215) | ff_hot | extracted core | met |
| enable_low_leak | 50 nA | 0.0008 nA | ff_hot | extracted core | met |
| model_1k, model_2k, model_5k: model against transistors | +-5 % | -0.45 %, -0.49 %, -3.57 % | ff_hot, ff_hot, tt | model against extracted core | met |
| logic_bench: failed checks | 0 | 0 | none | logic, Icarus | met |
| logic_reset: unknown outputs | 0 | 0 | none | logic, Icarus | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 4.44 ns, 0.11 ns | slow and fast | routed logic | met |
| core_read: wrong decisions of the core alone | 0 | 0 | all | extracted core | met |
| core DRC, LVS, extraction | clean | clean, LVS match, 28929 um2 |  | layout | met |
| rbb_benefit (stretch) | 3 dB | +0.14 dB | tt | schematic | missed, gates nothing |
| offset_window: nominal offset inside the checked window (own row) | +-5 mV | -0.23 mV (tt -0.08) | ss_cold, ff_hot | extracted core | met |
| disturb_bits: reads of 500 ohm and 10 kohm fuses changed by the worst burst (own row) | 0 | 0 | all | extracted core | met |
| noiref: DONE with no IREF (own row) | 0 | 0 | all | extracted core | met |
| sequencer_gates: wrong bits out of the routed sequencer on transistors (own row) | 0 | 0 | tt | routed sequencer on the kit's transistors | met |
| model_centre_2k: model's nominal flip against the tap (own row) | +-5 % | -1.46 % | ff_hot | model | met |
| preamp_gain (own row) | 3.3 | 3.88 | ff_hot | schematic | met |
| preamp_headroom, pair VSD (own row) | 0.13 V | 0.223 V | ff_hot | schematic | met |
| preamp noise, input-referred rms (estimate from .noise) | none | 82 uV | tt | schematic | printed |

doc/datasheet.md and its plots were generated from the same run by
`make datasheet RUN=...` (doc/datasheet.py, doc/plots.py).

The four planted faults were caught in that run: discharge_inverted (the
column select's DIS switch driven from the wrong driver stage) by
offset_window, column_switch_small (every column switch drawn at the DIS
switch's size, which moves the model's flip) by model_centre_2k,
latch_reset_at_deselect (the latch clock lowered on the deselect edge) by
logic_bench, and preamp_inputs_swapped (BLS and SENSE joined to the wrong
preamplifier inputs in the layout) by LVS of the core.

**The disturbance row's measurement changed (R22).** It was the burst's
modulation of a fixed fuse's signal: the preamplifier's differential output
at the latch clock's rise under sine and cosine bursts, less its quiet
value, divided by the gain there, over 500 ohm, 10 kohm and tap-valued
fuses. On a 500 ohm fuse at the 5k tap that is some 2 % of a 57 mV signal,
which no decision feels, and which vanishes at the flip point; it missed the
1 mV limit (1.15 mV at ff_hot on the landed core) where no bit could change.
The row now measures what its name says, the input-referred disturbance at
the latch decision: at each tap the flip point is bisected on the fuse's
series meter source, Q read at the capture instant, quiet and under sine
and cosine bursts starting 5 and 1 ns before the decision, and the shift,
peak over phase, is the figure; the 500 ohm and 10 kohm reads under each
tap's worst burst are their own row (disturb_bits). The bench still prints
the earlier figure on the same circuit, in the same run: 1.59 mV at ff_hot
(tt 1.52, ss_cold 1.38) as the modulation, against 0.257 mV (tt 0.177,
ss_cold 0.215) as the threshold's shift (notes/disturbance-threshold.md).

The nominal flip error (samples 0) of each tap is given below, for the
extracted core as in the run above, from design-time runs of the flip bench
(`signoff sim signoff/efuse.toml flip --corner C --samples 0`, 2026-12-26,
commit a4ec8ba, whose circuits the run above has), not from the CI run,
which runs the mismatch samples only. The bisection's grid is 1.25 % of
the tap.

| corner | 1k tap | 2k tap | 5k tap |
|--------|--------|--------|--------|
| tt      | -0.6 % | -0.6 % | +0.6 % |
| ss_cold | -0.6 % | -0.6 % | -0.6 % |
| ff_hot  | -1.9 % | -0.6 % | +0.6 % |

Every tap is within the 2 % aimed at. Before amp2, the 10 kohm input
resistors that held the latch's kick gave the preamplifier's input a time
constant of about 10 ns, and the nominal flip reached -5.6 % on the 5k tap at
ss_cold (R23; notes/latch-kick-second-stage.md). Dropping them left FORCE's
MIM too large for the drawn wiring, so SENSE lagged BLS; it is now 5 x 5 um
(notes/flip-reference-mim.md). From the latch clock's edge to the decision
the preamplifier's difference moves by at most 9.5 % (ss_cold, of which
8.7 % with the clock held low; benches/kick.sp, design-time runs of
2026-12-26, with its plot in the note).

The supply current covers the whole IP at tt. The read bench (a command
bench, benches/read.tcl) meters the analog blocks (vdd) and the pin drivers
with the analog pins' charge (vdig) in the read with the RTL sequencer, and
runs the flow's routed sequencer on the kit's standard-cell transistors
through the same first read in its own run (benches/read_gates.sp), each
output into an sg13g2_buf_1 like the rig's drivers and Q from a source that
gives the latch's answers. That run reads the row out of DOUT right (own row
sequencer_gates) and draws 120.3 uA; with 119.5 uA in the analog blocks and
0.6 uA in the drivers the IP draws 240.4 uA, 4 % under the limit. The analog
blocks drew 92.7 uA in the run of 16ff53b, before the second stage and the
cascoded mirror were added. The two runs use ideal
sources, so the sequencer's clock-edge current on a VDD shared with the
analog blocks is in no bench; the datasheet asks for a low-impedance VDD at
the IP. The clock tree on sg13g2_buf_2 and the selects from one window pair
brought the sequencer down from 184 uA (notes/flow-clock-power.md).

signoff/pending, which CI prints, holds the rbb stretch row (+0.14 dB
against 3 dB: the bursts reach the decision mostly through capacitance, and
the body effect alone could give at most 2.5 dB at tt) and one finding in
the logic (done_at_power_up: DONE can rise on a partial row when EN stays
high through power-up; the datasheet requires EN low while VDD ramps, and a
power-on reset is the fix). Neither gates the sign-off: both runs end
SIGNOFF PASS, and only SIGNOFF PASS is signed off.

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
the extracted macro). It exits non-zero when a bit, or DONE, is wrong, after
printing the bits. In the fresh clone of the run of section 2, after that
run, with an empty HOME (2026-12-26), it took 6.6 CPU-minutes of one core
(user and system time of `/usr/bin/time`) and 6.6 minutes of wall time, and
printed 1001110100101011 in each mode; in a fresh clone of 7e325b5, beside
two other runs, 8.7 CPU-minutes and 17 minutes of wall time. `make layout` writes the GDS of the
core, the column select, the power-on reset and the macro to build/gds/, and
`make lef` the macro's LEF to build/lef/ (the committed lef/efuse_analog.lef
must equal it: signoff's rebuilt check).

The whole IP's supply at tt adds the flow's routed sequencer on the kit's
transistors through the first read, and prints that run's row as read out
of DOUT and the three supply currents:

    make supply

In another fresh clone of 7e325b5, run beside the first, it took 25
CPU-minutes with the flow's build (34 minutes of wall time) and printed the
same row from DOUT, no gate error, and 119.5, 0.6 and 120.3 uA in the analog
blocks, pin drivers and sequencer.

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
