# Release in the reference's starved range

**Seen.** A first comparator, a PMOS with its gate at the PTAT node VX and
a density only 2.5 times that of the mirror's diode, released PORN at
0.42 V on the 1 ms ramp at tt (scratch deck, design time): the reference
was not yet regulating, VX was at a third of its value, and the comparator
took that for a supply above its trip.

**Cause.** Around the loop VDD = |Vgs(MP2)| + Vds(MN2) + I R1 + VX. While
VDD is too low for MN2 to saturate, VX is small and VDD - VX is all
|Vgs(MP2)| + Vds(MN2) + I R1; a comparator that needs only a little more
gate drive than MP2 trips on that. Below the reference's headroom its
trip point is not a trip point.

**Fix.** The comparator MPC takes its gate from NG = VX + Vgs(MN1), which
adds Vgs(MN1) - I R1 (about 0.1 V) to the drive it needs, and it runs at
12 times MP2's current density (W/L 0.2 at I/8 against 20 at I): its trip
needs MN2's drain some four thermal voltages clear of saturation. The same
KVL then holds N low whenever the reference is starved, whatever the ramp
(blocks/por.spice, header). A dead reference (no current at all) is the
other case: there MPC is fully on, so X, the inverter on NG, holds N and
PORN low until the loop runs (notes/por-fast-ramp.md).
