# Range crossings

**Run.** Each block's shortest bench once at five crossings of the
specification's ranges, outside CI, on the drawn core with the full pair
(scratch configurations adding the corners to efuse.toml and core.toml;
`signoff sim ... --corner NAME`): slow and hot (ss, 1.08 V, 105 C, wcs
passives), fast and cold (ff, 1.32 V, 0 C, bcs), fast and hot at low supply
(ff, 1.08 V, 105 C, bcs), and the passives against the transistors (ss,
1.08 V, 0 C with bcs passives; ff, 1.32 V, 105 C with wcs passives).

| crossing | core_read errors | preamp gain | pair VSD | latch_time | fuse current, EN low |
|----------|------------------|-------------|----------|------------|----------------------|
| ss_hot      | 0 | 4.67 | 0.236 V | 35.7 ns | 4.5e-6 nA |
| ff_cold     | 0 | 4.99 | 0.289 V | 32.8 ns | 4e-7 nA |
| ff_hot_low  | 0 | 3.80 | 0.194 V | 34.5 ns | 0.0007 nA |
| ss_cold_bcs | 0 | 5.04 | 0.344 V | 34.9 ns | 8e-11 nA |
| ff_hot_wcs  | 0 | 4.55 | 0.180 V | 33.4 ns | 0.0006 nA |

**Result.** Every block works and meets its rows at every crossing. The
lowest margins are the gain with fast transistors hot at low supply (3.80
against 3.3) and the pair's source-drain voltage with fast transistors and
slow passives at 105 C (0.180 V against 0.13 V): the load resistors come out
high and lift the outputs. No case needed mending, so none is kept as a row.
