# trimclock datasheet

trimclock is a 500 MHz clock macro for SKY130 (sky130A). A cross-coupled NMOS pair sustains an
external BAW resonator at 2 GHz, and a current-mode divide-by-2, a static divide-by-2 and a
buffer deliver clk_out to the chip's clock generator. Three thermometer-coded capacitor banks
(band, coarse and fine) pull the carrier, and the trim controller sets them at production test
against the tester's 10 MHz reference. In the product the fused codes are loaded with no clock.

The figures below are from the schematic netlists with kit devices, junction areas and estimated
wire loads, with the drawn fine bank's extraction in the macro, unless a row says model. Rows
marked extracted are those of the fine bank itself. Every figure names its run, and the runs are
listed at the end.

## Block diagram

```
   vdd ──────────────┬──────────────────────────────┐
 isel[2:0] ─► [bias] ├─ pbias, pcasc ─► [osc_core] ──┼── res_p ●──┐
               │     │                   tank ═══════┼── res_n ●──┴─ BAW resonator (off-macro)
               │     │                     ╪══ [coarse_bank] ◄── band[3:0], coarse[15:0] ◄─┐
               │     │                     ╪══ [fine_bank]   ◄── fine[127:0] ◄─────────────┤
               │     └─ vbank ─────────────┘                                               │
               └─ ncml, vcmin ─► [cml_div2] ◄═ tank                                        │
                                    ║ 1 GHz                                                │
                                [static_div2] ─► [clk_buffer] ─► clk_out 500 MHz           │
                                                                   │                       │
                                     ref_clk 10 MHz ─► [trim_ctrl] ◄┘ clk_in               │
                                     fuses (*_set) ──►      └──────────────────────────────┘
```

## Pins

| Macro port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| res_p, res_n | analog | Resonator terminals, which are the tank nodes |
| clk_out | output | 500 MHz CMOS clock, loaded by a sky130_fd_sc_hd__clkbuf_8 and 50 fF of wire |
| isel[2:0] | input | Core current 250 uA x (isel + 1), default 5 |
| band[3:0] | input | Thermometer code, default 2 (band[1:0] set) |
| coarse[15:0] | input | Thermometer code, a 1 adds capacitance and lowers the carrier |
| fine[127:0] | input | Thermometer code, a 1 adds capacitance |

| trim_ctrl port | Direction | Description |
|---|---|---|
| ref_clk | input | 10 MHz reference |
| rst_n | input | Asynchronous reset, active low, to band 2, coarse 8, fine 64 |
| start | input | A rising edge starts a trim |
| clk_in | input | The macro's clk_out |
| target[19:0] | input | Count expected in 32 ms, 1,000,000 for a 10 MHz reference |
| code_load | input | While high, the bank outputs follow the set inputs with no clock |
| band_set[2:0], coarse_set[4:0], fine_set[7:0] | input | Binary codes from the fuses |
| band[3:0], coarse[15:0], fine[127:0] | output | Thermometer codes to the banks |
| busy, done, fail | output | Status |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -20 | 27 | 100 | C |
| Resonator (BVD bench model) | | Ce 1.0 pF, Cm 60 fF, Qm 1000 | | |
| Resonator error before trim | -1000 | | 1000 | ppm |

The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.71 V, -20 C, high resistors and
capacitors) and fast_hot (ff, 1.89 V, 100 C, low resistors and capacitors). The resonator's
motional frequency is tuned once, at typical, so that the running macro at band 2, coarse 8 and
fine 64 gives clk_out at 500 MHz.

## Electrical characteristics

Min and Max are the smallest and largest figure over the three corners, and Typ is the figure at
typical. Where a corner gives a range over codes, the range is shown. isel is 5 unless stated.

