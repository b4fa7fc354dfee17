# fine_mid stopped after the first code

**Seen.** The fine_mid deck ran its first sweep and then stopped with `RHS "c * 1000 + f"
invalid` and `&n: no such variable`, so it wrote one file of 129.

**Cause.** In ngspice a vector made with `let` belongs to the current plot. The loop counter and
the carrier estimate were first made after an `ac`, so they lived in that analysis's plot and
were gone once the next `ac` made a new one. fine_ac had the same fault for its loop flags.

**Fix.** Every vector that a loop carries across analyses is now made before the first
analysis, where it lives in the const plot and is found from every later plot.

**Again in tank_ac.** The band sweep added to tank_ac made its counter after an `ac`, and the
first runs at the three corners stopped with `&b: no such variable`, so the band, lightest and
heaviest figures were missing. The counter is now made with the others before the first
analysis.
