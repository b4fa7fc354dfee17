# Coarse step at the bands that the trims keep

Our row coarse_step_kept holds every coarse step (coarse 0 to 16 at fine 64) at each band that
the controller's band search keeps for resonator errors of -1000 to +1000 ppm, at the three
corners, to the specification's 150 ppm. The trim bench finds the kept bands with the
controller's own bench on the model's running-carrier table, then runs the macro's AC at every
coarse code of those bands (`benches/coarse_bands.spice`). The locked rows hold the same steps at
band 2 only. Every figure here is the AC carrier of the schematic macro with the extracted fine
bank.

## Where the row stands

Run KB (signoff sim of trim at the three corners on the tree of 5210adf), largest step at each
kept band:

| Corner | Kept bands | Band 0 | Band 1 | Band 2 | Band 3 | Band 4 |
|---|---|---|---|---|---|---|
| typical | 1 to 3 | | 156.9 | 137.4 | 119.6 | |
| slow_cold | 0 to 2 | 194.1 | 169.2 | 146.3 | | |
| fast_hot | 2 to 4 | | | 130.5 | 115.7 | 101.9 |

## Why sizing cannot meet it

A step goes as Cm dC / (2 Cp^2), so at one corner the same coarse unit steps harder at a lighter
band. The ratios above are that pulling alone: 194.1 / 146.3 = 1.33 for band 0 and 1.16 for
band 1 at slow_cold, and 1.14 for band 1 at typical. The locked coarse ranges ask for at least
1024 ppm each way at band 2 at every corner, so band 2's steps must average at least 128 ppm.
At slow_cold the kept band 0 then steps at least 128 x 1.33 = 170 ppm with perfectly even
steps, whatever the units' size, grading or corner behaviour, because both rows bind the same
units at the same corner.

The kept band is lighter for two reasons that add. A resonator 1000 ppm low needs 1000 ppm more
pulling, which raises every step by about (1 + 1000/18400)^2 = 1.11 at typical, where the
pulling at mid code is about 18,400 ppm. At slow_cold the kit's capacitor and device corners
also put the untrimmed carrier about 1000 ppm below 2 GHz (Cchip 742 fF against 628 fF at
typical), so the trim needs about 2000 ppm more pulling there, and the band search keeps band 0
or 1. Even on a tank with no corner offset at all, the resonator's share alone leaves band 1 at
about 128 x 1.14 = 146 ppm with band 2's steps even to the last percent and its ranges at
exactly 1024 ppm. A bank of parallel units, whose step does not shrink as the band gets lighter,
cannot hold both rows.

## Attempts

Each attempt is a scratch copy of 5210adf with the change below. After a change to the tank at
band 2 the resonator's fm was scaled so that the running carrier at mid code is 2000.0 MHz at
typical, as `benches/resonator.spice` is tuned. Figures are signoff sim of trim, tank_ac and,
where named, tank_extra at the three corners.

| Attempt | Change | Kept steps, typical / slow_cold / fast_hot (ppm) | Band 2 ranges, least | Other rows seen |
|---|---|---|---|---|
| 1 | Band units 0.877 of their side (8.83 to 10.46 um), so band steps of 880 to 981 ppm; coarse units 0.973 of their side; fm scaled by 2000/2001.16 | band 1 152.7 / band 0 183.1, band 1 165.2 / band 2 131.2 | 1033.9 ppm (fast_hot up) | gm_ratio least 3.04; gm_ratio_heaviest 2.6 / 2.3 / 2.6; still two growing modes at the lightest tank at isel 7, slow_cold |
| 2 | Each coarse MIM (3.81 to 4.17 um) in series with an accumulation varactor, sky130_fd_pr__cap_var_lvt with 40 fingers of 1.09 to 1.30 x 0.5 um, gate held at vdd by an off PMOS; the unit's dC moves 1.143 / 0.854 of typical at slow_cold / fast_hot against 1.195 / 0.823, with an on-state Q of 43 against 56 | band 1 150.4 / band 0 177.3, band 1 154.7 / band 2 129.6 | 1027.1 ppm (fast_hot up) | gm_ratio least 2.79 (slow_cold) |
| 3 | Attempt 2's coarse units 3% larger, and each band MIM (18.2 to 21.5 um) in series with 117 to 164 varactor fingers of 1 x 0.25 um, so the band units' on state moves 0.951 / 1.030 of typical and takes part of the tank's corner spread away; fm scaled by 2000/1999.54 | band 1 153.2 / band 0 183.3, band 1 161.9 / band 2 124.1 | 985.7 ppm (fast_hot up), under 1024 | band steps up to 1509 ppm at fast_hot, over 1400; gm_ratio_heaviest 1.70 at fast_hot |

- Attempt 1 brings band 0 at slow_cold less far from band 2, which cuts the worst step by 11
  ppm. The lighter tank also lifts the ratio at the heaviest tank above 2 at every corner, a
  side result for the pending row gm_ratio_heaviest that was not carried further here.
- Attempt 2 makes the coarse unit nearly as large at fast_hot as at typical, so the ranges hold
  with smaller units, and typical's band 1 comes within 0.3% of the row. slow_cold stays at
  177.3 ppm, as the analysis expects. Every run with the varactor printed "Error: ... out of
  range for cosh" from the kit's varactor model during the operating point's iterations, which
  signoff counts as a failed run, so its slow_cold and typical figures were read by running the
  benches' posts by hand on the decks' completed output.
- Attempt 3 moves slow_cold's untrimmed running carrier from attempt 2's 1998.05 to 1998.81 MHz
  (its offset from 2 GHz from -975 to -595 ppm), but band 0 is still kept there for a resonator 1000 ppm
  low, and the larger band units break the fast_hot range and the band step.

The best figure is attempt 2's 177.3 ppm at slow_cold, with the locked ranges at 0.3% margin at
fast_hot. No attempt meets the row at slow_cold, and none is carried into the macro, which keeps
its 194.1 ppm. A bank whose coarse units hang behind the band capacitance, so that a lighter band
also couples the coarse units more weakly, would change the architecture and is not tried here.
