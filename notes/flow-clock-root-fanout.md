# Clock root over the fanout limit

**Seen.** The first routed run of efuse_seq was clean in detailed routing and
met setup and hold at both corners, but the final report listed one fanout
violation: the tree's root buffer clkbuf_0_clk drove 16 loads against the
Liberty limit of 8.

**Cause.** The H-tree over the 76 clock sinks has four levels, clustered in
groups of 8. With CTS_BUF_DISTANCE at 100 um, no branch of the small die was
long enough to get a buffer of its own, so the root fed all 16 leaf buffers
directly.

**Fix.** CTS_BUF_DISTANCE is 50 um. The tree then has 21 buffers and a depth
of 3, and the final report gives no slew, capacitance or fanout violation.
The flow bench counts these violations in route_violations, so a root over
the limit fails the flow_route row.
