# Fine span of the drawn bank

The specification's fine span of at least 180 ppm at every coarse code holds for the drawn bank
too: its own configuration, `signoff/fine_bank.toml`, holds fine_span_drawn, the span at coarse 8
from the whole macro at fine 0 and fine 128 with the extracted bank and the schematic core
(bench fine_span_mid). The schematic gives 255 ppm at typical at the same code. Attempts 1 to 3
are the five-cell unit drawn differently, and from attempt 4 on the unit is four cells a half, each judged with `signoff sim` of fine_span_mid
on the extraction that `make layout` writes (capacitance only, the kit's capacitor cells kept as
devices through their extraction view, dummy units left out).

| Attempt | Layout | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | Units side by side, each with its own res_p and res_n bus in the lane under the kit cells' m3 plates, 0.3 um m2, straps 0.6 um apart | 158.7 | 146.5 | 167.6 |
| 2 | Columns mirrored in pairs so that two columns share each tank bus (nine lanes a node), lanes 1.6 um wide outside the plates | 166.0 | not run | not run |
| 3 | As 2, with 0.2 um buses and 2 um between the straps, and res_n's ninth lane beside a vss plate like an inner lane | 168.9 | 155.7 | 178.0 |

Between attempts 1 and 3 the span rose by 6% only. The commit that followed (dc8edc6) cut the tank
bus to the real rows and narrowed it to 0.14 um, which gave 220.1 ppm at typical with the
five-cell unit.

The attempts below change the unit itself. Tank metal is the bench tank_metal (the worse node,
then the other), the unit is the bench unit_switch (off, on and switched capacitance from res_p of
the unit extracted alone) and the span is fine_span_mid, all `signoff sim` of `signoff/fine_bank.toml`
at typical on the commit named, each after `make layout`.

| Attempt | Unit | Commit | Tank metal | Unit off / on / switched | fine_span_mid |
|---|---|---|---|---|---|
| 4 | Four cells a half (three C0, one C1), 15.52 um high, devices and code bar where they were | c4671b2 | 331.9 / 310.2 fF | 4.450 / 4.794 / 0.344 fF | 248.8 |
| 5 | As 4, 0.14 um inner and vdd buses, the vdd bus 0.15 um further from the inner bus and its n-tap strap moved away from the holder's drain strap | 3becf63 | 331.3 / 309.5 fF | 4.446 / 4.795 / 0.349 fF | 252.4 |
| 6 | As 5, the C1 cell turned round: its centre bar on the inner node and its C0 corner on vss | 3f51302 | 334.1 / 312.3 fF | 4.438 / 4.795 / 0.357 fF | 256.4 |
| 7 | As 6, 1.0 um tank lanes | not kept | 348.8 / 324.6 fF | not run | not run, 36 DRC markers of its own |
| 8 | As 6, 2.2 um tank lanes | not kept | 328.4 / 308.4 fF | 4.421 / 4.774 / 0.353 fF | 254.7 |
| 9 | As 6, 1.9 um tank lanes | 79580bf | 330.6 / 309.9 fF | 4.424 / 4.779 / 0.355 fF | 257.6 |

Attempt 9 is what is drawn. The five-cell unit with four C0 cells was not drawn, because the
switched part goes as C0^2/(C0 + C1t) and a fourth C0 cell would raise it by about half, far past
the span wanted. From attempt 6 on, tank_metal compares against a schematic whose unit loads the
tank 3.5 fF less at fine 0 (its inner node is lighter), so about 3.5 fF of the rise from attempt
5 to 6 is the reference and not the drawing.

## Why the span falls

The extraction of attempt 3 puts 378 fF between res_p and vss, 36 fF to the code lines and 11 fF
to res_n, and 374 fF between res_n and vss: about 3 fF a unit on each node, where the schematic
estimates 20 fF of wire for each tank node for both banks together. One unit alone, extracted,
shows the split: its off capacitance seen from res_p is 5.10 fF against 1.88 fF in the schematic,
and its on capacitance 5.41 fF against 2.27 fF, so the switched part falls by 20% (0.32 against
0.40 fF, an ngspice AC of the unit alone at 2 GHz and typical), while the fixed part grows by
3.2 fF. The switched part falls because each inner node carries about 4.7 fF more to ground:
3.2 fF to the plates and the substrate and 1.3 fF to the vdd bus that runs beside its bus. Almost
all of the fixed part is the unit's tank bus along its 19.4 um height and the three stubs to its
C1 terminals (Magic's tech file gives metal 2 about 38 aF of fringe to the substrate for each um of edge). The
tank gains about 0.2 pF differentially, and the pulling of a BVD resonator falls with the square
of the load, so with the unit's own 20% every fine step falls by about a third; the coarse and
band units, not simulated with the drawn bank, would lose their share of the pulling too.

## What the attempts show

The three attempts changed the tank wiring only. The bus and stub length comes from the unit's
height: five 3.88 um kit cells a half, stacked. No routing of the same unit gets the fixed part to
the few percent of the tank that the fine step needs, since the fine step of the schematic already
uses most of the 1.4 to 2.8 ppm window over the corners (1.48 to 2.48 ppm). Attempts 4 to 9 took the other road: a shorter unit with one C1 cell a half,
so that the switched part on the extraction comes back to what the span needs.
