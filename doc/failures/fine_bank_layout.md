# Fine bank layout: extraction view, flat GDS and the tank wiring

**Capacitor cells counted twice.** The first extraction of the drawn bank gave a span of 303.7 ppm
at typical, 19% above the schematic, and the sum of 128 unit copies came out 7% below the whole
bank. Magic extracts the kit capacitor cells as devices (the cell is a primitive), but where other
cells lie within its coupling halo of 8 um it re-extracts their fingers as wiring too, and added
about 1 fF between C0 and C1 and between C0 and the m3 plate of each cell, which the kit's model
of the cell already holds. `layout/cap_abstract.tcl` now stands in for the kit cell during Magic's
extraction only: a primitive with the kit cell's name and ports that keeps the m3 plate, the m1
frame and corner of C0 and the centre bar of C1, the shapes the bank's wiring touches and sees.
After it the whole bank and the sum of its unit copies agreed within 1.4% (159.5 against 157.3
ppm at typical). DRC, signoff's LVS and the GDS use the kit's own cell.

**Flat GDS.** signoff writes the layout out as flat GDS before it extracts it, and there the kit
capacitor cells are plain metal: its LVS finds none of them, and its Magic DRC flags each cell's
own via1 pieces (10 markers a cell alone). Both are on `signoff/pending` as tool items, and
`layout/own_checks.sh` stands in: netgen on the simulated netlist and Magic's markers outside the
cells' finger squares. That check found the one error of the bank's own, a via2 of the leftmost
tank lane that hung 0.14 um off the end of its strap; the straps now run 0.5 um past the array.

