# Power-on reset (por): datasheet

PORN is low while VDD is low and goes high once VDD has risen past the
release level; it goes low again when VDD falls past the fall level. It is
the sequencer's second asynchronous reset beside EN. Self-biased: no bias
pin, no clock, no trim. IHP SG13G2, sg13_lv devices, rhigh, one MIM.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |
| SUB | bias | substrate: NMOS bodies, rhigh bodies, guard ring |
| VNW | bias | n-well of every PMOS; tie to VDD |
| PORN | output | full-swing CMOS, low = reset; one standard-cell input and its wire (20 fF) |

## Characteristics

benches/por.sp; corners tt (1.2 V, 25 C), ss_cold (ss, wcs, 1.08 V, 0 C),
ff_hot (ff, bcs, 1.32 V, 105 C); schematic at commit 960e14d, the release
also on the extracted layout (`signoff run signoff/por.toml` at c9cb6a2,
PASS).

| parameter | condition | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| release level | VDD 0 to supply in 1 ms | 0.865 | 0.927 | 0.880 | V |
| release level, extracted | same | 0.870 | 0.934 | 0.883 | V |
| release level, mismatch | tt, 40 samples | mean 0.864, sigma 0.0149 | | | V |
| fall level | supply to 0.5 V in 1 ms | 0.832 | 0.897 | 0.839 | V |
| hysteresis | | 33 | 30 | 41 | mV |
| release after a 1 us ramp's end | 0 to supply in 1 us | 2.05 | 4.30 | 0.12 | us |
| supply current | PORN high, settled | 0.231 | 0.137 | 0.610 | uA |
| start from the zero-current state | forced, then released | rises once | rises once | rises once | |
| area | layout/por.py, ptap ring included | 94.5 x 50.3 | | | um |

Outside the corner set, by hand: ss, wcs at 105 C releases at 0.949 V,
ff, bcs at 0 C at 0.796 V (notes/por-design.md). PORN does not rise below
0.8 V at any of the three corners, for any ramp the bench runs, nor for 10
and 100 us ramps run by hand; it rises once on every ramp.

![release and fall levels](por-levels.png)

![PORN on the slow ramp and dip, and on the 1 us ramp](por-waveforms.png)

![layout](por-layout.png)

The plots are drawn by `python3 benches/por_plot.py --run RUN --commit C`
from the bench's run folders (`signoff sim signoff/efuse.toml por --corner
C --out RUN/C` at 960e14d, the hand corners and `--samples 40` beside them;
the bench runs in signoff/por.toml since, on the extracted block).

## Use

- PORN low resets the sequencer like EN low. Where VDD can ramp faster
  than 1 us, PORN is held by the hold for about 2 us (tt) to 4 us (ss_cold)
  after the edge.
- VNW must be at VDD; it is a pin of its own so that a bench can disturb it.