| Parameter | Conditions | Min | Typ | Max | Unit | Source, run |
|---|---|---|---|---|---|---|
| Carrier, untrimmed, running | mid code | 1997.93 | 1999.96 | 2002.50 | MHz | schematic, KB |
| Output frequency | mid code, typical only | | 499.981 | | MHz | schematic, DB |
| Divide ratio | mid code | 4.0000 | 4.0001 | 4.0002 | | schematic, DB |
| Supply current | typical, 1.8 V, 27 C | | 2.48 | | mA | schematic, DB |
| Core current, both branches | mid code, other isel in the table below | 1197 | 1520 | 2242 | uA | schematic, PN |
| Conductance ratio, least over coarse codes | band 2, spec at least 2 | 2.76 | 3.02 | 3.03 | | schematic, DB |
| Conductance ratio, heaviest tank | band 4, coarse 16, fine 128 | 1.92 | 2.16 | 2.22 | | schematic, DB |
| Growing modes | every coarse code at isel 5 and 7, lightest and heaviest tanks | 1 | 1 | 2 | | schematic, DB |
| Coarse range up from mid code | band 2, spec at least 1024 | 1035 | 1095 | 1159 | ppm | schematic, DB |
| Coarse range down from mid code | band 2, spec at least 1024 | 1041 | 1081 | 1123 | ppm | schematic, DB |
| Coarse step | every step at band 2, spec at most 150 | 128.4 | 134.2 to 137.4 | 146.3 | ppm | schematic, DB |
| Band step | coarse 8, fine 64 | 1141 | 1156 to 1190 | 1203 | ppm | schematic, DB |
| Fine step | every code at coarse 0, 8 and 16, band 2, extracted bank in the macro, spec 1.4 to 2.8 | 1.66 | 1.75 to 2.36 | 2.36 | ppm | extracted, DB |
| Fine span, least over coarse codes | every coarse code, band 2, extracted bank in the macro, spec at least 180 | 218 | 230 | 234 | ppm | extracted, DB |
| Pushing | 1.71 to 1.89 V, mid code | 7.0 | 9.5 | 14.2 | ppm | schematic, DB |
| Start-up time constant | 10 mV kick, coarse 16, fine 128 | 79.2 | 80.6 | 92.0 | ns | schematic, DB |
| Bias start-up | core current within 5% of final, after supply ramps of 1 us and 1 ms | 0.59 | 0.68 | 0.89 | us | schematic, DB |
| Steady tank swing | peak differential, mid code, earlier tank | 0.408 | 0.493 | 0.595 | V | schematic, steady |
| Divider swing margin | steady swing on a node over the least swing that divides by 4 | 7.04 | 7.04 | 8.50 | | schematic, DB |
| Amplitude drift | over 100 carrier cycles | 0.26 | 0.27 | 0.96 | % | schematic, DB |
| Trim residual | resonator errors of -1000 to +1000 ppm in 100 ppm steps, spec within 3 | -1.16 | -0.65 to 1.40 | 1.64 | ppm | model with the controller's bench, DB |
| Phase noise at 100 kHz | estimate, spec at most -118 | -101.77 | -99.23 | -97.19 | dBc/Hz | model, DB |
| Phase noise at 100 kHz, thermal term alone | estimate | -125.49 | -124.52 | -122.97 | dBc/Hz | model, PN |
| Carrier sensitivity to the core current | isel 4 to 6 | 1102 | 1238 | 1166 | Hz/uA | schematic, PN |
| Model agreement, offset against coarse code | spec within 10 | -0.072 | -0.061 to 0.060 | 0.076 | ppm | model and schematic, DB |
| Running carrier below the AC carrier | mid code, recorded swing | 372.0 | 518.1 | 658.0 | ppm | schematic transient and model, KB |
| Start-up time constant from the model | coarse 16, fine 128 | 76.2 | 76.8 | 87.7 | ns | model, KB |
| Trim time | 10 MHz ref_clk | | 640.07 | | ms | logic bench, T1 |

Notes on the table:

- The running carrier sits 372, 518 and 658 ppm below the AC carrier at slow_cold, typical and
  fast_hot, a large-signal shift that the trim absorbs because it counts the running clock.
- The coarse step is above 150 ppm at bands 0 and 1 at slow_cold (up to 194.1 ppm) and at band 1
  at typical (up to 156.9 ppm), which fails the specification's 150 ppm and is on the pending
  list. These are the bands that the band search keeps there, since a lighter band pulls harder
  (schematic, run KB).
