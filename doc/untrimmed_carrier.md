# Untrimmed carrier

The resonator is tuned once, at typical, so that the running macro at mid code (band 2, coarse 8,
fine 64) gives clk_out at 500 MHz. Elsewhere the carrier moves with the capacitor corner, the
devices and the temperature, and the band units must bring it back together with a resonator
error of up to 1000 ppm either way.

| Corner | Running carrier at mid code | From 2 GHz | AC carrier at mid code | From typical's AC carrier |
|---|---|---|---|---|
| typical | 2000.18 MHz | +90 ppm | 2001.13 MHz | 0 |
| slow_cold | 1997.75 MHz | -1125 ppm | 1998.43 MHz | -1349 ppm |
| fast_hot | 2003.18 MHz | +1590 ppm | 2004.43 MHz | +1649 ppm |
| fast_hot_low | not run | | 2004.40 MHz | +1634 ppm |
| slow_cold_low_rc | not run | | 2004.88 MHz | +1874 ppm |
| fast_hot_high_rc | not run | | 1998.26 MHz | -1434 ppm |

The running carrier is from the system bench (run S, signoff sim on the cells of 6da6645, each
corner from its own steady record), and the AC carrier from tank_ac (run T, cells of 5182d5e, and
run X for the crossings, doc/crossings.md). All are schematic. The AC carrier sits 475 ppm above
the running one at typical, for the reason given in doc/failures/output_frequency.md, and 340
and 624 ppm above it at slow_cold and fast_hot.

The capacitor corner decides the spread. The highest carrier is at slow_cold_low_rc and the lowest
at fast_hot_high_rc, about 1900 ppm above and 1450 ppm below typical. With a resonator 1000 ppm
off, the bank must lower the carrier by about 2900 ppm from mid code or raise it by about 2450 ppm.
At slow_cold_low_rc the two heavier band steps and the coarse range give about 3350 ppm against
the 2900 needed, and at fast_hot_high_rc the two lighter band steps and the coarse range give
about 3250 ppm against 2450, so the bank covers every case with about 450 ppm to spare. These
sums are from the band steps and coarse ranges of doc/crossings.md and were not simulated as a
trim.