**Tank wiring.** On the first drawing every unit carried about 3 fF more from each tank node to
ground than in the schematic, from its bus and stubs, and the span at coarse 8 fell to 147 to
168 ppm on the first routing and 156 to 178 ppm on the third (Fine span of the drawn bank).
The bench tank_metal of `signoff/fine_bank.toml` now measures that wiring: a 2x2 AC at 2 GHz of
the extracted bank alone against the schematic bank alone at fine 0, vdd 1.8 V, vbank 0.78 V and
a tank common mode of 0.70 V (the macro's op at typical), each tank node driven through 50 ohm.
The kit capacitor cells are in both banks, so only the wiring is left in the difference.

| Drawing | res_p to other nets | res_n to other nets | across | run |
|---|---|---|---|---|
| third routing (92c7aa0) | 427.8 fF | 423.8 fF | 10.9 fF | signoff sim of tank_metal at typical on dc8edc6's bench, 92c7aa0's layout |
| tank bus along the real rows only, 0.14 um bus and stubs, no ninth res_n lane | 328.3 fF | 332.2 fF | 10.6 fF | signoff sim of tank_metal at typical on dc8edc6 |

The same drawing reads 326.6 / 330.4 fF at slow_cold and 329.1 / 333.0 fF at fast_hot, since the
extraction's capacitors carry no corner. The row tank_metal (at most 200 fF a node) is not met.
Magic gives every um of m2 about 86 aF to vss, most of it the fringe of its two edges whatever
its width, and a stub under the kit cells' m3 plates about 130 aF. What is left a unit is about
1.2 fF of lane (19.4 um shared by two columns), 1.1 fF for the three stubs to the top caps (2.9 um
each, 2 um of it under the plates) and 0.2 fF of straps. A lane 1.0 um wide instead of 1.6 um
shortens each stub but brings the bus closer to the plates, and read 312 / 299 fF to vss.
Reaching 200 fF needs a shorter unit (two cap columns a half) with the top caps turned so that
their C1 bar leaves towards the lane, which moves the C0 contact too.

**The unit switched part.** The unit extracted alone by `make layout` (on
dc8edc6's layout), next to the schematic unit in an ngspice AC at 2 GHz from res_p with res_n
held through 50 ohm, the same bias as tank_metal, gives:

| Corner | off, extracted | on, extracted | switched, extracted | switched, schematic |
|---|---|---|---|---|
| typical | 4.90 fF | 5.21 fF | 0.305 fF | 0.391 fF |
| slow_cold | 5.42 fF | 5.75 fF | 0.328 fF | 0.399 fF |
| fast_hot | 4.40 fF | 4.67 fF | 0.272 fF | 0.362 fF |

The narrower stubs took about 0.03 fF of res_p to inner-node coupling, which was part of C0, so
the switched part fell from 0.32 fF. Each inner node still carries about 3.3 fF to vss and 1.25
fF to vdd on extraction; moving the vdd bus 0.16 um away from the inner bus took only 0.12 fF off
the latter, and nearly all of it is one element of Magic's extraction that was not traced to a
shape. The unit is unchanged, and the switched part stays below the schematic's 0.40 fF.

**Fine span in the macro.** With this drawing the span at coarse 8 is 220.1 ppm at typical
(signoff sim of fine_span_mid at typical on dc8edc6), against about 255 to 265 ppm wanted.

**The four-cell unit.** The unit is now four kit cells a half, 15.52 um high: three C0 cells to
the tank and one C1 cell to vss, third from the bottom. The C1 cell is turned round, its centre
bar on the inner node and its C0 corner on vss through a via2 into its plate, because the kit's
model gives the C0 terminal 0.55 fF to the plate and shield against 0.18 fF on the centre bar.
The inner and vdd buses are 0.14 um wide, the vdd bus sits 0.15 um further from the inner bus,
and the holder's n-tap strap runs 0.5 um above its ring, away from the holder's drain strap. The
lanes between the plates are 1.9 um. The switches and the code bar kept their places and the
holders moved 0.5 um down, since the 3.88 um taken off came out of the gap above the holders.

The bench unit_switch of `signoff/fine_bank.toml` (`meas/unit_switch.py`) gives the unit's off and
on capacitance from res_p, the unit extracted alone beside its schematic, the same bias and drive
as tank_metal, code low then high. On 79580bf:

| Corner | off, extracted | on, extracted | switched, extracted | switched, schematic |
|---|---|---|---|---|
| typical | 4.424 fF | 4.779 fF | 0.355 fF | 0.486 fF |
| slow_cold | 4.934 fF | 5.325 fF | 0.391 fF | 0.510 fF |
| fast_hot | 3.938 fF | 4.244 fF | 0.307 fF | 0.428 fF |

The schematic unit now switches more than the extracted one by about a third, since its C1 is
sized for the inner node's wiring on the extraction. The tank metal is 330.6 fF on res_p and
309.9 fF on res_n (signoff sim of tank_metal at typical on 79580bf), against 328.3 and 332.2 fF
before. The shorter lanes took about 20 fF off res_n, but res_p did not fall: in the bank's
hierarchical extraction the units' own res_p wiring comes out as before, while Magic's correction
for the bus that two mirrored units both draw is -5.4 fF on res_p and -26.9 fF on res_n (attempt
4's extraction), which was not traced further. Lanes of 1.0 um read 348.8 fF and gave 36 DRC
markers of the bank's own, and 2.2 um read 328.4 fF but took the span down to 254.7 ppm.
The span at coarse 8 is then:

| Corner | fine_span_mid | run |
|---|---|---|
| typical | 257.6 ppm | signoff sim of fine_span_mid at typical on 79580bf |
| slow_cold | 247.6 ppm | signoff sim of fine_span_mid at slow_cold on 79580bf |
| fast_hot | 258.6 ppm | signoff sim of fine_span_mid at fast_hot on 79580bf |

**Balance of the tank nodes.** With the columns mirrored in pairs, res_p has nine lanes between
columns and res_n eight. With the bus in every dummy unit, res_n needed a ninth lane on the left
dummy column's outer edge to reach res_p. With the bus along the real rows only, that lane added
20 fF to res_n alone, and without it the two nodes read 328.3 and 332.2 fF. The vss plate beside
the left dummy column stays: without it Magic's extraction moved res_p's wiring by about 25 fF up
and res_n's by 17 fF down, although no tank wire lies within 17 um of it, so Magic's hierarchical
extraction of this array is uncertain by about 7% on a tank node's wiring; the cause inside Magic
was not looked for.
Two extractions of the same .mag files gave the same total capacitance on every net (8,705 fF in
all, 431 and 427 fF on the tank nodes) but split some code-line couplings differently among the
inner nodes, so element lists from two runs are not compared line by line.
