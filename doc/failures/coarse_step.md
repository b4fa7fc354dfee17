# Coarse steps above 150 ppm

**Seen.** The first coarse bank stepped 185 to 187 ppm at typical (tank_ac, schematic),
against the specification's 150 ppm, with a range of about 1490 ppm each way.

**Cause.** The chip side added only 447 fF of differential capacitance at mid code, where the
plan has about 0.85 pF. With Cp = Ce + Cchip near 1.45 pF the pulling was about 13 ppm/fF, and a
14.5 fF unit stepped 186 ppm.

**Fix.** Four 10.65 um MIM squares on each tank node raise Cchip to about 0.70 pF at mid code,
and the units run from 3.71 to 4.06 um a side (about 1.3 times in area from the first to the
last code, which keeps the step even as the pulling falls along the code).

**Result.** Scratch AC runs of the macro (schematic) give mean steps of 134 to 137 ppm at
typical, 129 to 132 ppm at slow_cold and 137 to 141 ppm at fast_hot, a slow to fast ratio of
1.07, and ranges of at least 1040 ppm each way. The band units, which the plan puts in place of
this fixed MIM, are not built yet.
