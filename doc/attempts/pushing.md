# Pushing at fast_hot

The specification allows 20 ppm of carrier movement across 1.71 to 1.89 V at mid code, at every
corner. Each attempt below was judged with the pushing bench (schematic, AC at five supplies).

| Attempt | Change | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Start | First core, main PMOS 75/0.25 in triode at 1.71 V | 49 ppm | not run | 59 ppm |
| 1 | Main PMOS 150/0.5 in saturation, cascoded NMOS sink in the core reference, own leg for pcasc, beta multiplier with a longer resistor and PMOS cascode | 15.8 ppm | 11.1 ppm | 28.1 ppm |
| 2 | Bias PMOS mirrors four times wider with shorter cascode-bias resistors, core cascodes 60/0.2 in their own n-wells | 12.1 ppm | 8.6 ppm | 18.7 ppm |
| 3 | As attempt 2, with pcasc taken from a unit current into a resistor to vss so that it no longer follows vdd | 8.9 ppm | 6.6 ppm | 13.0 ppm |
| 3, with band units | Attempt 3 with the band units in the coarse bank, band 2 | 9.6 ppm | 7.1 ppm | 13.8 ppm |

After attempt 1 the core current still moves 0.8% across the supply, and the tank capacitance
moves 1.2 to 1.4 fF, where the budget allots 0.5 fF to the PMOS drains. Tried and dropped within
attempt 1: lvt cascodes of L = 0.35 and 0.5, which moved the tank by about 4 fF, and a regular
cascode of L = 0.25, whose V_SG left no headroom for the pcasc leg at 1.71 V.

## Where the rest came from

We split the tank admittance at 2.004 GHz by block with zero-volt probes in a scratch copy of the
macro (schematic, fast_hot, mid code, 1.71 against 1.89 V). After attempt 1 the differential tank
capacitance fell by 2.49 fF across the supply, which matches the 28.1 ppm of the bench.

| Part | Change across the supply |
|---|---|
| NMOS pair, through the core current | -1.45 fF |
| PMOS cascode drains | -0.83 fF |
| Coarse bank | -0.17 fF |
| Fine bank | -0.05 fF |
| Divider input | 0.00 fF |

- The core current rose 1.29% at fast_hot, and the pair moves the tank by about 1.1 fF per
  percent of current. The beta multiplier's output leg rose 1.21% because its long cascode sat in
  triode at 1.71 V (V_SD of 0.35 V against a V_dsat of 0.38 V) and its NMOS cascode was at the
  edge. The lvt PMOS units of W = 1, L = 1 ran at 0.4 V of V_dsat when hot. The reference into the
  core rose 0.87%, and the core over its reference a further 0.43%.
- The cascode drain junction gives only 0.05 fF of the 0.83 fF. The rest follows the cascode's
  V_SD, which rose by 0.13 V with vdd, through its intrinsic capacitance and its output
  conductance.

## Attempt 2

- Every bias PMOS on pgate and pcgate is four times wider at the same length, so V_dsat falls to
  about 0.22 V at fast_hot. xrp is 78 um and xrn 42 um, which gives the long cascode about 0.2 V
  of margin at 1.71 V. xrbm is 53.5 um to bring the core back to its current at typical.
- The core cascodes are 60/0.2 in their own n-wells tied to their sources. Without the body
  effect the longer device fits the headroom. The reference cascode is 1/50 of it, and the pcasc
  diode matches its density and body tie.
- The core current now moves 0.43% at fast_hot and the core part of the tank 1.15 fF.

## Attempt 3

In attempt 2, pcasc still followed vdd, so the cascode V_SD grew by 0.14 V across the supply
and its drain capacitance with it. pcasc is now a unit current of the PMOS mirror into 55 um of
res_high_po to vss, about 0.14 V at slow_cold and 0.2 V at fast_hot. The supply step then lands
on the main source devices, whose V_SD the reference copies through the same pcasc, and the
cascode drains on the tank keep their bias. The main device keeps about 0.1 V of margin over
V_dsat at slow_cold and 1.71 V.

The scratch split after attempt 3 at fast_hot gives -0.77 fF for the core, -0.20 fF for the coarse
bank and -0.16 fF for the fine bank. The core current moves 0.54%, most of it because the
reference cascode's V_SD now falls with vdd while the core cascode's stays put. An offset of
20 mV in either direction on the reference cascode's gate, about twice the expected mismatch of
that small device, moved the fast_hot split by 0.07 fF (under 1 ppm).

The separate cascode wells are not in the schematic, because the kit has no wrapped device for
the n-well junction. A scratch run with the kit's ps2nw junction model, 45 um2 and 32 um on each
source node, added 0.06 fF (under 1 ppm) at fast_hot.

## Other rows

| Row | Attempt 2 | Attempt 3 | Bench and corner |
|---|---|---|---|
| gm_ratio, every coarse code at isel 5 | 2.63 to 3.68 | 2.64 to 3.68 | tank_ac, slow_cold |
| single_mode and single_mode_isel7 | 1 and 1 | 1 and 1 | tank_ac, slow_cold |
| bias_startup | 0.48 us | 0.46 us | bias_start, typical |
| supply_current | not run | 2.48 mA | system, typical |
| output_frequency | not run | 500.017 MHz | system, typical |

The operating point of the macro at typical and 1.8 V (schematic, scratch) draws 2.329 mA after
attempt 3 against 2.334 mA after attempt 1, with the core at 1.525 mA against 1.522 mA.

## Left for the banks

The off-state holders of both banks are PMOS devices with their bodies on vdd. At fast_hot and
at typical they conduct a little at V_SG = vbank, and the body effect turns them further off as
vdd rises, which takes capacitance off the tank. A scratch run with the holder bodies on vbank
took the bank part of the pushing from -0.36 to +0.06 fF at fast_hot and from -0.58 to
+0.01 fF at typical. The bias change of attempt 2 also made vbank follow vdd less (3.4 mV
against 11 mV at fast_hot), which is why the fine bank's share grew from -0.05 to -0.16 fF there.

The new cascodes also change the static tank capacitance. At typical and 1.8 V the chip side
is about 4.3 fF lighter than after attempt 1 (scratch AC), so the carrier at mid code sits about
35 ppm higher. The system bench reads 500.017 MHz at typical, inside the window, and the
resonator's fm_typ can be retuned once the banks settle.
