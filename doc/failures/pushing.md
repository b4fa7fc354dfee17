# Pushing of the first core

**Seen.** The first core moved the carrier by 49 ppm at typical and 59 ppm at fast_hot across
1.71 to 1.89 V, against the specification's 20 ppm. With ideal current sources in place of its
PMOS sources it moved 0.15 ppm.

**Cause.** The main PMOS of each source sat at about 0.3 V of V_SD, in triode, so the cascode
had no headroom. The core current rose 4.3% across the supply, and the carrier moves about
11 ppm per percent of core current. The beta multiplier's own PMOS also sat in triode and its
current moved 1.1% with the supply.

**Fix.** The main devices are now 150/0.5 (V_SD about 0.37 V against a V_dsat of 0.19 V at
1.71 V), the core reference has a cascoded NMOS sink and its own leg for pcasc, and the beta
multiplier has a longer resistor and a longer PMOS cascode.

**Result.** The core current now moves 0.8% across the supply at each corner. The pushing bench
(schematic) gives 16.2 ppm at typical and 11.3 ppm at slow_cold, but 29.0 ppm at fast_hot, so
the row stays pending there. The rest comes from the beta multiplier's 0.44% and the cascode's
low output resistance, and the cascode's source capacitance still moves the tank by 1.2 to
1.4 fF across the supply against an allotment of 0.5 fF.

**Second fix.** The rest came from the beta multiplier's cascode in triode at fast_hot and from
pcasc following vdd, which moved the cascode drains on the tank. The bias mirrors are four
times wider, the core cascodes are 60/0.2 in their own wells, and pcasc is a unit current into
a resistor to vss. The pushing bench (schematic, band 2) now gives 9.6 ppm at typical, 7.1 ppm
at slow_cold and 13.8 ppm at fast_hot. The attempts are recorded in doc/attempts/pushing.md.