- The conductance ratio at the heaviest tank misses 2 at slow_cold. Only a fast die with a
  resonator well above nominal trims to that tank.
- Two modes grow at the lightest tank (band 0, coarse 0, fine 0) at isel 7 and slow_cold (run
  DB), where the low-frequency crossing at 447 MHz has -0.007 mS (signoff sim of tank_extra on
  commit 6dd0f16, the same cells). Every other tank and setting grows the carrier alone.
- The steady tank swing is the record of `make steady` on the earlier tank with the fixed tank
  MIM and the schematic fine bank, from which the system, divider and trim benches start.
- Phase noise is an estimate from .noise at the operating point in Leeson's form, since ngspice
  has no periodic noise analysis: the noise current across the tank at the carrier, into the
  impedance from the tank's susceptance slope with its real part at zero, over the recorded
  steady swing, plus the core current's noise (the noise of pbias times the source devices' gm)
  through the carrier's sensitivity to that current. The second term sets the total and misses
  the specification's -118 dBc/Hz by 16 to 21 dB, since pbias is not filtered.
- The model's start-up time constant is the first-order value from the conductance ratio, 4 to
  5% below the startup bench's fit at every corner.

## Core current setting

isel sets the core current in steps of 250 uA. The table gives, at mid code (band 2, coarse 8,
fine 64), the drain current of both core devices at the operating point, the negative
conductance over the resonator's conductance at the AC carrier, and the number of growing modes.
The modes are counted as the tank benches count them, as crossings of the negative real axis by
the tank admittance from 1 kHz to 10 GHz at 200 points a decade. Each cell gives typical /
slow_cold / fast_hot, measured in run N on the earlier tank with the fixed MIM and the schematic
fine bank. The present tank is lighter and gives higher ratios (run DB: least over the coarse
codes 2.76 to 3.03 at isel 5).

| isel | Nominal core current (uA) | Core current (uA) | Conductance ratio | Growing modes |
|---|---|---|---|---|
| 0 | 250 | 254 / 199 / 379 | -0.54 / -0.40 / -0.79 | 0 / 0 / 0 |
| 1 | 500 | 507 / 397 / 753 | 0.38 / 0.42 / 0.21 | 0 / 0 / 0 |
| 2 | 750 | 761 / 599 / 1124 | 1.20 / 1.15 / 1.10 | 0 (1) / 0 (1) / 0 (1) |
| 3 | 1000 | 1014 / 796 / 1500 | 1.95 / 1.79 / 1.91 | 1 / 1 / 1 |
| 4 | 1250 | 1267 / 1001 / 1866 | 2.62 / 2.39 / 2.62 | 1 / 1 / 1 |
| 5 | 1500 | 1520 / 1197 / 2242 | 3.23 / 2.91 / 3.28 | 1 / 1 / 1 |
| 6 | 1750 | 1772 / 1397 / 2612 | 3.79 / 3.40 / 3.86 | 1 / 1 / 1 |
| 7 | 2000 | 2024 / 1591 / 2987 | 4.30 / 3.82 / 4.39 | 1 / 1 / 1 |

- At isel 5 the ratio and the carrier equal those of tank_ac at coarse 8 (3.234 and
  2001.13 MHz at typical, run V), which checks the bench against the one that CI runs.
- On the earlier tank, a ratio of at least 2, the specification's limit, needed isel 4 or more
  at every corner, and isel 3 gave 1.79 to 1.95 (run N). The default, isel 5, gave 2.91 to 3.28
  at mid code there (run N), and gives at least 2.76 over the coarse codes on the present tank
  (run DB).
- At isel 2 the ratio is just above 1, and the log sweep, whose points lie 2.3 MHz apart near
  2 GHz, misses the crossing. With the narrow sweep's points added the count is 1 (in
  parentheses), so the resonator mode grows there too, with little margin.
- Below isel 2 the core cannot make up the resonator's loss, and at isel 0 the chip side is
  itself lossy (a negative ratio).
