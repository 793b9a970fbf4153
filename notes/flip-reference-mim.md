# SENSE behind BLS once the preamplifier's input resistors shrank

**Seen.** With amp2 in and the preamplifier's input resistors at 1 kohm, the
nominal flip error on the extracted core was -1.9, -3.1 and -5.6 % at the 1k,
2k and 5k taps at ss_cold, and down to -3.1 % at tt (flip bench, samples 0).

**Cause.** SENSE settled behind BLS. With the 5k tap selected, a fuse at the
tap and the latch clock held low (ss_cold, extracted netlist, scratch deck),
V(BLS) - V(SENSE) was still 1.59 mV at the instant the latch clock rises and
fell with a time constant of about 11 ns. FORCE's MIM (11 x 11 um, about
180 fF) was sized on the schematic for BL's estimated wire, before the core
was drawn. Drawn, FORCE and SENSE carry 74 and 83 fF of wiring against about
47 and 28 fF on the core's BL and BLS, and with the preamplifier's gates no
longer behind 10 kohm both inputs settle faster, so the extra load shows.

**Fix.** The MIM is 6 x 6 um. The same deck with the MIM edited in the
extracted netlist:

| MIM | V(BLS) - V(SENSE) at the latch clock |
|-----|--------------------------------------|
| 11 x 11 um | 1.59 mV |
| 9 x 9 um | 0.87 mV |
| 7 x 7 um | 0.33 mV |
| 6 x 6 um | 0.12 mV |
| 5 x 5 um | -0.05 mV |

5 and 6 um both gave -1.9, -1.9 and -0.6 % at ss_cold in the flip bench on
the edited netlist. With the 6 um MIM drawn and the input resistors dropped,
the nominal flip error is -0.6, -0.6 and +0.6 % at tt, -0.6 % at every tap at
ss_cold, and -1.9, -0.6 and -0.6 % at ff_hot (flip bench, samples 0,
extracted core).

**Later: 5 x 5 um.** On the core as it now stands (amp2, no input
resistors, the cascoded mirror, SENSE and BLS as a pair), the
preamplifier's difference at ss_cold still grew by 10.1 % from the latch
clock's edge to the decision with 6 x 6 um, nearly all of it settling
(latch-kick-second-stage.md, benches/kick.sp). The MIM is now 5 x 5 um:
9.5 %, and the nominal flip error is -0.6, -0.6 and +0.6 % at tt, -0.6 % at
every tap at ss_cold, and -1.9, -0.6 and +0.6 % at ff_hot (flip bench,
samples 0, extracted core, 2026-12-26).
