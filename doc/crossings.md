# Crossings of the corners

CI judges every row at typical, slow_cold and fast_hot. slow_cold already puts slow devices,
high resistors and capacitors, -20 C and 1.71 V together, and fast_hot fast devices, low
passives, 100 C and 1.89 V. The specification's ranges also allow three crossings that those
corners leave out, so we ran each block's shortest bench there once, outside CI, with
`make crossings` (`benches/crossings.toml`).

Every figure below is from the schematic fine bank with its wire-load estimate and the fixed tank
MIM of that time. The macro now carries the drawn bank's extraction in place of both, and the
crossings have not been run again on it.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low | ff | 1.71 V | 100 C | low |
| slow_cold_low_rc | ss | 1.71 V | -20 C | low |
| fast_hot_high_rc | ff | 1.89 V | 100 C | high |

The crossings ran as run X, `signoff sim benches/crossings.toml` with no mismatch samples on the
cells of 6da6645 (schematic). The corner columns come from signoff sim of the same benches:
tank_ac on the cells of 5182d5e (run T, whose only later change moves the slow_cold core current
by 0.25%), pushing on 6da6645 (run P, fast_hot from run T's cells, where the operating point is
the same), and the divider on 6da6645 (run S).

## Figures

| Bench and figure | Limit | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_low_rc | fast_hot_high_rc |
|---|---|---|---|---|---|---|---|
| tank_ac gm_ratio, worst code | at least 2 | 2.77 | 2.46 | 2.84 | 2.81 | 3.68 | **1.88** |
| tank_ac gm_ratio_heaviest (own) | at least 2 | 2.00 | 1.74 | 2.11 | 2.08 | 2.71 | **1.31** |
| tank_ac modes, isel 5 and 7, every code | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| tank_ac modes at the extreme tanks | 1 | 1 | 1 | 1 | 1 | 1 | **0** (heaviest, isel 5) |
| tank_ac coarse range up / down, ppm | at least 1024 | 1098 / 1080 | 1126 / 1089 | 1074 / 1075 | 1070 / 1071 | 1089 / 1090 | 1123 / 1085 |
| tank_ac coarse step, ppm | at most 150 | 133.7 to 138.0 | 133.8 to 142.5 | 133.8 to 134.8 | 133.3 to 134.3 | 135.6 to 136.7 | 133.3 to 142.2 |
| tank_ac band step, ppm | 850 to 1400 | 1083 to 1104 | 1042 to 1082 | 1112 to 1146 | 1110 to 1144 | 1119 to 1158 | 1040 to 1084 |
| tank_ac carrier at mid code (AC), MHz | | 2001.13 | 1998.43 | 2004.43 | 2004.40 | 2004.88 | 1998.26 |
| pushing, ppm | at most 20 | 8.98 | 6.38 | 14.49 | 14.49 | **20.09** | 6.22 |
| fine_mid fine step at coarse 8, ppm | 1.4 to 2.8 | | | | 2.13 to 2.20 | 2.33 to 2.41 | 1.66 to 1.71 |
| fine_mid fine span at coarse 8, ppm | at least 180 | | | | 277 | 303 | 216 |
| bias_start settling, worse ramp, us | at most 20 | | | | 0.80 | 0.91 | 0.61 |
| divider smallest swing that divides by 4, mV a node | | 35 | 25 | 35 | 35 | 35 | 35 |

The divider's swing_margin needs a steady record, which exists only for the three corners.
The fine and bias columns at the three corners are left empty here because CI judges them there
(fine_ac, fine_mid's samples and bias_start in the README's results). Against
the nearest corner's record the crossings keep a margin of about 5.8 (slow_cold_low_rc against
slow_cold's 204 mV a node) and 8.5 (the fast crossings against fast_hot's 298 mV).

## What failed

- fast_hot_high_rc misses gm_ratio (1.88 at coarse 16, below 2 from coarse 14) and our own
  gm_ratio_heaviest (1.31). High capacitors add tank capacitance, and the resonator's
  conductance grows with its square, while high resistors cut the bias current. The mode count
  at the heaviest tank read 0 because the log sweep, with its 23 MHz steps at 2 GHz, put
  Re(Y) at +0.03 mS where the narrow sweep gives a ratio of 1.31. The count is only as good
  as the margin at the carrier, which tank_ac's narrow sweeps judge through gm_ratio.
- slow_cold_low_rc misses pushing by 0.09 ppm (20.09 ppm). Its cause was not analysed. Our
  first suspect is that low capacitors leave the core's supply-dependent capacitance a larger
  share of the tank.
- fast_hot_low meets every row that was run.

More core current at fast_hot_high_rc would mend the first case, but the bias current cannot
rise there without rising at slow_cold too, where the low-frequency mode at isel 7 keeps only
0.11 mS of damping (doc/failures/low_frequency_mode.md). Neither case was mended, neither is a
corner of the configuration, and both stand in `signoff/pending` with these figures.
