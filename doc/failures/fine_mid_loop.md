# fine_mid stopped after the first code

**Seen.** The fine_mid deck ran its first sweep and then stopped with `RHS "c * 1000 + f"
invalid` and `&n: no such variable`, so it wrote one file of 129.

**Cause.** In ngspice a vector made with `let` belongs to the current plot. The loop counter and
the carrier estimate were first made after an `ac`, so they lived in that analysis's plot and
were gone once the next `ac` made a new one. fine_ac had the same fault for its loop flags.

**Fix.** Every vector that a loop carries across analyses is now made before the first
analysis, where it lives in the const plot and is found from every later plot.
