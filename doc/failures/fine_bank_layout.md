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

**Tank wiring.** On the extraction every unit carries about 3 fF more from each tank node to
ground than in the schematic, from its bus and stubs, and the span at coarse 8 fell to 147 to
168 ppm on the first routing and 156 to 178 ppm on the third. The three attempts are in
`doc/attempts/fine_span_drawn.md`; the macro's fine rows stay on the schematic until a unit with
less tank metal is drawn.

**Balance of the tank nodes.** With the columns mirrored in pairs, res_p has nine lanes between
columns and res_n eight; joining both outer lanes of the dummy columns to res_n left res_p 35 fF
above it, because an outer lane has metal on one side only. res_n's ninth lane is now the left
outer lane with a vss plate drawn beside it, and the right outer lane is tied to vss: 431 and 427
fF. Drawing that plate also moved res_p's wiring by 30 fF, although no res_p wire lies within 17 um
of it, so Magic's hierarchical extraction of this array is uncertain by about 7% on a tank node's
wiring; the cause inside Magic was not looked for.
Two extractions of the same .mag files gave the same total capacitance on every net (8,705 fF in
all, 431 and 427 fF on the tank nodes) but split some code-line couplings differently among the
inner nodes, so element lists from two runs are not compared line by line.
