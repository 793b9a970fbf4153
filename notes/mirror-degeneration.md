# Mirror outputs modulated by the n-well burst

**Seen.** At the review of the first cut, half of the 2.29 mV disturbance at
ff_hot (5k tap, 500 ohm fuse) went away when the mirror's wells were kept
quiet: the burst on VNW modulates IOF and IOR through the body of the output
PMOS, and R_fuse - R_tap turns the common change into a differential one.

**Cause.** The output devices were plain cascoded PMOS with their sources at
VDD, so dI = gmb v with nothing to oppose it.

**Fix.** Each output is three PMOS units (16u/2u) over one 13.3 kohm rppd, the
master one unit over three in series: 0.2 V across the degeneration, gm Rs
near 5, so dI = gmb v / (1 + gm Rs) falls about sixfold, and the resistors set
the ratio instead of the threshold voltages. The cascodes were dropped: both
outputs sit at the same voltage at the flip point, so their output resistance
cancels, and BL keeps 0.85 V of compliance at ss_cold (mirror scratch bench,
dc sweep of V(IOF)). IOF is 14.5 uA at ss_cold, 15.0 at tt and 15.4 at ff_hot
into 0.15 V. With 0.3 V of degeneration (77 um units) the master's NMOS sink
left saturation at ss_cold and IOF fell to 13.0 uA; widening the NMOS mirror
fixed the headroom but raised IOF to 16.0 uA at ff_hot, so the units were made
wider instead, which lowers VSG.

**Later.** The review of the drawn core (R25) asked for the cascodes that the
specification names. They are back, over the degenerated units, biased 0.4 V
under VDD from IREF (mirror-cascode.md).
