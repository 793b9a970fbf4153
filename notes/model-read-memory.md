# Model flip low in its known-answer test

**Seen.** The model's own test (tests/model/model_tb.sv) first read the 2k
flip of an ideal path (equal mirrors and switches, no offset) at 1995.6 ohm
instead of 2000 ohm, and with a 1 mV offset and a 10 ns preamp pole it read
1920.8 ohm against the 1922.9 ohm of the closed form.

**Cause.** Two terms of the model that the closed form leaves out. With the
typical capacitances and the 6.6 ns preamp pole, the preamp output still
carries part of the release transient 20 ns later, when the latch decides.
With the column deselected and DIS high between reads, BL sits at
I_F R_discharge while SENSE sits at I_R (R_discharge || R_dummy + R_tap), and
the preamp pole carries that difference into the next read.

**Fix.** Both terms are kept, since the transistors show a settling term too (at tt
the model puts the 5k flip 0.9 % below the tap and the transistors 2.2 %).
The test sets the capacitances and the discharge switch near zero wherever
it checks a closed form, and checks the pole on its own.
