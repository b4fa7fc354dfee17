# Pushing at fast_hot

The specification allows 20 ppm of carrier movement across 1.71 to 1.89 V at mid code, at every
corner. Each attempt below was judged with the pushing bench (schematic, AC at five supplies).

| Attempt | Change | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Start | First core, main PMOS 75/0.25 in triode at 1.71 V | 49 ppm | not run | 59 ppm |
| 1 | Main PMOS 150/0.5 in saturation, cascoded NMOS sink in the core reference, own leg for pcasc, beta multiplier with a longer resistor and PMOS cascode | 15.8 ppm | 11.1 ppm | 28.1 ppm |

After attempt 1 the core current still moves 0.8% across the supply, and the tank capacitance
moves 1.2 to 1.4 fF, where the budget allots 0.5 fF to the PMOS drains. Tried and dropped within
attempt 1: lvt cascodes of L = 0.35 and 0.5, which moved the tank by about 4 fF, and a regular
cascode of L = 0.25, whose V_SG left no headroom for the pcasc leg at 1.71 V.
