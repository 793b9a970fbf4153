# Longer column switches leak more

**Seen.** A column switch of L = 0.2 um leaked about three times more than one
of L = 0.13 um at ff_hot, where a longer channel was expected to leak less.

**Cause.** Not traced in the model. Reverse short-channel behaviour of the lv
NMOS is the likely reason.

**Fix.** Minimum length, W = 6 um in three fingers for the on resistance.
