# trimclock

trimclock is a hard clock macro for SKY130 (sky130A). A cross-coupled NMOS pair sustains an
external bulk acoustic wave (BAW) resonator at 2 GHz, two thermometer-coded capacitor banks
trim the carrier, and a current-mode divide-by-2, a static divide-by-2 and a buffer deliver a
500 MHz CMOS clock to the chip's clock generator. A trim controller in SystemVerilog is to set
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
| fine_bank | 128 split-capacitor units, three vpp fingers as C0 and two as C1 on each side, a 2.2 um switch across C1 and a PMOS off-state holder | none |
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

## Results

Only SIGNOFF PASS is signed off, and the macro is not signed off yet. Figures are from
schematic netlists with kit devices, junction areas and estimated wire loads (nothing is drawn
yet). Unless the Run column says otherwise they come from run G, which is `.ci/run` on a fresh
clone of commit acc9479 with an empty HOME. Its verdict was SIGNOFF OPEN: every failure is on
the pending list.

| Row | Limit | typical | slow_cold | fast_hot | Run | Status |
|---|---|---|---|---|---|---|
| gm_ratio | at least 2 | 2.77 | 2.58 | 2.69 | G | met |
| gm_ratio_mismatch | at least 2 | 1.73 (sample 1), samples 1.73 to 4.63 | | | G | pending |
| gm_ratio_heaviest (own) | at least 2 | 2.00 | 1.83 | 1.99 | G | pending |
| single_mode | exactly 1 | 1 | 1 | 1 | G | met |
| single_mode_isel7 (own) | exactly 1 | 1 | 1 | 1 | G | met |
| single_mode_extreme (own) | exactly 1 | 1 | 1 | 1 | G | met |
| coarse_range_up | at least 1024 ppm | 1099 | 1129 | 1068 | G | met |
| coarse_range_down | at least 1024 ppm | 1081 | 1092 | 1069 | G | met |
| coarse_step | at most 150 ppm | 133.7 to 138.1 | 134.2 to 143.0 | 133.0 to 134.1 | G | met |
| coarse_step_mismatch | at most 150 ppm | 141.0 (8 samples) | | | G | met |
| band_step (own) | 850 to 1400 ppm | 1083 to 1104 | 1045 to 1086 | 1104 to 1139 | G | met |
| fine_step | 1.4 to 2.8 ppm | 1.72 to 2.28 | 1.48 to 2.01 | 1.93 to 2.48 | G | met |
| fine_span | at least 180 ppm | 223 | 192 | 250 | G | met |
| fine_step_mismatch | 1.4 to 2.8 ppm | 1.53 to 2.46 (8 samples) | | | G | met |
| fine_step_stretch | at most 2.0 ppm | 2.28 | 2.01 | 2.48 | G | stretch, missed |
| pushing | at most 20 ppm | 9.6 | 7.1 | 13.8 | G | met |
| supply_current | at most 6 mA | 2.48 mA | | | G | met |
| bias_startup | at most 20 us | 0.47 us | 0.61 us | 0.42 us | G | met |
| output_frequency | 499.85 to 500.15 MHz | 500.039 MHz | | | G | met |
| divide_ratio | 3.99 to 4.01 | 4.0001 | 4.0002 | 4.0001 | G | met |
| swing_margin (own) | at least 2 | 6.83 | 8.36 | 7.85 | G | met |
| startup_tau | at most 250 ns | 91 ns | | | E | pending in CI |
| trim_residual, phase_noise, model_agreement | | not built | | | | pending |
| rtl_bench, rtl_reset, flow_violations, flow_setup, flow_hold | | not built | | | | pending |

The band rows, the heaviest and lightest tanks and the swing margin are the project's own rows
in `signoff/trimclock.toml`. gm_ratio_heaviest is the ratio at band 4, coarse 16 and fine 128 at
isel 5, which code_load can set. It misses at slow_cold and fast_hot, and
`doc/attempts/gm_ratio_heaviest.md` records three attempts and the analysis. At isel 7 the same
tank gave 2.34 at slow_cold on the earlier cells.

Run E is the startup bench's netlist (schematic) at typical run outside signoff on earlier cells
(before the band units and the bias change), because a 400 ns run of the whole macro takes over
an hour (`make startup` is the target for it). The figure is its wave read again by the present
post, which fits only the exponential part, from 20 ns until the envelope first reaches a third
of its swing at 400 ns (here 20 to 224 ns), and fails where that span holds fewer than 50 carrier
cycles. The old fit over 100 to 400 ns read 118 ns on the same wave because the limiter had
entered.

