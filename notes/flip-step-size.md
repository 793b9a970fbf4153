# Flip bench step size

**Seen.** The nominal flip bench at tt gave 1k: +0.88 %, 2k: +1.86 %,
5k: +10.6 % with 20 ps steps and -0.10 %, +1.27 %, +9.28 % with 100 ps steps
(first cut, one transient for all three taps).

**Cause.** The decision 30 ns after the select edge depends on the preamp's
state at the latch clock, which the step size moved by a few LSB of the
bisection (0.2 % of the tap at 8 steps).

**Fix.** The flip bench now reads one tap a transient from the settled bias,
and ngspice's error control picks the step under a 1 ns maximum. Against a
run with every step held at 10 ps, at tt, the flips agreed to the bisection's
LSB: schematic -1.86 %, -0.29 %, +0.88 % with both 10 ps and 100 ps steps,
and the extracted core of that day +21.19 %, +10.25 %, +2.25 % with 10 ps,
100 ps and a 1 ns maximum (scratch runs of the flip deck). No 10 ps run was
made at ss_cold or ff_hot then.

**Later, with the core as committed** (extracted, half-size pair, 10 kohm
input resistors; scratch runs of the flip deck, samples 0):

| corner | 10 ps steps | 200 ps maximum (the bench) | 1 ns maximum |
|--------|-------------|----------------------------|--------------|
| ff_hot | -2.25, -1.46, -1.86 % | -2.25, -1.66, -1.86 % | -2.25, -1.46, -1.86 % |
| ss_cold | +6.54, -1.66, -1.27 % | +3.03, -1.66, -4.00 % | -8.11, -1.66, -4.98 % |
| tt | not run | -1.66, -1.46, -2.25 % | -1.66, -1.27, -2.05 % |

At ff_hot the bench agrees with 10 ps to the bisection's LSB. At ss_cold it
does not: the 1k and 5k taps move by 3.5 and 2.7 points between 200 ps and
10 ps. The slow latch resolves the 1k tap's small input for several ns, and
the decision follows the integration there. The 200 ps bench took 100 s a
sample at ss_cold and the 10 ps reference 618 s, so the flip rows at ss_cold
carry this step bias; it stays on the pending list.

**Later, with Q read at the capture edge** (offset-sigma-extracted.md; full
pair, bench of 6 steps over 0.6 to 1.4 of the tap, 1.25 % a step, started at
the discharge's release; scratch runs of the flip deck, samples 0):

| corner | 10 ps steps | 1 ns maximum (the bench) |
|--------|-------------|--------------------------|
| tt      | -3.1, -3.1, -3.1 % | -3.1, -3.1, -3.1 % |
| ss_cold | -4.4, -3.1, -5.6 % | -4.4, -3.1, -5.6 % |
| ff_hot  | -3.1, -3.1, -3.1 % | -3.1, -3.1, -3.1 % |

The bench and the 10 ps reference now agree at every corner to the
bisection's step. The ss_cold step bias came from the latch's dead zone: a
decision read 7 ns after LCLK caught the latch still resolving, and the step
size moved where that happened. On ten ss_cold samples of the half-pair core,
200 ps and 1 ns maximum steps gave the same flips to 0.2 points, so the bench
runs at a 1 ns maximum.
