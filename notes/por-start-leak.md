# Start-up transistor leaking into the reference at ff_hot

**Seen.** At ff_hot the PMOS diode MP2 carried 92.6 nA and the eight-unit
NMOS it feeds 88.4 nA (scratch transient, VDD 0.9 V, start-up NMOS
0.3u/4u); with that NMOS taken out the two agreed within 0.1 %. The
PTAT voltage across R1 came out 7.7 % above the 1.27 that temperature alone
gives between tt and ff_hot, and the release level with it.

**Cause.** The start-up NMOS MNS sits from PG to VSS with its gate at X,
which is at VSS once the loop runs. At 105 C on the fast corner an lv NMOS
at Vgs = 0 and 4 um length still conducts some 50 nA a square: 4 nA from
PG, added to MN2's current, so the loop's two branches no longer carry the
same current.

**Fix.** MNS is 0.15u/20u (W/L 0.0075, ten times less): 0.1 nA of leakage at
ff_hot and still 0.3 uA of start current with X at VDD. Every NMOS of the
block that is off in operation and touches a reference node is long and
narrow for the same reason (MNX 0.15u/8u).
