# Floating nodes after each row

**Seen.** With BEN low, nodes under the mirror's cascodes and the preamp's
tail switch sat near 1.4 V, above VDD, and SENSE near -38 mV.

**Cause.** Gate coupling when PBIAS and the mirror gate rose to VDD, on nodes
that every device had left floating.

**Fix.** The preamp's series tail switch is gone (PBIAS at VDD turns the tail
off), CS, FORCE and SENSE are pulled to VSS with BEN low, and the nodes under
the mirror's cascodes are held at VDD.
