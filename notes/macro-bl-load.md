# BL lighter once drawn: SENSE behind BLS at the 5k tap

**Seen.** With the column select drawn and the macro extracted, the nominal
flip error at tt was -0.6, -0.6 and -3.1 % at the 1k, 2k and 5k taps (flip
bench, samples 0, run of 101e98e), against -0.6, -0.6 and +0.6 % on the
extracted core with the schematic column select before.

**Cause.** The reference side (FORCE's 5 x 5 um MIM and the ladder's replica
junctions) was sized against BL with the column select's estimated wire
load, 150 fF on BL and 30 fF on the route. Drawn, BL is a 3.5 um bus over
110 um and a short riser: the model bench's figures put BL's own load at
217 fF on the macro (column 0 on into 2 kohm) against 315 fF for the
schematic column select and the core's side before (model bench, tt). With
BL lighter, BLS settles ahead of SENSE, and at the 5k tap, whose time
constant is the longest, the difference is still there when the latch
clock rises: a fuse a little under the tap reads blown.

**Fix.** A MIM on BL at the macro level, over the free room above the
column select (layout/efuse_macro.py, blocks/efuse_analog.spice): 8 x 8 um,
about 100 fF. The extracted macro's netlist with a plain capacitor from BL
to SUB added by hand (scratch runs of the flip bench at tt, samples 0):

| added on BL | 1k tap | 2k tap | 5k tap |
|-------------|--------|--------|--------|
| none        | -0.6 % | -0.6 % | -3.1 % |
| 60 fF       | -0.6 % | -0.6 % | -1.9 % |
| 100 fF      | -0.6 % | -0.6 % | -0.6 % |

With the MIM drawn (flip bench, samples 0, the macro of this change):
-0.6, -0.6 and -0.6 % at tt and at ss_cold, -1.9, -0.6 and -0.6 % at
ff_hot, the figures of the core with the schematic column select.
