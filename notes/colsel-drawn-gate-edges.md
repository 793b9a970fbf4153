# Column select gate edges under 1.5 ns once drawn

**Seen.** Drawn with the schematic's sizes (second stage 1.8u/0.5u in the
channels, 2.2u/0.8u for DIS) and without its estimated wire loads, the
extracted block's gate edges at ff_hot were 1.14 ns (G0 rising, 10 to 90 %)
and 1.33 ns (falling), and 0.84 and 0.88 ns on GDIS, against the 1.5 ns or
more that the architecture asks (colsel bench at ff_hot, a scratch build of
layout/colsel16.py with those sizes, 2026-12-26). The schematic with its
estimates gave 2.23 and 2.47 ns, and 1.75 and 1.74 ns. In the read path at
ff_hot, with the core and that layout both extracted (row bench, a scratch
configuration listing both layouts), the fuse current peak was 18.29 uA,
against 17.76 uA in the run of cd297dc.

**Cause.** The estimates, 10 fF on each select line and 8 and 5 fF on DISB
and GDIS, were several times the drawn wires: 1.3 to 1.4 fF on each G,
1.0 fF on GDIS and 1.4 fF on DISB in the extraction. The starved second
stages had been sized for the estimates. The DIS driver's copy in the core's
ladder does carry them: 7.8 fF on its DISB and 5.3 fF on its GDIS in the
core's extraction (signoff extract signoff/core.toml).

**Fix.** Longer second stages, widths unchanged: 2.6u/0.9u in the channels
and 4u/1.6u for DIS (commit 6105ea8). The colsel bench on the extracted
block at that commit gives, rise and fall:

| corner  | G0           | GDIS         | GDIS, schematic with its copy's loads |
|---------|--------------|--------------|---------------------------------------|
| tt      | 1.93, 1.63 ns | 1.60, 1.43 ns | 1.66, 1.50 ns |
| ss_cold | 2.32, 1.85 ns | 1.92, 1.55 ns | 2.04, 1.74 ns |
| ff_hot  | 2.05, 1.95 ns | 1.74, 1.78 ns | 1.75, 1.74 ns |

GDIS thus follows its ladder copy within 4 % at tt and ff_hot and is up to
11 % faster at ss_cold. The fuse current peak at ff_hot is 17.73 uA with both
layouts extracted (row bench, scratch configuration, 2026-12-26), and
18.24 uA with signoff/efuse.toml as committed, where the column select is
still its schematic, now with no wire load at all. The faster first stage
kicks G0 further through the longer second stage: -192 mV at the select
edge and +69 mV at the deselect edge at tt on the extracted block, against
-74 and +23 mV on the schematic with its estimates; the fuse current peak
above includes it.
