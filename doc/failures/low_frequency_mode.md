# Low-frequency mode at slow_cold

**Seen.** tank_ac at slow_cold (signoff sim, cells of 2b17b42) counted two growing modes at
isel 7 at every coarse code, and two at the lightest tank (band 0, coarse 0, fine 0). The second
crossing of the negative real axis sat between 428 and 513 MHz with up to -1.04 mS of
conductance. Those cells had the 64-times beta multiplier pair, which raised the core current
at slow_cold from 628 to 741 uA a branch, and a core pair widened from 48 to 72 um for the
heaviest tank.

**Cause.** Below the series resonance the resonator is about 1.06 pF of capacitance, and the
pair, with each gate tied to its own drain through res_high_po and lagged by its own gate
capacitance, can look inductive against it. The loop gain there grows with gm, so the mode is
worst when cold, at the lightest tank and at isel 7. A scratch AC sweep of the lightest tank at
isel 7 and slow_cold (schematic, 100 points a decade from 100 MHz to 1 GHz) gave the conductance
at that crossing for each version of the core.

| Core and bias | Conductance at the low crossing, isel 7 |
|---|---|
| 48 um pair, first bias (cells of 3d2e1b1) | +0.002 mS |
| 48 um pair, 64-times bias pair | -0.38 mS |
| 72 um pair, 64-times bias pair | -1.04 mS |
| 72 um pair, 16-times bias pair | -0.29 mS |
| 48 um pair, 16-times bias pair, xrbm 51 (present) | +0.11 mS |

A smaller coupling MIM or a shorter gate resistor damps the mode, but cost the carrier's ratio
at fast_hot far more (a 691 ohm gate resistor gave 1.35 at the heaviest tank).

**Fix.** The core pair stays at 48 um and the bias keeps its rise with temperature, so slow_cold
runs at 600 uA a branch. The earlier cells passed with almost no margin, and the present ones
keep 0.11 mS. tank_ac counts the modes at every corner.

**Seen again with the drawn fine bank.** With the fixed tank MIM removed and the bank's
extraction in the macro, tank_extra at slow_cold counted two growing modes at the lightest tank
at isel 7 (signoff sim on 6dd0f16). The low crossing sits at 447 MHz with -0.007 mS, where the
heavier tank had +0.11 mS. The lighter tank raised every gm ratio (2.75 at least at slow_cold
against 2.52), so a smaller coupling MIM or a shorter gate resistor can now be traded for the
damping. Not done yet: the row is pending.
