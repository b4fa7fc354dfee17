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

Only SIGNOFF PASS is signed off, and the macro is not signed off yet. The table gives every row
of the specification and the project's own row. Figures are from schematic netlists with kit
devices, junction areas and estimated wire loads (nothing is drawn yet), and are the worst over
the corners that the row runs at.

Unless the Run column says otherwise, figures come from `.ci/run` on a fresh clone of commit
25ede33 with an empty HOME (run A). Two of its benches did not finish there: fine_ac reached the
30-minute default time-out of signoff with eight runs sharing the machine, and the time-outs
have since been raised. Run B is `signoff sim ... fine_ac --corner typical` on the same cells,
and run C is the files that run A's fine_ac had written at slow_cold and fast_hot before the
time-out, read with the bench's own post-processing (coarse 0 and 8, and the span at the coarse
codes reached). Run D is the system bench at typical after the resonator was retuned for the
large-signal carrier (see `benches/resonator.spice`). Run F is `signoff sim ... fine_ac` at
fast_hot (complete) and slow_cold (read while still running) on commit f1cde62.

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| gm_ratio | at least 2 | 2.57 (up to 3.72) | slow_cold | A | met |
| gm_ratio_mismatch | at least 2 | 1.74 | typical, sample 1 | A | pending |
| single_mode | exactly 1 | 1 | every corner and coarse code | A | met |
| single_mode_isel7 (own) | exactly 1 | 1 | every corner and coarse code | A | met |
| coarse_range_up | at least 1024 ppm | 1064 ppm | fast_hot | A | met |
| coarse_range_down | at least 1024 ppm | 1065 ppm | fast_hot | A | met |
| coarse_step | at most 150 ppm | 141.7 ppm (least 132.6) | slow_cold | A | met |
| coarse_step_mismatch | at most 150 ppm | 140.0 ppm | typical, sample 6 | A | met |
| fine_step | 1.4 to 2.8 ppm | 1.71 to 2.26 ppm | typical, coarse 0 to 16 | B | met at typical |
| fine_step | 1.4 to 2.8 ppm | 1.70 to 1.99 ppm (slow_cold), 1.96 to 2.48 ppm (fast_hot) | coarse 0 and 8, part of 16 | C | within the limit where run |
| fine_span | at least 180 ppm | 222 ppm | typical, coarse 16 | B | met at typical |
| fine_span | at least 180 ppm | 223 ppm (slow_cold, coarse 0 to 7), 254 ppm (fast_hot, coarse 0 to 15) | | C | within the limit where run |
| fine_step | 1.4 to 2.8 ppm | 1.93 to 2.48 ppm, span 250 ppm at least | fast_hot, every code | F | met |
| fine_step | 1.4 to 2.8 ppm | 1.48 to 1.99 ppm, span 194 ppm at least | slow_cold, coarse 0, 8 and 92 codes of 16, spans at coarse 0 to 15 | F | within the limit where run |
| fine_step_mismatch | 1.4 to 2.8 ppm | 1.86 to 2.09 ppm | typical, 8 samples | A | met |
| fine_step_stretch | at most 2.0 ppm | 2.26 ppm | typical | B | stretch, missed |
| pushing | at most 20 ppm | 28.1 ppm (15.8 typical, 11.1 slow_cold) | fast_hot | A | pending |
| supply_current | at most 6 mA | 2.48 mA | typical | A | met |
| bias_startup | at most 20 us | 0.23 us | slow_cold | A | met |
| output_frequency | 499.85 to 500.15 MHz | 499.745 MHz before the retune | typical | A | missed in run A |
| output_frequency | 499.85 to 500.15 MHz | 500.000 MHz (carrier 2000.04 MHz, 2.48 mA) | typical | D | met |
| divide_ratio | 3.99 to 4.01 | 4.0000 to 4.0001 | every corner | A | met |
| startup_tau | at most 250 ns | 91 ns, growing at 1.9973 GHz (coarse 16, fine 128, resonator before the retune) | typical | E | pending in CI |
| trim_residual, phase_noise, model_agreement | | not built | | | pending |
| rtl_bench, rtl_reset, flow_violations, flow_setup, flow_hold | | not built | | | pending |

Run E is the startup bench's netlist (schematic) at typical run outside signoff, because a
400 ns run of the whole macro takes over an hour (`make startup` is the target for it). The
figure is its wave read again by the present post, which fits only the exponential part, from
20 ns until the envelope first reaches a third of its swing at 400 ns (here 20 to 224 ns), and
fails where that span holds fewer than 50 carrier cycles. The old fit over 100 to 400 ns read
118 ns on the same wave because the limiter had entered.

The whole macro at mid code from the recorded steady state (run A, transistors) runs its
carrier at 1999.02 MHz at typical, 1996.55 MHz at slow_cold and 2002.09 MHz at fast_hot before
the retune, with clk_out at exactly a quarter of it. The supply current is 2.08 mA at slow_cold
and 3.41 mA at fast_hot. slow_cold and fast_hot still start from typical's recorded swing. The
untrimmed carrier moves by about -1300 and +1600 ppm at those corners, which the band units of
the plan are to cover.

The pending list (`signoff/pending`) gives the reason for each open row, and also lists the
parts that are not built yet: the Python model, the trim controller, the band units, the fine
bank's layout with its own configuration, the divider bench, and the remaining planted faults.

## Run times

Measured here with `signoff sim ... --corner typical`, one ngspice thread each, while two to
four other runs shared the machine's 8 cores.

| Run | Time |
|---|---|
| tank_ac (17 coarse codes at isel 5 and 7), before KLU and noopiter | 8 min 45 s |
| fine_ac (all fine codes at coarse 0, 8 and 16, ends at every coarse code) | 25 min 50 s |
| fine_mid | 10 min 13 s |
| bias_start (ramps of 1 us and 1 ms, 50 ns step) | 12 min 54 s |
| steady (250 ns of the whole macro, without KLU and noopiter) | 67 min 26 s |
| startup (400 ns of the whole macro) | 2 h 6 min (115 CPU-minutes), run E |

Run A, the whole of `.ci/run`, took 73 minutes of wall time on 8 cores (435 CPU-minutes), with
fine_ac cut off at 30 minutes a corner. With the raised time-outs we expect about 80 minutes,
far over the 30 minutes that CI aims at and inside its 120-minute limit. This was not rerun
after the time-outs were raised.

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