- The AC carrier rises with the core current, by 155, 100 and 225 ppm from isel 4 to 5 at
  typical, slow_cold and fast_hot (2000.82 to 2001.13, 1998.22 to 1998.42 and 2003.98 to
  2004.43 MHz, run N). A part must therefore be trimmed at the isel it runs with.
- The current is about 20% under nominal at slow_cold and about 50% over it at fast_hot, from
  the bias's rise with temperature that the core needs.

## Trim

The controller counts clk_out through a 4-bit prescaler (31.25 MHz at 2 GHz) for 320,000
ref_clk cycles (32 ms), so the target count is 1,000,000 and one count is 1 ppm. Each
measurement waits 32 ref_clk cycles for the carrier to settle after a code change.

1. A rising start with code_load low raises busy and clears done and fail.
2. Coarse 8 and fine 64 are held while band 0 to 4 are measured. The band whose count is nearest
   the target is kept (a tie keeps the lower band).
3. A successive approximation over coarse 0 to 16 takes four decisions, then both neighbours of
   the last one are measured and the nearer is kept. An end code is a normal result.
4. The same search runs over fine 0 to 128 with seven decisions and two neighbours.
5. busy falls and done rises. fail rises as well when the kept fine code's own count is more
   than 2 counts from the target, at any code.

That is 20 measurements, and a trim takes 640.07 ms of ref_clk time (logic bench, run T1), of
which 20 windows of 320,032 cycles make 640.064 ms. A trim within reach ends under 2 counts from the target wherever the fine step is below 3
counts, so a count of 2 or less means a true error under 3 ppm. A part that counts more is
beyond the banks' reach or has a fine step outside the specification's. If the count has not
been reported 16 ref_clk cycles after the window closes, as when the oscillator never starts,
the trim ends with done and fail.

## Fuse restore

While code_load is high, band, coarse and fine are decoded straight from band_set, coarse_set
and fine_set with no clock, so the fused codes are restored at power-up with ref_clk stopped.
A set value above its end code (band 4, coarse 16, fine 128) is clamped, and with ref_clk
running it also sets fail. A code_load pulse shorter than a ref_clk period still loads, and the
outputs never step when code_load falls. Note that with ref_clk stopped the outputs hold the
loaded codes only while code_load stays high. A start while code_load is high is ignored, and a
code_load during a trim ends it with done and fail.

## Running carrier against coarse code

The running macro's carrier moves less with the coarse code than its AC carrier, because the swing
falls as the tank gets heavier and the large-signal shift falls with it. The model carries that
shift as -k A^2 with the swing going as the inverse of the tank's loss. At the end codes, at band
2 and fine 64 (doc/running_carrier.md):

| Corner | Code | Running macro, offset from coarse 8 | Model's running offset | AC offset (model) |
|---|---|---|---|---|
| typical | 0 | +1019.8 ppm | +1037.2 ppm | +1098.4 ppm |
| typical | 16 | -1005.7 ppm | -1019.8 ppm | -1080.4 ppm |
| slow_cold | 0 | +1054.1 ppm | +1071.0 ppm | +1125.4 ppm |
| slow_cold | 16 | -1025.0 ppm | -1037.1 ppm | -1088.6 ppm |

The running macro's figures are transients of 250 ns at a 4 ps step (schematic, make running on
commit 530e028), the model's from run X. fast_hot has not been run. The model's swing falls less
than the macro's (12 and 15% against 15 and 19% from coarse 0 to 16), so its running offsets lie
12 to 17 ppm outside the macro's at the end codes.

## Trimmable resonator window

The window at a corner is the range of resonator errors for which a trim ends with done, no
fail and a residual within 3 ppm. It comes from the model's trim bench, which drives the
controller's bench with the model's frequency table at that corner: the running carrier at mid
code from a short transient of the macro from the corner's steady record, plus the model's
offsets against band, coarse and fine code. The resonator error scales the whole table.

The reach is counted at the band in use. The band search keeps the band nearest the target,
and from there only the coarse and fine ranges of that band are left. The coarse step goes as
1/Cp^2, so the coarse range at band 4 is about 0.77 of band 2's and at band 0 about 1.3 times
it. The edge of the window is therefore the band offset of band 0 or band 4, plus the coarse
range at that band, plus half the fine span, each taken from the table and not from band 2.

