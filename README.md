# Pegmar eFuse read path

Pegmar reads the repair and ID fuse bank of a processor on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, 0 to 105 C). For each fuse of a 16-fuse row it
decides intact (0) or blown (1), and it gives the production tester two
margin-read modes. A cascoded PMOS mirror forces 15 uA into the selected fuse
and into an rppd reference ladder. A PMOS-input preamplifier compares the two,
and a StrongARM latch decides 30 ns after each select edge. The input pair of
the preamplifier sits in its own n-well held at reverse body bias, which lowers
gmb/gm so less substrate and well noise reaches the decision. The row's bits
shift out serially, fuse 0 first, followed by a done flag.

## 1. Block diagram

```
 IREF 10 uA ──► efuse_core ───────────────────────────────────────────────┐
               mirror ─ IOF 15 uA ────────────────────► BL ─┐             │
                      ─ IOR 15 uA ─► ladder: force gate ─► dummy switch ─► tap 1k/2k/5k (rppd)
                                             sense gate ─► SENSE          │
               ladder: BL ─► always-on gate ─► BLS                        │
               preamp (pair in own well NWIN = VNW): BLS against SENSE    │
               latch (StrongARM, NOR SR) ─► Q ────────────────────────────┼─► efuse_seq
 colsel16: BL ─► 16 NMOS switches ─► F0..F15 (fuses to VSS); DIS ─► VSS   │
 CLK, EN, TM1:0 ─► efuse_seq (SystemVerilog) ─► S15:0, DIS, BEN, TS1/2/5, LCLK; DOUT, DONE
```

Q is 1 when V(BLS) is above V(SENSE), that is when the fuse is above the tap.

| mode (TM1 TM0) | tap     | use                                   |
|----------------|---------|---------------------------------------|
| 00 (and 11)    | 2 kohm  | normal read                           |
| 01             | 1 kohm  | margin read: every intact fuse reads 0 |
| 10             | 5 kohm  | margin read: every blown fuse reads 1  |

## 2. Results

RESULTS_TABLE

## 3. Tools

The project needs these tools, all present on the build machine:

| tool | use |
|------|-----|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, SIGNOFF OPEN means every failure is on signoff/pending |
| ngspice 45 with d_cosim (ivlng) | every bench |
| Icarus Verilog 13 | the sequencer in the read bench, and its directed test |
| IHP SG13G2 under PDK_ROOT | device models and standard cells |

## 4. Commands

The main job reads the fuse row at the typical corner and prints the 16 bits
of each mode:

    make rtl read

The tests (the sequencer's directed test in Icarus) run with:

    make test

Continuous integration runs `.ci/run`, which builds everything, runs
`make test`, runs `signoff run` on every configuration in signoff/ and prints
signoff/pending.

## 5. Files

| path | contents |
|------|----------|
| blocks/ | one SPICE subcircuit a block: mirror, colsel16, ladder, preamp, latch, and the levels efuse_core and efuse_analog |
| rtl/efuse_seq.sv | read sequencer and shift register |
| benches/ | ngspice benches, one a figure group |
| signoff/ | efuse.toml (kind models), the locked limits, and pending |
| tests/ | the sequencer's directed test and the d_cosim smoke deck |
| doc/design_review.rst | faults found in the plan by review, and their fixes |
| docs/review.md | the state of each review finding in the circuits |
| notes/ | design failures met, each with cause and fix |
