# Core figures lost between analyses

**Seen.** The first core deck of the model bench printed no c_bl_core and no
gain. ngspice warned that the vectors were not available.

**Cause.** A `let` lands in the plot of the last analysis, and every `op`,
`ac` or `tran` opens a new plot, so a value computed before the next analysis
is out of reach after it.

**Fix.** Values that outlive an analysis are kept in the const plot, as the
flip bench does, and each figure is printed right after its analysis. The
bench fails on any such warning in a log.
