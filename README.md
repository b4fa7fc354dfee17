# trimclock

trimclock is a hard clock macro for SKY130 (sky130A). A cross-coupled NMOS pair sustains an
external bulk acoustic wave (BAW) resonator at 2 GHz, two thermometer-coded capacitor banks
trim the carrier, and a current-mode divide-by-2, a static divide-by-2 and a buffer deliver a
500 MHz CMOS clock to the chip's clock generator. A trim controller in SystemVerilog sets
the banks at production test against the tester's reference clock.

```
   vdd ──────────────┬──────────────────────────────┐
 isel[2:0] ─► [bias] ├─ pbias, pcasc ─► [osc_core] ──┼── res_p ●──┐
               │     │                   tank ═══════┼── res_n ●──┴─ BAW resonator (off-macro)
               │     │                     ╪══ [coarse_bank] ◄── band[3:0], coarse[15:0]
               │     │                     ╪══ [fine_bank]   ◄── fine[127:0]
               │     └─ vbank ─────────────┘ (off-state bias of both banks)
               └─ ncml, vcmin ─► [cml_div2] ◄═ tank (AC-coupled)
                                    ║ 1 GHz
                                [static_div2] ─► [clk_buffer] ─► clk_out 500 MHz
```

| Cell | Function | Supply current at typical (schematic) |
|---|---|---|
| osc_core | nfet_01v8_lvt pair, 11 x 11.2 um MIM from each gate to the opposite drain, res_high_po 1.41 x 4.4 um from each gate to its own drain, a cascoded PMOS source per branch | 1.5 mA |
| bias | Cascoded beta multiplier with start-up, core current of 250 uA x (isel + 1), CML tail reference, vcmin and vbank | about 0.1 mA |
| coarse_bank | 16 differential MIM units of 3.71 to 4.06 um a side with an NMOS switch between their lower plates, 4 band units of 10.07 to 11.93 um a side built the same way with 60 um switches, and the fixed tank MIM | none |
| fine_bank | 128 split-capacitor units (`cells/fine_unit.spice`), three vpp fingers as C0 and two as C1 on each side, a 2.2 um switch across C1 and a PMOS off-state holder; drawn in Magic (see Fine bank layout) | none |
| cml_div2 | AC-coupled input, CML preamplifier, two CML latches, CML-to-CMOS converter | 0.74 mA |
| static_div2 | Static divide-by-2 flip-flop at 1 GHz | 0.04 mA |
| clk_buffer | Tapered inverters into 50 fF of wire and a sky130_fd_sc_hd__clkbuf_8 input | 0.08 mA |

The divider currents were read on a bench of the three divider cells with the bias cell, the
core's from its bias setting, and the bias takes the rest of the 2.48 mA that the whole macro
draws in the system bench.

Every block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size
beside the device. The top `cells/trimclock.spice` wires them with estimated wire loads and is
included by the benches. The resonator is the modified Butterworth-Van Dyke bench model in
`benches/resonator.spice` (Ce = 1.0 pF, Cm = 60 fF, Qm = 1000), with its motional frequency
tuned at typical so that band 2, coarse 8 and fine 64 give 2.000 GHz.

| Macro port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| res_p, res_n | analog | Resonator terminals, which are the tank nodes |
| clk_out | output | 500 MHz CMOS clock |
| isel[2:0] | input | Core current 250 uA x (isel + 1), default 5 (1.5 mA) |
| band[3:0] | input | Thermometer code, default 2 (band[1:0] set), a 1 adds about 1100 ppm of capacitance |
| coarse[15:0] | input | Thermometer code, a 1 adds capacitance and lowers the frequency |
| fine[127:0] | input | Thermometer code, a 1 adds capacitance |

## Trim controller

`trim_ctrl` (`rtl/`, SystemVerilog) sets the banks at production test against the tester's
10 MHz reference clock, and restores the fused codes in the product, where that clock is absent.
It counts clk_out through a 4-bit ripple prescaler (31.25 MHz at 2 GHz) for 320,000 ref_clk
cycles (32 ms), which gives 1,000,000 counts at target, so one count is 1 ppm.

| Port | Direction | Description |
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

| Block | File | Function |
|---|---|---|
| trim_ctrl | `rtl/trim_ctrl.sv` | Top: prescaler and trim_core |
| prescaler | `rtl/prescaler.sv` | Four toggle stages, each clocked from an inverter after the one before |
| trim_core | `rtl/trim_core.sv` | Reset and input synchronisers, load flag, output select |
| freq_counter | `rtl/freq_counter.sv` | 20-bit saturating counter in the prescaled domain behind a two-flop gate |
| trim_sequencer | `rtl/trim_sequencer.sv` | Band, coarse and fine searches, watchdog, load priority |
| code_clamp, thermometer, sync2, reset_sync | `rtl/` | Clamp of a set value to its end code, decoders, synchronisers |

### Trim sequence

A rising start, with code_load low, raises busy and clears done and fail. Every measurement
waits 32 ref_clk cycles for the carrier to settle after the code change, opens the gate for
320,000 cycles, and reads the count once the prescaled domain reports through a two-flop
synchronised flag that it saw the gate close.

1. Coarse 8 and fine 64 are held, and band 0 to 4 are measured in turn. The band whose count is
   nearest the target is kept (a tie keeps the lower band).
2. A successive approximation over coarse 0 to 16 takes four decisions, then measures both
   neighbours of the last one and keeps the nearer. An end code is a normal result.
3. The same search runs over fine 0 to 128 with seven decisions and two neighbours.
4. busy falls and done rises. fail rises as well when the kept fine code's own count is more than
   2 counts from the target, at any code.

Each count is the true count rounded up or down by the phase of the window, so a decision at a
code within one count of the target can go either way and the last bracket can lie one code
beside the crossing. The kept code counted no more than the other, which keeps a trim within reach
under 2 counts (2 ppm) from the target wherever the fine step is below 3 counts, and under half the
step plus one count above that. A count of 2 or less therefore means a true error under 3 ppm,
and a part that counts more is beyond the banks' reach or has a fine step outside the
specification's. The measured step is not used, since it can exceed the true step by 2 counts
(doc/failures/trim_fail_rule.md). `tests/trim_search.py` runs the search as the sequencer does,
with a random window phase for every count, on random tables with unit mismatch: over steps of 1.0
to 3.0 counts the worst residual within reach is 1.97 to 1.99 counts, and no trim that ends without
fail is 3 ppm or more off.

