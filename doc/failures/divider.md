# Divider that never divided

**Seen.** The first cml_div2 held both latch outputs equal and left its 1 GHz output at vdd
for a 2 GHz input of 0.2 to 0.45 V on each tank node, at typical, slow_cold and fast_hot.
With its pairs four to five times wider it divided at slow_cold from 0.1 V, but needed 0.2 V
at typical and 0.3 V at fast_hot, where the tank gives only about 0.2 V.

**Cause.** The track and hold pairs ran near 0.4 V of overdrive at about 80 uA, so the hold
loop gain was below one and the latches could not regenerate. Widening them raised the gain but
slowed the ring and left the clock pairs starved of swing at the fast corner.

**Fix.** A CML preamplifier (nfet_01v8_lvt 4/0.15, 8.7 kohm loads, 160 uA) ahead of the latches
gives the clock pairs a full swing from a small tank signal, and its load drop puts the clock
common mode near vcmin so the clock pairs stay saturated. The latch pairs are 6/0.15 with 2 kohm
loads and 200 uA tails, for a hold loop gain of 2.1 to 2.2 at the three corners.

**Result.** On a scratch bench of bias, cml_div2, static_div2 and clk_buffer with the
clock generator's load, fed from 100 ohm sources (transistors, schematic), the chain divides by
exactly 4 with a full-swing output from 0.05 V to 0.4 V on each node at typical, slow_cold and
fast_hot. At typical it fails at 0.025 V. cml_div2 draws 0.74 mA at typical.

The divider bench and its swing_margin row now cover this (500 ohm of res_high_po a side, every
step started from the operating point, schematic). The chain divides by exactly 4 down to 35 mV
at typical and fast_hot, where 25 mV free-runs, and down to the last step of 25 mV at slow_cold,
so typical's own swing of 0.25 V on each node gives a margin of 7.1. slow_cold and fast_hot have
no recorded steady swing yet, and their margins are not judged.
