# Coarse steps above 150 ppm at the bands that the trims keep

**Seen.** The coarse units were sized on band 2, and tank_ac measures their steps there only.
At the bands that the band search keeps, the steps reach 156.9 ppm at band 1 at typical, and
169.2 ppm at band 1 and 194.1 ppm at band 0 at slow_cold, where a nominal resonator already
trims at band 1 (run KB, signoff sim of trim on 5210adf, schematic AC with the extracted fine
bank). fast_hot keeps bands 2 to 4 and stays at or below 130.5 ppm.

**Cause.** A step goes as the pulling squared, and a band lighter by one unit pulls about 14%
harder. The kept band is lighter than band 2 wherever the trim needs more pulling: for a
resonator below its nominal, and at slow_cold, whose capacitor corner puts the untrimmed carrier
about 1000 ppm low.

**Fix.** None that holds. The locked coarse ranges bind the same units at band 2, and at
slow_cold band 0 steps 1.33 times harder than band 2, so meeting both needs a bank whose coarse
step falls as the band gets lighter. Band spacing, coarse sizing and varactor-compensated units
were tried (doc/attempts/coarse_step_kept.md). The best, 177.3 ppm at slow_cold, was not carried
into the macro.

**Result.** The row coarse_step_kept is on the pending list at 194.1 ppm. The trim itself is not
affected, since the fine span scales with the coarse step (trim_residual within 1.64 ppm).
