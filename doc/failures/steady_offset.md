# Steady record read no cycles

**Seen.** `make steady` ran 250 ns at each corner and then failed in its post with "too few
cycles in the steady window" at all three corners, although the tank wave swung 0.48 V peak.

**Cause.** The kick source stays in series with the motional arm, so Cm carries about
vkick Cp/(Cm + Cp) of DC, 14.3 V with a kick of 14.81 V. That offset was larger than the Cm
swing of 13.8 V, so the Cm voltage never crossed zero and the envelope found no half cycles. The
earlier record had started from a smaller kick, where the offset stayed below the swing.

**Fix.** The post takes the mean out of both waves over the window before the envelope. A test
writes a Cm wave whose DC exceeds its swing and checks the recorded kick.
