# Negative conductance ratio under mismatch

The specification asks for a ratio of at least 2 in each of the eight fixed-seed mismatch
samples at typical, at every coarse code. The row is judged by tank_ac in CI. The attempts
below were first judged in a scratch deck with signoff's typical header and mismatch switched
on for seeds 1 to 8 (the seeds that signoff gives its samples), the macro's cells and the
resonator, at mid code only (band 2, coarse 8, fine 64). All figures are schematic.

| Attempt | Change | Core current over the samples | Ratio over the samples | Kept |
|---|---|---|---|---|
| Start | First cut, beta multiplier pair 2/0.5 and 8/0.5 | not measured | 1.74 in sample 1, tank_ac in run A (every code) | |
| 1 | Bias PMOS mirrors four times wider (made for pushing) | multiplier current -26 to +21% | 1.73 to 3.44 in tank_ac, run G (every code); 2.03 to 4.01 at mid code | yes |
| 2 | Pair 8/2 and 32/2, 16 times the area | supply 1.75 to 2.40 mA | 2.29 to 3.29 at mid code | no |
| 3 | Pair 16/4 and 64/4, xrn 65 squares | core -7 to +7% | 3.35 to 3.79 at mid code | no |
| 4 | Pair 8/2 and 32/2, xrn 65 squares, xrbm 51 squares | core 760 uA nominal | 2.55 to 3.52 at mid code | yes |

Attempt 2 showed that the pair, not the mirrors, set the spread. Attempt 3 narrowed it most,
but its current hardly rose with temperature, and the core then grew a low-frequency mode at
slow_cold or lost its ratio at fast_hot (doc/failures/bias_mismatch.md). Attempt 4 keeps the
first bias's slope with a quarter of the area of attempt 3, and xrbm brings typical back to
760 uA a branch.

tank_ac judged attempt 4 at every code. On the cells of 5182d5e (signoff sim) the samples ran
from 2.18 to 4.07, but there the start-up injector was still partly on and added current. With
the sense device widened (6da6645, doc/failures/startup_sense.md) sample 1 falls to 1.96 (run H,
samples 1.96 to 4.07), so the row stays pending with that figure. The next step would be a
larger pair that keeps the current's slope, for example a larger K ratio with a longer xrbm, which
was not tried.

## With the drawn fine bank

With the fixed tank MIM removed and the drawn bank's extraction in the macro, the tank is lighter
and every ratio rose: the eight samples read 2.14 to 4.39 in run DB (`.ci/run` on df431b8), so
the row is met. Nothing in the bias changed.
