# Core current spread by the beta multiplier's pair

**Seen.** In the CI run of acc9479 (run G) the negative conductance ratio fell to 1.73 in mismatch
sample 1 at typical, against 2.77 without mismatch, and the eight samples ran from 1.73 to 3.44.
Widening the bias PMOS mirrors four times had not narrowed it.

**Cause.** We ran the operating point and the mid-code tank admittance of the whole macro for the
same eight seeds in a scratch deck (signoff's typical header with mismatch on, the cells of
3d2e1b1, schematic). The core current followed the beta multiplier's own current, which moved
from -26% to +21% of nominal, while the copies from the multiplier to the core stayed within about 5%.
The multiplier's pair (xna 2/0.5, xnb 8/0.5) had only 1 and 4 um^2 of gate, and its offset adds
straight to the 64 mV across xrbm, so a few millivolts of offset move the current by a tenth or
more.

**Fix.** xna and xnb keep their 1 to 4 ratio at 16 times the area (8/2 and 32/2). The longer
devices need less gate voltage, so xrn grew from 42 to 65 squares to keep about 0.2 V across the
pair under its cascodes, and xrbm went from 53.5 to 51 squares to bring the core back to 760 uA
a branch at typical. In the same scratch deck (cells of 5182d5e) the mid-code ratio over the eight
samples runs from 2.55 to 3.52, where it ran from 2.03 to 4.01. Over every coarse code in
tank_ac (run H, 54df12d) the worst sample gives 1.96, against 1.73 before, so the fix narrows the
spread but does not yet meet the row.

**Tried and dropped.** At 64 times the area (16/4 and 64/4) the spread of the core current fell
to -7/+7% and the mid-code ratio to 3.35 to 3.79. The current then rose far less with
temperature (741, 840 and 1042 uA a branch at slow_cold, typical and fast_hot, against 628, 760
and 1067 uA before). Bringing typical back to 760 uA with a longer xrbm cut fast_hot to 849 uA,
where a run at 840 uA gave a mid-code ratio of only 2.29. Keeping the higher current instead
made the low-frequency mode grow at slow_cold (doc/failures/low_frequency_mode.md). The 16-times
pair gives 600, 760 and 1121 uA, which is the slope that the core needs.
