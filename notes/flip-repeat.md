# Flip bench keeps its mismatch sample

**Checked.** The bisection steps the fuse resistors with alter and reruns the
transient, so every step must test the same mismatch draw. One sample (tt
mismatch models, seed 3) ran the flip transient with F0 at 1 kohm, then at
1.1 kohm, then at 1 kohm again: the preamplifier's differential output at the
latch clock was -141.6569 uV both times at 1 kohm, and 7.518 mV at 1.1 kohm.
A redrawn sample would have moved it by about the offset's sigma times the
gain, some 2 mV.
