# Mirror ratio error

**Seen.** IOF was 15.6 uA at tt, 4 % above 1.5 times IREF.

**Cause.** Channel-length modulation of the NMOS sinks at L = 2 um, whose
drains sit at different voltages.

**Fix.** NMOS sinks at L = 8 um. The ratio is now 1.48 to 1.54 over the
three corners.
