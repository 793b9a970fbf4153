# Select edge kick into a shorted fuse

**Seen.** A 22.5 uA spike into the 0 ohm fuse when S fell at ff_hot, against
the 20 uA limit on fuse current.

**Cause.** A fast first inverter kicked the switch gate up by 27 mV in 20 ps
through the gate-to-drain capacitance of the slow second stage.

**Fix.** The first stage is starved too (0.15u/1u and 0.15u/0.5u). The peak is
now 16.2 uA. Gate fall edges at ff_hot were also under 1.5 ns (1.40 ns, and
1.04 ns for DIS), so the pull-down devices were lengthened to 1.8 um, and to
2.2 um for DIS.
