# Negative conductance ratio at the heaviest tank

The heaviest tank is band 4, coarse 16 and fine 128, which code_load can set. Our own row asks
for a ratio of at least 2 there, at isel 5 and every corner. The ratio is the chip's negative
conductance over the resonator's, both at the carrier. Each figure below is from the schematic
at slow_cold, the worst corner, read from an AC sweep of the same netlist as tank_ac (a scratch
deck with signoff's slow_cold header and the macro's cells, narrow sweep around the carrier).

| Tank | Chip conductance | Resonator conductance | Cchip | Ratio |
|---|---|---|---|---|
| band 2, coarse 16, fine 128 | -2.25 mS | 0.91 mS | 983 fF | 2.46 |
| band 4, coarse 16, fine 128 | -2.15 mS | 1.21 mS | 1265 fF | 1.77 |

The resonator's conductance at the parallel resonance grows about as the square of the tank
capacitance, so the two band units that turn on above band 2 raise it by a third. Their switch
loss costs only 0.1 mS of the chip's conductance. A lossless bank would therefore still give
only 1.85, and the gap is in the core's transconductance at 1.5 mA.

| Attempt | Change | Ratio, heaviest | Ratio, band 2 | Kept |
|---|---|---|---|---|
| 1 | Band switches 120 um in place of 60 um | 1.84 | 2.43 | no |
| 2 | Band switches 120 um and coarse switches 16 um | 1.87 | 2.47 | no |
| 3 | isel 7 (2.0 mA in the core) with the bank as built | 2.34 | 3.22 | no |

Attempts 1 and 2 recover part of the switch loss, but the larger junctions add 25 fF to the
band 2 tank, so its own ratio falls. Attempt 3 meets the row with margin. It is the fallback
that the architecture names (the default moves to isel 7 and the design review records the
core's 0.5 mA over its budget), and it changes the operating point of every bench, the pushing
and the recorded steady state, so it is not taken as the default here. Until it is, the row
stays pending. The attempts were run on the cells before the bias and cascode change made for
pushing. On the present cells the tank_ac bench in CI gives 2.00 at typical, 1.83 at slow_cold
and 1.99 at fast_hot, so the row is still missed at two corners. A further route at 1.5 mA is a larger coupling capacitor
against the pair's gate capacitance, which by our estimate divides the gate drive by about 0.8, with the
gate resistor scaled down to hold the coupling corner near 300 MHz.

## Attempts with the bias under mismatch work

The beta multiplier's pair was enlarged for mismatch (doc/failures/bias_mismatch.md), first 64
times, which raised the core current at slow_cold and typical, and then 16 times with a shorter
xrbm, which is the present bias. The figures below are from the same kind of scratch deck, at the
corner shown, schematic.

| Attempt | Change | slow_cold | fast_hot | typical, mid code | Kept |
|---|---|---|---|---|---|
| 4 | 64-times bias pair, core pair 48 um | 2.15 | 1.93 | 3.59 | no |
| 5a | As 4, coupling MIM 13 x 13.2 um, gate resistor 3.2 squares | 2.06 | 1.76 | 3.39 | no |
| 5b | As 4, core pair 60 um, 20 fingers | 2.30 | 2.06 | 3.81 | no |
| 5c | As 4, core pair 72 um, 24 fingers | 2.37 | 2.12 | 3.87 | no |
| 5d | As 4, core pair 84 um, 28 fingers | 2.37 | 2.08 | 3.85 | no |
| 6 | 16-times bias pair, xrbm 51, core pair 48 um (present) | 1.74 | 2.11 | 3.23 | yes |

The larger coupling capacitor loads the drains more than it adds gate drive. A wider pair runs
at a lower overdrive and gives more gm for the same current, until its drain capacitance takes
the gain back near 84 um. Attempts 4 and 5 were dropped because the extra gain when cold let the
low-frequency mode grow at slow_cold (doc/failures/low_frequency_mode.md). The present bias
gives more current when hot and less when cold. tank_ac (signoff sim on the cells of 5182d5e)
gives 1.74 at slow_cold, 1.9995 at typical and 2.11 at fast_hot, so the row is met only at
fast_hot. That is the corner that needs the heaviest tank. The untrimmed carrier runs about
1600 ppm high at fast_hot, so a resonator 1000 ppm high there asks for about 2600 ppm more
capacitance than mid code, while at typical and slow_cold even such a resonator is trimmed
with band 3 or lighter. The row stays pending with these figures.
