# Column switch off leakage ten times its budget at ff_hot

**Seen.** The colsel bench's off leakage, BL held at VDD - 0.3 V with every
S and DIS low and each F at 0 V, is 21.5 nA for the worst channel at ff_hot
against the 2 nA of the architecture's budget (signoff run of
signoff/colsel16.toml at 6105ea8); 0.14 nA at tt and 0.001 nA at ss_cold.
The schematic gives the same.

**Cause.** Subthreshold leakage of the 6u/0.13u lv NMOS at 105 C with 1 V
across it. One such switch alone (ng=3, gate and source at 0 V, ff, 105 C,
scratch operating points) leaks 22.5 nA at 1.02 V, 10.4 nA at 0.3 V and
5.9 nA at 75 mV. A longer channel leaks more in the kit's model, as
notes/switch-length-leakage.md saw: a 6 um single-finger device leaks 41 nA
at L = 0.13 um, 82 nA at 0.18, 139 nA at 0.25 and 208 nA at 0.5 um.

**Fix.** None inside the block, which keeps its switch: its W/L is that of
the ladder's dummy switches and replica drains in the core, and its 164.6 ohm
at ss_cold leaves no room for two in series at this width. The row stays at
2 nA and fails at ff_hot; the budget was set with about 0 V across an off
switch (the enable_low_leak row). At a read's 75 to 150 mV on BL, the 15 off
switches draw 88 to 115 nA of the 15 uA at ff_hot, which the read path's
flip rows simulate.

**Attempts.** Three ways were weighed against the 2 nA, each recorded:
1. Longer channel: measured worse, 2 to 5 times at L = 0.18 to 0.5 um (the
   figures above and notes/switch-length-leakage.md).
2. Two switches in series: the leakage of the stack falls, but the on
   resistance doubles to about 330 ohm at ss_cold (164.6 ohm for one,
   colsel16 run at 6105ea8), over the 200 ohm row, and the dummy switches
   of the ladder would have to follow.
3. A narrower switch: the on resistance leaves room for at most 18 % less
   width (164.6 against 200 ohm), so at most 18 % less leakage, about
   17.6 nA at ff_hot.
The row stays on signoff/pending with its best figure, 21.5 nA at ff_hot.