The system bench starts each corner from that corner's own record in
`benches/steady_state.spice`. The records (0.478, 0.418 and 0.550 V peak differential at
typical, slow_cold and fast_hot) come from `make steady` on the cells of commit 31751c0, before
the last bias change, and every corner's 250 ns run started from typical's kick, so they are
listed as not yet renewed. From those records the whole macro at mid code runs its carrier at
2000.20 MHz at typical, 1997.78 MHz at slow_cold and 2003.17 MHz at fast_hot (run G), with clk_out
at a quarter of it. The untrimmed carrier therefore moves by about -1200 and +1500 ppm at those
corners, against about 2100 ppm that two band steps on either side of band 2 move it before the
coarse range. The supply current is 2.08 mA at
slow_cold and 3.42 mA at fast_hot.

The divider bench steps its input down from 400 to 25 mV on each tank node. The chain divides by
exactly 4 down to 35 mV at typical and fast_hot and down to 25 mV, the smallest step, at
slow_cold (run G).

The pending list (`signoff/pending`) gives the reason for each open row, and also lists the
parts that are not built yet: the Python model, the trim controller, the fine bank's layout
with its own configuration, and the remaining planted faults.

## Run times

Measured here with `signoff sim`, one ngspice thread a run, while other runs shared the
machine's 8 cores (two to four for the first rows, up to fourteen for the later ones).

| Run | Time |
|---|---|
| tank_ac at one corner (17 coarse codes at isel 5 and 7, band codes, lightest and heaviest tanks) | 13 to 25 min |
| fine_ac at one corner (all fine codes at coarse 0, 8 and 16, ends at every coarse code) | 26 to 50 min |
| fine_mid | 10 min 13 s |
| pushing at one corner | about 1 min |
| divider at one corner | about 2 min |
| bias_start (ramps of 1 us and 1 ms, 50 ns step) | 13 to 32 min |
| steady (250 ns of the whole macro, three corners side by side) | about 90 min |
| startup (400 ns of the whole macro) | 2 h 6 min (115 CPU-minutes), run E |

Run G, the whole of `.ci/run`, took 78 minutes of wall time on 8 cores (547 CPU-minutes), far over the 30 minutes that
CI aims at and inside its 120-minute limit. Its spec check alone took 64 minutes, and the two
planted faults rerun tank_ac and bias_start at every corner.

The 128 fine units dominate every run of the whole macro. On a 1 ns transient the bank's
512 transistors and 1280 vpp capacitor models took about ten times as long as the rest of the
macro. The 400 ns start-up run is therefore a make target (`make startup`, in
`benches/long.toml`) and not part of CI, and its row stays pending.

## Running

The test command, which CI runs through `.ci/run`, is

```
make test
```

It runs the measurement tests (`pytest`) and then `signoff run signoff/trimclock.toml`.
Other targets:

| Target | What it does |
|---|---|
| `make sim` | The system bench at typical: the whole macro for 100 carrier cycles from the recorded steady state, printing carrier, output frequency, divide ratio and supply current |
| `make steady` | Renews `benches/steady_state.spice` from a 250 ns run of the whole macro at each corner (about 95 minutes with the three corners and other runs sharing the machine) |
| `make crossings` | Runs each block's shortest bench once at the crossings of `benches/crossings.toml` (fast and hot at 1.71 V, and the passives against the devices), recorded in `doc/crossings.md` |
| `make harness` | Rewrites `benches/harness.spice` from `tools/gen_harness.py` |

`.ci/run` needs the PDK under `$PDK_ROOT`, ngspice and `signoff` on the path, and makes its own
Python environment (numpy, pytest) outside the tree. It passes with an empty HOME.
`tools/plot_tank.py` also needs matplotlib, which CI does not install.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the build machine, which
the project needs and does not contain. It reads `signoff/trimclock.toml`, which includes the
locked limits in `signoff/trimclock.limits.toml` and `signoff/corners.limits.toml`, runs every
bench at the typical, slow_cold and fast_hot corners with fixed-seed mismatch samples where a
row asks for them, and holds each figure to its limit. Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, with its reason, and CI prints that list after the run.

The measurements that the benches' post-processing uses (`meas/`) are project code with their
own tests in `tests/`. The planted circuit faults are `tests/faults/dac_legs_swapped.patch`,
which must fail gm_ratio, and `tests/faults/no_startup_injector.patch`, which must fail
bias_startup.

## Documents

- `doc/design_review.rst` holds the findings of the plan's reviews and what covers each.
- `doc/failures/` has a note for each design failure met, with its cause and fix.
- `doc/attempts/` records each attempt at a limit that is still missed.
- `doc/tank_admittance.md` shows the tank admittance at the lightest and heaviest corners.
- `doc/bias_startup.md` records bias_start with the start-up injector removed.
- `doc/crossings.md` gives each block's shortest bench at the crossings of the corners.
- `doc/untrimmed_carrier.md` gives the mid-code carrier at each corner and crossing, which the band units must cover.
