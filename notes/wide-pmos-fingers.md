# Wide single-finger PMOS

**Seen.** In the mirror, a PMOS of 32 um or more in one finger needed more
gate voltage as it was made wider. In the preamp, current stopped scaling with
W above about 12 um a finger.

**Cause.** The sg13_lv PSP model's width dependence outside the range it was
fitted on.

**Fix.** Fingers of 4 um (mirror) and 8 um (preamp), through ng.