That is 20 measurements, and a trim takes 640.07 ms of ref_clk time (simulated in the bench).
If the count's flag has not arrived 16 ref_clk cycles after the gate closes, as when the
oscillator never starts, the trim ends with done and fail. The flag is accepted only if it was
seen low during the window, so a count domain with no clock never returns a stale count.

### Fuse restore

While code_load is high, band, coarse and fine are decoded straight from the set inputs with no
clock, so the fuses restore the codes at power-up with ref_clk stopped. A set value above its end
code (band 4, coarse 16, fine 128) is clamped, and with ref_clk running it also sets fail. A
rising code_load also sets a flag with no clock, which keeps the decoded path selected until the
reference domain has written the loaded codes into its registers. A code_load pulse shorter than
a ref_clk period therefore still loads, and the outputs never step when code_load falls. The load
has priority: start is ignored while code_load is high, and a code_load during a trim ends it
with done and fail.

### Benches and flow

| Bench | What runs | Row |
|---|---|---|
| rtl_bench | `benches/rtl/run_bench.sh`: a Verilator bench of trim_core with the count clock driven from a frequency table, 284 counted cases on seven tables, and an Icarus run of the prescaler at 500 MHz | rtl_bench (failures) |
| rtl_reset | `benches/rtl/run_reset.sh`: Icarus, every output bit of trim_ctrl checked for X or Z during and after reset | rtl_reset (unknown outputs) |
| flow | `flow/run.sh`: the stock OpenROAD flow on sky130hd | flow_violations, flow_setup, flow_hold |

rtl_bench drives trim_core's count clock at the prescaler's output rate, a carrier over 64, with
each edge at a rounded absolute time in femtoseconds, so the mean frequency is exact. The carrier
at each code comes from a frequency table, and a resonator error scales the whole table. The three
corner tables (`tests/cases/trim_table_*.txt`) are generated by `tests/cases/gen_trim_tables.py`
from the pulling of the BVD tank, with the band, coarse and fine units graded to give the band,
coarse and fine steps of run J and anchored at each corner's untrimmed running carrier. A fourth,
synthetic table (128 ppm coarse steps, equal bands) forces the end codes. Three more take
typical's tank with every bank unit scaled to a mean fine step of 1.0, 1.9 and 2.8 ppm at mid code
and each fine unit given its own random error of 5% (fixed seeds), so that the trims see local
steps from below 1 to above 3 counts. The bench binary takes
its table and its list of errors as arguments, so the model's trim bench can drive it with the
model's own table at each corner.

Its cases are resonator errors from -1000 to +1000 ppm in 100 ppm steps on the corner and
synthetic tables and in 50 ppm steps on the mismatch tables, each ending within the bound above
with done and no fail, counts one off at a
decision boundary, reset in each search, start during code_load, code_load rising during a trim
and falling with ref_clk running, reset and load with ref_clk stopped for every value of each set
input, a 40 ns code_load pulse, the count clock stopped from the start, in a measurement and at a
code change, coarse end codes with no fail and fine end codes with fail, fine end codes 3.1 to
3.9 ppm off at a 2.5 ppm step and a mid code 3.2 ppm off at a 6.4 ppm step, which must end with
fail, and errors beyond the reach, which must end with fail. The last are 4000 ppm at typical, but at slow_cold a resonator
4000 ppm high and at fast_hot one 4000 ppm low still trim cleanly, so the bench takes the first
multiple of 1000 ppm from 4000 that lies beyond each table's reach. Every output is checked as a
run of ones from bit 0 at every evaluation. The residual rule and the decoder have their own
self-test inside the bench, and one trim is judged against a deliberately wrong expectation that
must be seen to fail.

