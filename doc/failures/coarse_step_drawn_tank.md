# Coarse step on the drawn bank's tank

**Seen.** With the fixed tank MIM removed and the drawn fine bank's extraction in the macro, the
coarse steps at slow_cold rose to 144.2 to 157.1 ppm, ten of 48 over the specification's 150 ppm
(signoff sim of tank_ac at the three corners on ff30fe1), while fast_hot read 138.2 to 139.3 ppm.

**Cause.** The tank lost about 0.1 pF differentially, and the pulling of every unit rises as the
tank gets lighter. The wiring that replaced the MIM carries no capacitor corner, so the coarse
units' own MIM spread is no longer partly cancelled: the step's slow_cold over fast_hot ratio rose
from 1.03 to 1.10 (1.14 largest over smallest).

**Fix.** Every coarse unit's side was scaled by 0.968 (6% less area), which puts the steps at 128.4
to 146.3 ppm and the coarse ranges at 1035 ppm or more at every corner (run DB). The margin left
is 2.5% at both ends, so a later change of the tank must recheck both rows.