| Corner | Lowest resonator error | Highest resonator error | Largest residual inside | Run |
|---|---|---|---|---|
| typical | -3600 ppm | +2800 ppm | 1.66 ppm | W1 |
| slow_cold | -2400 ppm | +4000 ppm | 1.49 ppm | W1 |
| fast_hot | -5100 ppm | +1400 ppm | 2.33 ppm | W1 |

`make window` (`tools/trim_window.py`) found these by trimming every resonator error from 200 ppm
beyond each table's reach on either side in 100 ppm steps with the controller's bench, so each
edge is known to 100 ppm. Every corner covers the specification's -1000 to +1000 ppm with at
least 400 ppm to spare (fast_hot, high side). The tables are the trim bench's of run W (model
with the running carrier from the schematic), and like them they carry the model's running
offsets, which lie 12 to 17 ppm outside the running macro's at the coarse end codes.

## Plots

The plots are written by `make datasheet` (`tools/datasheet.py`) from the run folders named in
DATASHEET_RUNS, and a plot whose runs are absent is skipped, never drawn from anything else.
The fine step and start-up plots were written with DATASHEET_RUNS set to the signoff sim
folders of runs R and U, and the carrier and phase-noise plots from the folders of run X.

![Fine step against fine code](datasheet_fine_step.png)

Fine step against code at coarse 0, 8 and 16, band 2, typical (schematic, run R). The step
falls with the coarse code because the pulling goes as 1/Cp^2.

![Start-up envelope](datasheet_startup.png)

Start-up envelope at slow_cold, the corner with the longest time constant in run M, from a
10 mV kick at coarse 16 and fine 128 (schematic, run U). The fit runs from 20 ns until the
envelope first reaches a third of its final swing, and gives 109.31 ns, as in run M.

![Drawn fine bank](fine_bank_layout.png)

The drawn fine bank, 8 rows by 16 columns of units inside a ring of dummy units (`make
layout-png`).

![Carrier against coarse code](datasheet_carrier.png)

AC carrier against coarse code at band 2 and fine 64 at the three corners, from the model
(points) and from the macro's own AC (lines), run X. The two agree to within 0.07 ppm in offset
at every code. The running carrier lies 334 to 619 ppm below these curves (large-signal shift).

![Phase noise against offset](datasheet_phase_noise.png)

Phase noise against offset at the three corners, an estimate from .noise at the operating point
(model, run Z): the total (solid) and the thermal term at the carrier alone (dashed).

## Runs

| Run | What was run |
|---|---|
| M | `.ci/run` on a fresh clone of commit 00ec67d |
| T1 | The controller's logic bench (rtl_bench) as recorded in the README's trim sequence, which does not name the commit |
| steady | `make steady` on the cells of commit 5182d5e |
| N | signoff sim of isel (`benches/long.toml`) at each corner, one at a time, on commit 0c5ccfe |
| R | signoff sim of fine_ac at typical on commit 67b42ad |
| U | signoff sim of startup at slow_cold on commit 0c5ccfe |
| V | signoff sim of tank_ac at typical on commit 63488d3 |
| Z | signoff sim of phase_noise at each corner on commit 06b642e |
| W | `.ci/run` on a fresh clone of commit 0cf46f5, every bench at every corner |
| W1 | `make window` on the trim bench's tables of run W |
| DB | `.ci/run` on a fresh clone of commit df431b8 with an empty HOME, the drawn fine bank's extraction in the macro |
| KB | signoff sim of trim at each corner on commit 5210adf, with the coarse steps at the kept bands; the model's start-up time constant is `Model.startup_tau` of `model/tank.py` on the same runs' block runs |
| PN | signoff sim of phase_noise at each corner on commit 2c73f82 |
| X | signoff sim of model_check, trim and phase_noise at each corner on the tree of commit 399d6f8 (trim at typical with a 24 ns transient, at slow_cold and fast_hot with 20 ns) |