The flow (`flow/config.mk`, `flow/trim_ctrl.sdc`) runs ORFS on sky130hd with CORNERS = slow fast
(ss_100C_1v60 and ff_n40C_1v95 Liberty), a 5% derate, 0.1 ns of setup and 0.05 ns of hold
uncertainty, at 62% core utilisation (a 178 um square die, 3,579 cells with taps). Its clocks
are ref_clk at 100 ns and clk_in at 2 ns. The prescaler's divided clocks are generated clocks on
a sky130_fd_sc_hd__clkinv_1 after each register, which the RTL places only when SKY130_CELLS is
defined, since Yosys would otherwise fold the inverter into a negative-edge flip-flop. code_load
clocks the load flag, and its clock is declared on the flag's own clock pin so that the tree
builder does not take the bank outputs for clock nets. The crossings between ref_clk, the
prescaled clocks and code_load are bounded at 20 ns with no hold check, since each goes through a
synchroniser, the flag's clear or the count read after the synchronised done flag. The timing
is repaired after the tree with the SDC read again. The prescaler's first stage, clock-to-Q, its
feedback inverter and setup in 2 ns at the slow corner with the derate, keeps 0.46 ns of slack (run K, the flow's report of that path).

## Model

The Python model (`model/`, doc/model.md) is the view that the specification judges for the
trim over the whole resonator range and for phase noise, and it gives the datasheet's carrier
against code, bank linearity and start-up. It splits the tank as the Guillot paper does: the
resonator's BVD model, read from `benches/resonator.spice`, on one side, and on the other the
chip side at band 2, coarse 8, fine 64 as a capacitance and a conductance with their slopes, plus
each band, coarse and fine unit as a capacitance and a conductance at the carrier. The carrier is
equation 7 of the paper, iterated for the chip side's slope, with a first-order term for the
losses. Nothing is fitted to the figure it is checked against.

Its parameters come from block runs made by each of its benches at the corner being judged. The
deck runs an op and one AC of the macro with its resonator (`benches/model_macro.spice`), and the
post then runs the coarse and fine banks alone as a circuit of their own, at the macro's tank
common mode, vbank and supply, with the deck's own models, corner, seed and cells
(`model/alone.py`). With the fine bank beside the macro every analysis of the macro cost about 30
s instead of 3.5 s, which is why the banks run apart.

| Bench | What runs | Row |
|---|---|---|
| model_check | block runs, and the macro's AC at every coarse code (1 op and 18 ACs of the macro, 21 ACs of the banks alone) | model_agreement: the model's offset against coarse code less the macro's, within 10 ppm |
| trim | block runs, a 20 ns transient of the macro at mid code from the corner's recorded steady state, then the controller's Verilator bench on the model's running-carrier table for errors of -1000 to +1000 ppm in 100 ppm steps, then ACs of the macro at every coarse code of each band that those trims kept (`benches/coarse_bands.spice`) | trim_residual: each trim's final error against 2 GHz, within 3 ppm; coarse_step_kept (own): every coarse step at the kept bands, at most 150 ppm |
| phase_noise | ACs of the macro with its resonator around the carrier at isel 4, 5 and 6, .noise of the tank and of pbias without KLU, then Leeson's form with the recorded steady swing plus the core current's noise through df/dI | phase_noise (at most -118 dBc/Hz at 100 kHz), phase_noise_stretch (-126) |

The trim bench judges an absolute row, so its table is the carrier that the count sees: the
running carrier measured at mid code, times the model's AC carrier at each code over its AC
carrier at mid code, corrected for the large-signal shift at each code's swing. The shift is
-k A^2 for a peak differential swing A, with k taken at each corner from the measured running
carrier and the model's AC carrier at mid code. The swing goes as the inverse of the tank's loss
conductance. The controller's bench (`benches/rtl/trim_bench.cpp`) then trims each resonator
error and reports the final count, one count being 1 ppm.

`make window` (outside CI) trims every resonator error over each corner's table in 100 ppm steps:
the trimmable window is -3600 to +2800 ppm at typical, -2400 to +4000 at slow_cold and -5100 to
+1400 at fast_hot (the trim bench's tables of run W), so every corner covers -1000 to +1000 ppm.

`make running` (outside CI) runs the whole macro for 250 ns at coarse 0, 8 and 16 and compares
its running offsets with the model's (doc/running_carrier.md). At typical and slow_cold the
swing falls by 15 and 19% from coarse 0 to 16, more than the model's 12 and 15%, so the model's
running offsets lie 12 to 17 ppm outside the macro's at the end codes. fast_hot is not run yet.

The phase noise is an estimate from .noise at the operating point, since ngspice has no periodic
noise analysis. It is the sum of two terms. The thermal term is the noise current across the
tank at the carrier (chip side and the resonator's own 4kT Re{Y}), into the impedance at the
offset from the susceptance slope with the real part at zero, over the recorded steady swing. The
second term is the low-frequency noise of the core current, which moves the carrier through its
sensitivity to that current, so L(fm) = (df/dI)^2 S_I / (2 fm^2). We take df/dI as a central
difference of the AC carrier over isel 4 to 6 against the sum of both core drain currents, and
S_I as the .noise of pbias (1 kHz to 10 MHz) times the summed gm of the two source devices. Their
own drain noise is left out because each copies the reference device 50 times, which puts its own
noise power at about 1 % of the noise it copies. Two checks in the same deck must hold within 3 %
in every run: a kit resistor's noise must be 4kT/R, which checks .noise without KLU, and a copy
of a source device loaded by a copy of that resistor must show a gate to drain gain of
gm / (1/R + gds) with the gm and gds it reports, which checks the gm that scales the pbias noise.

| Corner | Thermal | Core current | Total | df/dI | Core current |
|---|---|---|---|---|---|
| typical | -125.1 | -99.9 | -99.9 | 1151 Hz/uA | 1520 uA |
| slow_cold | -126.3 | -102.7 | -102.7 | 996 Hz/uA | 1197 uA |
| fast_hot | -123.3 | -97.6 | -97.6 | 1117 Hz/uA | 2242 uA |

The levels are in dBc/Hz at 100 kHz, estimated on the schematic by signoff sim of phase_noise at
each corner on commit f13f265. The core current's term (printed as `pn_100k_flicker_dbc`) sets the
total at every corner, and the estimate misses the -118 dBc/Hz limit by 15 to 21 dB. At 100 kHz
most of that term is white noise rather than flicker. The noise of pbias (109 to 145 nV/rtHz at
100 kHz) falls only slowly above about 30 kHz, and pbias carries only the source gates and its
wiring, with no filter capacitor.

The planted fault that moves a figure of the model is `tests/faults/coarse_unit_wide.patch`:
coarse unit 8 drawn at twice its side, so the step from coarse 8 to 9 is about four coarse steps,
wider than the fine span, and the trims whose target falls in the gap end off target. It must
fail trim_residual at every corner.

## Fine bank layout

`layout/fine_bank.tcl` draws the fine bank in Magic with the kit's own cells: each capacitor is
the kit cell sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3 that the schematic names, and
the switches and holders come from the kit's transistor generator (nf 1, with their tap rings).
`make layout` writes the cells into `build/layout`, nothing under version control.

- **Unit** (`fine_unit`, 17.46 x 15.52 um): the P half on the left and the N half on the right are
  mirror images about the unit's axis. Each half stacks four capacitor cells, the three C0 cells
  to the tank at positions 0, 1, 3 and the C1 cell to vss at 2, turned round so that its lighter
  terminal is on the inner node. The switch and holder of both halves sit on the axis and share their tap rings; one m1
  code bar joins the four gates. The kit cells' m3 plates (on vss) abut into one sheet, carried
  over the device strip too, so the code tracks above it see no tank or inner node.
- **Array** (`fine_bank`, 320 x 165 um with straps, 52,700 um2): 8 rows by 16 columns of units inside a ring
  of 52 dummy units, whose every node is tied to vss (holders' wells to vdd). Columns are mirrored
  in pairs, so that each tank bus lies in a 1.9 um lane between two columns, outside the plates,
  and serves both: nine lanes a node. res_p's ninth is the extra lane of the pairing; res_n's is
  the left dummy column's outer lane, beside a vss plate drawn where a column would be, so that
  it sees what an inner lane sees. The right dummy column's outer lane is tied to vss.
  Each column has eight m4 code tracks over the strip; a unit's stack in a slot of the sheet
  reaches the track of its row. Straps on m3 carry res_n and res_p above the array and vbank and
  vdd below it; the code ports are the tracks' ends on the bottom edge, in the port order of
  `cells/fine_bank.spice`.
- **Thermometer order**: code k fills column group k / 8, and the groups take the columns from the
  centre outwards, alternating sides (7, 8, 6, 9, ...), so that a gradient across the array
  cancels in each pair of groups; inside a group the rows go in bit-reversed order, reversed in
  every other group.

`layout/extract.tcl` extracts the unit and the bank with Magic, capacitance only. During the
extraction, and only there, `layout/cap_abstract.tcl` stands in for the kit capacitor cell: a
primitive with the kit cell's name and ports and the shapes that the wiring touches, because
Magic otherwise re-extracts the cell's own fingers where other cells come near and adds them to
the kit's model of the same cell (doc/failures/fine_bank_layout.md). `tools/flatten_netlist.py`
flattens the result for simulation and leaves out the dummy units' devices, all of whose
terminals are tied (728 devices); their metal still loads the nets beside them through the
extracted capacitors. The bank's netlist holds the 1,792 devices of the schematic and 10,871
capacitors.

signoff/fine_bank.toml judges what is drawn. The kit's KLayout deck finds nothing. Two of
signoff's drawn checks cannot serve the bank, since signoff extracts and checks the layout as
flat GDS, where the kit capacitor cells are plain metal: its LVS finds none of them, and Magic's
full rules flag each cell's own via1 pieces (10 markers in the cell alone, about 18,000 in the
bank's 1,800). Both stay open as `tool:` items on the pending list, and `layout/own_checks.sh`
stands in: netgen matches the simulated netlist (and the unit's) against the schematic (lvs_own,
0 mismatches; device sizes are not compared by it), and every Magic marker outside the kit cells'
finger squares or of another rule is counted (drc_own, 0).

The macro simulates the bank from this extraction: `signoff/trimclock.toml` gives fine_bank and
fine_unit their layout and extracted netlist, and `make layout` runs before every signoff run.
The fixed tank MIM of the coarse bank is gone, since the bank's tank wiring now takes its place,
and the top's wire-load estimate keeps only the run from the core to the fine bank's edge (10 fF a
tank node). `tools/flatten_netlist.py --merge-caps` joins the extraction's parallel capacitors
(10,854 into 3,746 on the first drawing, every net's totals kept), which took the pushing bench
from 75 to 64 s against 43 s on the schematic bank (signoff sim at typical, commit 92c7aa0).

| Figure (extracted, typical / slow_cold / fast_hot) | Limit | Value | Run |
|---|---|---|---|
| Tank metal, res_p and res_n (tank_metal, typical only) | at most 200 fF | 330.6 and 309.9 fF | signoff sim of tank_metal on 79580bf |
| Unit switched capacitance from res_p at 2 GHz (unit_switch) | | 0.355 / 0.391 / 0.307 fF | signoff sim of unit_switch on 79580bf |
| Unit off and on capacitance (unit_switch) | | 4.42 and 4.78 / 4.93 and 5.33 / 3.94 and 4.24 fF | the same |
| Fine span at coarse 8, whole bank in the macro (fine_span_drawn) | at least 180 ppm | 257.6 / 247.6 / 258.6 | signoff sim of fine_span_mid on 79580bf |

The macro's fine rows on the extraction are in the results table below. The tank metal is over
its budget: each unit still carries about 2.4 fF on each tank node from its lane and the stubs
to its three C0 cells, and the row is pending. The unit was redrawn with three C0 cells and one
C1 cell a half, the C1 cell turned so that its lighter terminal is on the inner node, because the
extracted unit of five cells switched only 0.305 fF against 0.39 fF in the schematic; the
schematic unit now switches 0.486 fF at typical, since its C1 is sized for the extraction's
inner-node wiring. The attempts are in `doc/attempts/fine_span_drawn.md` and the figures in
`doc/failures/fine_bank_layout.md`.

fine_ac and fine_mid take every thermometer code's change from the extracted bank run alone at the
macro's operating point, so each code carries its neighbours' coupling, and fine_sum checks the
sum against the whole bank switched in the macro. With the fixed MIM gone the coarse units were
made 6% smaller in area, and the resonator's fm was scaled by 2000.99/2002.42 to keep mid code
at the running carrier of the schematic tuning (benches/resonator.spice). The coarse step's
slow_cold over fast_hot ratio is printed by `make corners` from a run's values: 1.03 in run W
with the fixed MIM, 1.10 (1.14 largest over smallest) on the drawn bank by signoff sim of tank_ac
on 6dd0f16, against about 1.12 by calculation, because the wiring that replaced the MIM carries no capacitor corner. The narrower spread
of the untrimmed carrier that this shows is not counted toward the band reach, since metal moves
in silicon. Magic's hierarchical extraction of this array is uncertain by about 25 fF a tank node
(doc/failures/fine_bank_layout.md).

## Results

Only SIGNOFF PASS is signed off, and the macro is not signed off yet. The rows of
`signoff/trimclock.toml` are from the drawn fine bank's extraction (capacitance only) with the
other blocks' schematic netlists, kit devices, junction areas and estimated wire loads, except
the controller's rows (logic benches and the stock flow) and the model's rows (the Python model
on block simulations of the same netlists). All figures are from run DB, `.ci/run` on a fresh
clone of commit df431b8 with an empty HOME. It ended SIGNOFF OPEN for fine_bank and SIGNOFF FAIL
for trimclock, for one reason only: gm_ratio_mismatch was met and its row was still on the
pending list. The row was removed in the next commit. Run KC, `.ci/run` on a fresh clone of commit 289fec3
with an empty HOME and the same cells, ended SIGNOFF OPEN for both configurations and gave the
same figure as run DB for every row of the table, with coarse_step_kept's figures equal to run
KB's. The faults checks of both runs caught all five planted faults.

| Row | Limit | typical | slow_cold | fast_hot | Run | Status |
|---|---|---|---|---|---|---|
| gm_ratio | at least 2 | 3.02 | 2.76 | 3.03 | DB | met |
| gm_ratio_mismatch | at least 2 | samples 2.14 to 4.39 | | | DB | met |
| gm_ratio_heaviest (own) | at least 2 | 2.16 | 1.92 | 2.22 | DB | pending |
| single_mode | exactly 1 | 1 | 1 | 1 | DB | met |
| single_mode_isel7 (own) | exactly 1 | 1 | 1 | 1 | DB | met |
| single_mode_extreme (own) | exactly 1 | 1 | 2 (lightest tank, isel 7) | 1 | DB | pending |
| coarse_range_up | at least 1024 ppm | 1095 | 1159 | 1035 | DB | met |
| coarse_range_down | at least 1024 ppm | 1081 | 1123 | 1041 | DB | met |
| coarse_step (band 2) | at most 150 ppm | 134.2 to 137.4 | 138.3 to 146.3 | 128.4 to 130.5 | DB | met |
| coarse_step_kept (own), every step at the kept bands | at most 150 ppm | 118.2 to 156.9 (bands 1 to 3) | 138.3 to 194.1 (bands 0 to 2) | 98.0 to 130.5 (bands 2 to 4) | KB | pending |
| coarse_step_mismatch | at most 150 ppm | 131.0 to 138.7 (8 samples) | | | DB | met |
| coarse step slow_cold over fast_hot (make corners) | | mean 1.10, largest over smallest 1.14 | | | DB | printed |
| band_step (own) | 850 to 1400 ppm | 1156 to 1190 | 1141 to 1203 | 1165 to 1194 | DB | met |
| fine_step | 1.4 to 2.8 ppm | 1.75 to 2.36 | 1.66 to 2.30 | 1.77 to 2.34 | DB | met, extracted |
| fine_span | at least 180 ppm | 230 | 218 | 234 | DB | met, extracted |
| fine_step_mismatch | 1.4 to 2.8 ppm | 1.89 to 2.13 (8 samples) | | | DB | met, extracted |
| fine_step_stretch | at most 2.0 ppm | 2.36 | 2.30 | 2.34 | DB | stretch, missed |
| fine_sum (own) | -0.1 to 0.1 ppm | -0.002 to 0.0003 | 0.0007 to 0.0008 | -0.020 to 0.045 | DB | met, extracted |
| pushing | at most 20 ppm | 9.5 | 7.0 | 14.2 | DB | met |
| supply_current | at most 6 mA | 2.48 mA | | | DB | met |
| bias_startup | at most 20 us | 0.68 us | 0.89 us | 0.59 us | DB | met |
| startup_tau | at most 250 ns | 80.6 ns | 92.0 ns | 79.2 ns | DB | met |
| output_frequency | 499.85 to 500.15 MHz | 499.981 MHz | | | DB | met |
| divide_ratio | 3.99 to 4.01 | 4.0001 | 4.0002 | 4.0000 | DB | met |
| swing_margin (own) | at least 2 | 7.04 | 8.16 | 8.50 | DB | met |
| amplitude_drift (own) | -3 to 3 % | 0.27 | 0.26 | 0.96 | DB | met |
| model_agreement | -10 to 10 ppm | -0.061 to 0.060 | -0.072 to 0.076 | -0.061 to 0.053 | DB | met, model and extracted bank |
| trim_residual | -3 to 3 ppm | -0.65 to 1.40 | -1.16 to 1.53 | -0.44 to 1.64 | DB | met, model with the controller's bench |
| phase_noise | at most -118 dBc/Hz | -99.23 | -101.77 | -97.19 | DB | pending, model estimate |
| rtl_bench | 0 failures | 0 of 284 cases | | | DB | met |
| rtl_reset | 0 unknown outputs | 0 | | | DB | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | 0, 0.823 ns, 0.116 ns | | | DB | met |
| fine_span_drawn (fine_bank) | at least 180 ppm | 260.1 | 250.0 | 261.0 | DB | met, extracted |
| tank_metal (own, fine_bank) | at most 200 fF | 330.6 | | | DB | pending, extracted |
| lvs_own, drc_own (own, fine_bank) | 0 | 0, 0 | | | DB | met |

Run KC took 51.4 minutes of wall time and 275 CPU-minutes (16,237 s of user and 240 s of system
time, `/usr/bin/time` around `.ci/run`) on 8 cores with no other run on the machine: 35.0 minutes
in trimclock's spec check and 12.9 in its faults check. Run KD, the same on a fresh clone of
commit 12c9b8e, took 49.95 minutes and 253 CPU-minutes (31.9 and 15.3 minutes in the two checks).
CI's budget of 50 minutes is therefore at its edge, and ci_budget stays on the pending list. Run DB took 87.7 minutes of wall time and 520 CPU-minutes on 8
cores (31,039 s of user time) on a machine shared with other runs. The earlier run W, on the
schematic bank, follows.

Run W took 91.4 minutes of wall time and 520 CPU-minutes on 8 cores (31,051 s of user and
160 s of system time, read by `/usr/bin/time` around `.ci/run`): 1.2 minutes of pytest, about
6.5 minutes for `signoff/fine_bank.toml`, 66.3 minutes in trimclock's spec check and 17.6
minutes in its faults check. That is over CI's budget of 50 minutes and 350 CPU-minutes, and
the row ci_budget in `signoff/pending` says so. Every bench ran two to three times longer than in
the budget table's runs on this machine: each tank_ac run took 7 to 10 minutes (2.4 to 2.6
CPU-minutes in run T), each startup run 28 to 45 (8.9 to 22 in run S), each system run 16 to
17 (6.1 in run Q), with eight ngspice runs at once; the cause is not known. The new benches'
runs took 10 to 12 minutes (trim), 2 to 3 (model_check) and under 1 (phase_noise). The logic
benches came last in the spec check (rtl_bench 56 and the flow 66 minutes after it began), so
they and the trim fault's reruns set the tail. Run M took 33.8 minutes and 163 CPU-minutes.

The faults check reran gm_ratio with `dac_legs_swapped` at every corner, where 35 of the 51
ratios fell below 2 (worst 1.49 at slow_cold), and bias_startup with `no_startup_injector`,
which read 40 us at typical (the loop never started). At fast_hot leakage starts the loop
without the injector (doc/bias_startup.md). rtl_bench with `coarse_keeps_last` counted 28
failures, and trim_residual with `coarse_unit_wide` had 16 of its 62 residuals outside 3 ppm, up
to 195.5 ppm at slow_cold (all in run W). In fine_bank, `m3_island_small` gave 384 of Magic's markers outside the kit cells
(drc_own), three for each of the 128 code stacks.

coarse_step_kept holds the coarse steps at every band that the controller's band search keeps
for resonator errors of -1000 to +1000 ppm. A lighter band pulls harder, so its steps exceed 150
ppm at band 1 at typical and at bands 0 and 1 at slow_cold, where the untrimmed carrier runs
about 1000 ppm low. The locked ranges hold the same units at band 2, and at slow_cold band 0
steps 1.33 times harder than band 2 does, so parallel bank units cannot meet both. The row is
pending after three recorded attempts, whose best gave 177.3 ppm at slow_cold
(`doc/attempts/coarse_step_kept.md`). Its figures are from run KB (below), on the same cells as
run DB.

The band rows, the heaviest and lightest tanks, the swing margin, the amplitude drift and
fine_sum are the project's own rows in `signoff/trimclock.toml`. gm_ratio_heaviest is the ratio
at band 4, coarse 16 and fine 128 at isel 5, which code_load can set. It is met at fast_hot, the
corner that needs that tank, and missed at typical and slow_cold after six recorded attempts
(`doc/attempts/gm_ratio_heaviest.md`). More gain when cold would let the low-frequency mode at
isel 7 grow (`doc/failures/low_frequency_mode.md`).

gm_ratio_mismatch gave 1.73 in sample 1 in run G. The beta multiplier's pair is now 16 times
larger, and the worst sample gives 1.96, so the row is still pending after four recorded attempts
(`doc/failures/bias_mismatch.md`, `doc/attempts/gm_ratio_mismatch.md`). The core current stays at
760 uA a branch at typical (250 uA x (isel + 1) in all), and is 600 uA at slow_cold and 1121 uA
at fast_hot.

fine_mid takes each fine step from the extracted fine bank run alone, switched code by code
from fine 0 to 128 at the sample's own op, added to the macro's 2x2 tank impedance at fine 0 of
the same sample. Code k is measured with lines 0 to k-1 high, so the coupling between
neighbouring units is in every step. The bank alone takes the sample's models, seed and
mismatch switch, and every extracted device is its own kit instance with its own draw. ngspice
deals the random values in netlist order, however, so the bank alone draws other values than
the same bank inside the macro: its steps are another sample of the same statistics, and the
macro's own draw of the bank enters only through the tank at fine 0. Samples 1 and 2 read steps
of 1.587 to 1.700 and 1.573 to 1.705 ppm and spans of 210.0 and 210.2 ppm (signoff sim of
fine_mid at typical with two samples on commit 23b4ea4, extracted fine bank). The spread of run
H's direct sweep on the schematic (1.56 to 2.42 ppm over the eight seeds) is still unexplained.

startup_tau is the fit over the exponential part of the envelope, from 20 ns until it first
reaches a third of its swing at 400 ns, at a 15 ps maximum step. At typical that reads 0.72%
above the 2 ps run (90.98 against 90.33 ns, doc/startup_step.md), and `make startup` repeats
the bench at 7.5 ps.

The system bench and the divider's swing margin start each corner from its own record in
`benches/steady_state.spice`. `make steady` made the records on the cells of 5182d5e, each
corner's 250 ns run starting from that corner's earlier record: 0.493, 0.408 and 0.595 V peak
differential at typical, slow_cold and fast_hot. The one later change to the cells, the wider
start-up sense device of 6da6645, leaves the operating points at typical and fast_hot the same
to four digits and moves the slow_cold core current by 0.25%. The envelope then drifts by less
than 1% over the 100 cycles at every corner (amplitude_drift).

The untrimmed carrier at mid code runs at 2000.18, 1997.75 and 2003.18 MHz at typical,
slow_cold and fast_hot (system bench, signoff sim on 6da6645), and the band units with the
coarse range cover it with a resonator 1000 ppm off at every corner and crossing
(`doc/untrimmed_carrier.md`). Each block's shortest bench was also run once at the three
crossings that the corners leave out (`make crossings` on 6da6645, doc/crossings.md, on the benches of that time).
Two figures miss there and are listed in `signoff/pending`: gm_ratio 1.88 with fast devices,
100 C, 1.89 V and high passives, and pushing 20.09 ppm with slow devices, -20 C, 1.71 V and low
passives.

The divider bench steps its input down from 400 to 25 mV on each tank node. The chain divides by
exactly 4 down to 35 mV at typical and fast_hot and down to 25 mV, the smallest step, at
slow_cold, and down to 35 mV at each crossing.

The pending list (`signoff/pending`) gives the reason for each open row.

## Run times

Every op or AC analysis of the whole macro after the first costs about 2 s on an idle machine
and 3.5 to 5 s loaded, almost all of it the set-up that ngspice repeats before each analysis
(doc/failures/run_time.md). A bench's cost is therefore counted in analyses, or in time points
for a transient, and each bench takes as few as its rows need. The fine benches take the
macro's 2x2 tank impedance at fine 0 and add the change of the extracted fine bank, run alone
at every code (`meas/fine.py`, `model/alone.py`), and fine_ac checks that sum against the whole
bank switched in the macro at coarse 0, 8 and 16 (own row fine_sum).

The budget below gives each bench's cost per run, measured with `signoff sim` at one thread
while two to six other runs shared the machine's 8 cores. Runs T, B, F and S are signoff sim
on commits 7c38472 (tank benches, every corner), da3a7fe (bias_start, every corner), ec8d231
(fine benches) and 30f687b and 838f444 (startup, every corner). Run L is signoff sim of rtl_bench, rtl_reset
and flow on b0d1ea4 and the commits just before it, with at most two other runs beside it. Run Q is signoff sim at typical
of divider and system on 0002ce0 and of pushing on 819bf53, whose pushing bench is the same. Run P
is `signoff run signoff/fine_bank.toml` and `signoff sim` of its benches on e90791b, timed by
signoff's own check times and `time`.

| Bench | What a run simulates | Analyses or time points | Runs in CI | CPU-minutes a run | Run |
|---|---|---|---|---|---|
| tank_ac | 17 coarse codes at isel 5 | 35 AC | 14 (3 corners, 8 samples, 3 fault reruns) | 2.4 to 2.6 | T |
| tank_extra | band codes, lightest and heaviest tanks, isel 7 counts | 28 AC | 3 corners | 2.2 to 2.4 | T |
| fine_ac | 17 coarse codes at fine 0, whole bank at coarse 0, 8, 16; then the extracted bank alone at every fine code | 1 op, 54 AC; 129 S-parameter analyses of the bank alone | 3 corners | 9.1 at typical, of which about 4.2 the bank alone | E |
| fine_mid | coarse 8 at fine 0; then the extracted bank alone at every fine code | 1 op, 3 AC; 129 S-parameter analyses of the bank alone | 8 samples | 5.0 (about 40 for the 8 samples) | E |
| pushing | mid code at five supplies | 10 AC | 3 corners | 0.4 | Q |
| divider | divider chain at nine swings | 9 x 40 ns | 3 corners | 0.9 | Q |
| system | whole macro, 100 carrier cycles at 2 ps | 25,000 points | 3 corners | 6.1 at typical | Q |
| bias_start | one copy for each ramp, 1 us and 1 ms | about 900 + 1080 points | 6 (3 corners, 3 fault reruns) | 0.4 | B |
| startup | whole macro, 400 ns at 15 ps | 30,000 to 47,600 points | 3 corners | 8.9 to 22 | S |
| rtl_bench | Verilator, 284 cases on 7 tables, three processes | each trim 20 windows of 320,000 ref_clk cycles | 2 (once, one fault rerun) | 23 | Y |
| rtl_reset | Icarus, reset of trim_ctrl | a few hundred cycles | 1 | under 0.1 | L |
| flow | stock OpenROAD flow on two cores | synthesis to routed layout | 1 | 25.5 (15.4 minutes of wall time alone) | L |
| make layout | Magic draws and extracts the fine bank and its unit, flattened | once before signoff | 1 (and once in the layout fault's copy) | 0.15 | P |
| fine_span_mid | macro at coarse 8 with the extracted bank, fine 0 and 128 | 1 op, 3 AC | 3 corners | 0.6 | P |
| layout_checks | netgen on the bank and the unit, Magic's full DRC of the bank | one match, one rule check | 1 | 1.5 | P |
| tank_metal | extracted and schematic bank alone at fine 0, each tank node driven in turn | 2 AC | 1 | under 0.2 | DB-S |
| unit_switch | extracted and schematic unit alone, code low and high | 2 AC | 1 | under 0.1 | DB-S |
| fine_bank drawn checks | signoff's DRC, LVS and pex of the bank and the unit | | 1 | about 1 | P |
| model_check | macro at every coarse code, then the banks alone | 1 op, 18 AC; 21 AC of the banks alone | 3 corners | 2.3 to 2.8 | X |
| trim | macro from the steady record, banks alone, the controller's bench at 21 errors, then the macro at every coarse code of the kept bands | 10,000 points at 2 ps; 21 AC; 21 trims; 17 AC a kept band, three bands | 6 (3 corners, 3 fault reruns) | 10.8 to 11.5, and 2.6 for the kept bands | X, KB |
| phase_noise | macro at mid code with its resonator, two check circuits | 4 AC, 4 noise | 3 corners | 0.6 to 0.8 | Z |

Run KB is signoff sim of trim at the three corners side by side on the cells of 81cf56e, with the
kept bands' ACs added. At slow_cold the transient took 2.7 minutes and the 51 ACs of the kept
bands 2.6 minutes (the run folder's file times).

Run DB-S is signoff sim of tank_metal and unit_switch at typical on 6dd0f16's tree, each a few
seconds. With the extracted bank in the macro (merged capacitors, commit 92c7aa0, typical, an
ngspice deck of tank_ac's run folder timed by ngspice's own analysis times with one other run
beside it), the first op took 1.87 s, the first AC of 201 points 5.09 s, a later op 3.24 s and a
later AC 4.66 s, against 1.19, 4.02, 2.78 and 4.29 s with the schematic bank and the fixed MIM;
the whole deck took 20.4 s against 14.4 s. tank_ac at typical then took 5.5 minutes with one to
three other runs sharing the machine.

Run E is signoff sim of fine_ac at typical and of fine_mid at typical with two samples on
commit 23b4ea4, with the extracted fine bank and two to four other runs sharing the machine,
timed by `/usr/bin/time`. The bank alone costs about 1.5 s an analysis after the first on an
idle machine and about 2 s loaded, so its 129 analyses take about 4 minutes of each run. One
S-parameter analysis a code gives the bank's whole 2x2 admittance, where ACs would need two, and
each plot is dropped once written, since kept plots made every later analysis about 1 s slower.
The bank alone is swept at 9 points from 1.96 to 2.04 GHz and interpolated onto each coarse
code's window. Against 81 points, every fine step at coarse 0, 8 and 16 moved by less than
1e-7 ppm, and against a single point at 2.00 GHz scaled as G + jwC by less than 3e-5 ppm
(both on run E's typical fine_ac, extracted fine bank).

Run Z is signoff sim of phase_noise at the three corners on commit f13f265 and again on 06b642e
(38 to 50 s of wall time a corner). Run X is signoff sim of model_check, trim and phase_noise on the tree of commit 399d6f8 with up
to five other runs sharing the machine, timed by `/usr/bin/time` (trim at typical with a 24 ns
transient, slow_cold and fast_hot with the committed 20 ns). The banks alone take about 40 s of a
run, the Verilator build about 1 minute and the 21 trims about 2 minutes of the trim bench's
CPU, the rest is the transient. Run Y is `benches/rtl/run_bench.sh` alone on 67b42ad (22.9
CPU-minutes, 9.9 minutes of wall time) and signoff sim of rtl_bench and flow together on the same
commit (63 CPU-minutes, 21.5 minutes of wall time). The three mismatch tables, swept in 50 ppm
steps, take 123 of rtl_bench's 284 cases and most of its time.

The table's figures add up to about 270 CPU-minutes with the model's benches and the
controller's, against 547 in run G and the 220 at which CI would land within 120 minutes on two
cores. Run W, with every run sharing the machine, took 520 (see Results), and the budget is
listed as open in `signoff/pending`. Run K, with every run sharing the machine, took 143 CPU-minutes in all. The fine_mid figure was also timed with `farm-bench` on fine_mid at typical without samples, new deck against old
(ec8d231 against 819bf53, three runs each in turn): medians of 56 s and 367 s of CPU, a ratio
of 0.165.

Against the direct sweep of every code, the sum gave every fine step at coarse 8 and typical
within 0.0007 ppm and the span within 0.002 ppm (signoff sim of both fine_mid decks on ec8d231
and 819bf53). The fine_ac steps and spans equal run H's to the printed digits at every corner,
and the tank benches give run H's figures at every corner.

The long runs stay make targets. `make steady` took 88 minutes for its three corners and
`make crossings` about 45 minutes with five runs side by side, both on earlier tank and fine
benches. `make isel` runs 17 AC analyses of the macro a corner and took about 4 minutes a
corner with other runs sharing the machine (doc/datasheet.md). The start-up comparison between step lengths is in doc/startup_step.md.

## Running

The test command, which CI runs through `.ci/run`, is

```
make test
```

It runs the measurement tests (`pytest`), draws and extracts the fine bank (`make layout`), and
then `signoff run` on each configuration in `signoff/`: `trimclock.toml` and `fine_bank.toml`.
Other targets:

| Target | What it does |
|---|---|
| `make sim` | The system bench at typical: the whole macro for 100 carrier cycles from the recorded steady state, printing carrier, output frequency, divide ratio and supply current |
| `make steady` | Renews `benches/steady_state.spice` from a 250 ns run of the whole macro at each corner (about 95 minutes with the three corners and other runs sharing the machine) |
| `make crossings` | Runs each block's shortest bench once at the crossings of `benches/crossings.toml` (fast and hot at 1.71 V, and the passives against the devices), recorded in `doc/crossings.md` |
| `make startup` | The startup bench at half its CI step (7.5 ps) at every corner, `benches/long.toml` |
| `make isel` | Core current, conductance ratio and growing modes at isel 0 to 7 at mid code, every corner (`benches/long.toml`, `meas/isel.py`), recorded in `doc/datasheet.md` |
| `make datasheet` | Writes the datasheet's plots into `doc/` (`tools/datasheet.py`, which needs matplotlib) from the run folders in DATASHEET_RUNS, default `build/signoff/trimclock/spec`; a plot whose runs are absent is skipped with a message |
| `make running` | The whole macro at coarse 0, 8 and 16, each code for 250 ns from the recorded steady kick at every corner, printing the running carrier, swing and offsets against coarse 8 (`doc/running_carrier.md`) |
| `make running-step` | The running bench's 4 ps step against 2 ps at mid code, typical |
| `make layout` | Draws the fine bank and its unit in Magic into `build/layout`, extracts both with the kit's capacitor cells as devices, and flattens the netlists (`tools/flatten_netlist.py`) |
| `make layout-png` | Renders the array and the unit from the last `make layout` into `doc/fine_bank_layout.png` and `doc/fine_unit_layout.png` with KLayout |
| `make drawn-fine` | fine_ac at every corner and fine_mid with its samples on the drawn bank's extraction (`benches/drawn.toml`), outside CI |
| `make harness` | Rewrites `benches/harness.spice` and the banks alone (`benches/banks_alone.spice`, `benches/fine_alone.spice`) from `tools/gen_harness.py` |

`.ci/run` needs the PDK under `$PDK_ROOT`, ngspice, `signoff`, Magic, Netgen, Verilator, Icarus
Verilog, g++, Yosys, OpenROAD and KLayout on the path and OpenROAD-flow-scripts under `$FLOW_HOME`, and stops
if one is missing. It makes its own Python environment (numpy, pytest) outside the tree, and
passes with an empty HOME.
`tools/plot_tank.py` and `tools/datasheet.py` also need matplotlib, which CI does not install.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the build machine, which
the project needs and does not contain. It reads `signoff/trimclock.toml`, which includes the
locked limits in `signoff/trimclock.limits.toml` and `signoff/corners.limits.toml`, runs every
bench at the typical, slow_cold and fast_hot corners with fixed-seed mismatch samples where a
row asks for them, and holds each figure to its limit. Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, with its reason, and CI prints that list after the run.

The measurements that the benches' post-processing uses (`meas/`) and the model (`model/`) are
project code with their own tests in `tests/`. The planted circuit faults are `tests/faults/dac_legs_swapped.patch`,
which must fail gm_ratio on tank_ac, and `tests/faults/no_startup_injector.patch`, which must
fail bias_startup. The second fails it at typical and slow_cold, where the loop stays off on
both ramps. At fast_hot leakage starts the loop without the injector in 10.3 us on the 1 us
ramp, inside the limit, on the old bench as on the present one (doc/bias_startup.md).
The planted fault that moves a figure of the model is `tests/faults/coarse_unit_wide.patch`,
coarse unit 8 at twice its side, which must fail trim_residual at every corner.
The planted logic fault is `tests/faults/coarse_keeps_last.patch`: the coarse search keeps the
last code it measured instead of the nearer of the two neighbours, which must fail rtl_bench.
The planted layout fault, in `signoff/fine_bank.toml`, is `tests/faults/m3_island_small.patch`:
the m3 island of each code stack is drawn at the m2 pad's 0.4 um, under the rules' least area of
metal 3, which must fail drc_own. A slip in the bank's wiring (a stack on the wrong track was
tried) makes signoff refuse the project's extraction as not the cell's, an error rather than a
failed check, so the planted fault is one of the rules.

`signoff/fine_bank.toml` (kind analog) judges the drawn fine bank and its unit: DRC in the kit's
KLayout deck and in Magic's full rules, LVS, the extraction that the other checks simulate, the
locked row fine_span_drawn and the project's rows lvs_own and drc_own. Two of signoff's drawn
checks cannot serve this bank and are tool items on the pending list (see Fine bank layout).

## Documents

- `doc/datasheet.md` is the macro's datasheet: pins, operating conditions, electrical
  characteristics over the corners, the isel settings, the trim procedure and the plots.
- `doc/model.md` describes the model, its block runs and its interface.
- `doc/running_carrier.md` gives the running macro's carrier at coarse 0, 8 and 16 at each
  corner, against the model's offsets (`make running`).
- `doc/design_review.rst` holds the findings of the plan's reviews and what covers each.
- `doc/failures/` has a note for each design failure met, with its cause and fix.
- `doc/attempts/` records each attempt at a limit that is still missed.
- `doc/tank_admittance.md` shows the tank admittance at the lightest and heaviest corners.
- `doc/bias_startup.md` records bias_start with the start-up injector removed.
- `doc/crossings.md` gives each block's shortest bench at the crossings of the corners.
- `doc/startup_step.md` compares startup_tau at the 2 ps step and at the longer steps that CI may take.
- `doc/fine_bank_layout.png` and `doc/fine_unit_layout.png` show the drawn bank and its unit
  (`make layout-png`).
- `doc/untrimmed_carrier.md` gives the mid-code carrier at each corner and crossing, which the band units must cover.
