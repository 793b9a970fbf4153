# Model's 5k flip once the preamplifier's gates sat on BLS and SENSE

**Seen.** With amp2 in and the preamplifier's input resistors dropped, the
model bench at tt gave model_5k = +5.83 % against the 5 % row (model flip
+6.0 %, transistors +0.2 %, extracted core; `signoff sim signoff/efuse.toml
model --corner tt`).

**Cause.** The model gives each input one RC. C_BL took the preamplifier's
input capacitance at BLS (c_bls_core, 567 fF at tt), while C_REF was FORCE's
alone (477 fF), so the model's BL settled behind its SENSE. Behind 10 kohm
that input capacitance had been small on both sides; without the resistors it
is the largest load of either input, and it loads SENSE as much as BLS.

**Fix.** The model bench adds c_bls_core to C_REF as well. model_1k, 2k and
5k are then -0.01, -0.32 and -3.60 % at tt, -0.32, -0.14 and -3.16 % at
ss_cold, and -0.45, -0.53 and -3.06 % at ff_hot (model bench, extracted
core); the single pole still leaves the 5k tap 3 to 4 % low.
