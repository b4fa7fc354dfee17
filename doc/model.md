# Model

The Python model (`model/`) gives the carrier against band, coarse and fine code and the
resonator's error, the banks' DNL and INL, the conductance ratio and start-up time constant, and
the running carrier's large-signal shift. It is an abstraction of the tank, not a sum of
admittance traces, and it takes its parameters at one corner from block simulations made in the
same run of the bench that uses it.

## Tank

We split the tank as Guillot et al. do ("A 2GHz 65nm CMOS digitally-tuned BAW oscillator",
section II-B): the resonator's BVD model on one side and the chip side on the other.

- The resonator's fm, Cm, Qm, Ce and Re are read from `benches/resonator.spice`, the bench model
  that every deck uses. A resonator error scales fm at fixed Cm, as the bench model's error_ppm
  does.
- The chip side (core, banks, dividers and wiring) at the reference code (band 2, coarse 8,
  fine 64) is a capacitance and a conductance, each linear in frequency over 1.985 to 2.017 GHz.
- Each band, coarse and fine unit is a capacitance and a conductance at the reference code's
  carrier, and a code adds the units it switches on (thermometer order).

The carrier is the rising zero of Im(Y) near the parallel resonance with Re(Y) < 0, the same
definition as the benches, and never the zero just above fs. It is equation 7 of the paper,
f = fm sqrt((Cp + Cm)/Cp) with Cp = Ce + Cchip(f) (equation 6), iterated because Cchip moves with
frequency, followed by the first-order shift of the zero by the losses, which equation 7 leaves
out:

    df/f = -Rm omega^2 Cp (Rm Cp + 2 Re Cchip) / (1 + (omega^2 Lm + 1/Cm) Cp)

The term is about -18 ppm and changes by about 3 ppm across the coarse range, so it matters for
the offsets. The chip side's conductance does not enter the carrier, because it is in parallel
with the resonator. Equations 9 and 10 of the paper give a unit's on and off capacitance from its
structure; here each unit's capacitance is measured instead.

Start-up is Guillot's condition (equation 5) with its margin. The conductance ratio is
-Gchip/Gres at the carrier. The envelope grows as exp(t/tau) while it is small, where
Y(j omega + 1/tau) = 0, so to first order

    tau = (dB/domega) / (|Gchip| - Gres) = 2 Q / (omega (ratio - 1)),

with the loaded Q = omega (dB/domega) / (2 Gres) of the whole tank.

## Running carrier

The running carrier lies below the AC carrier by a shift that grows as the square of the swing,
shift = -k A^2 with A the peak differential swing. k is found at each corner from one pair, the
AC carrier and the running carrier at mid code with the recorded swing (about 1950 ppm/V^2). The
core is current limited, so the swing goes as the inverse of the tank's loss conductance: the
resonator's conductance at the carrier, the units' conductance, and the rest of the chip's loss
at the reference code (`OTHER_LOSS`, 1.2 mS, the coupling network's loss measured for the
phase-noise estimate). Only the last is not taken from this corner's block runs.

The running table is the running carrier measured at mid code times the model's AC carrier at
each code over its AC carrier at mid code, times the ratio of the shifts at the two swings.

## Interface

| Call | Returns |
|---|---|
| `model.blocks.from_folder(folder)` | `Model` from the block files in `folder` |
| `Model.table(error_ppm=0)` | AC carrier in Hz, shape (5, 17, 129), indexed [band, coarse, fine] |
| `Model.carrier(band, coarse, fine, error_ppm=0)` | AC carrier in Hz, broadcast over code arrays |
| `Model.running_table(f_running_mid, swing_mid, k, error_ppm=0)` | running carrier in Hz, shape (5, 17, 129), equal to f_running_mid at band 2, coarse 8, fine 64 with no error |
| `Model.running_offset_ppm(swing_mid, k, error_ppm=0)` | the same as ppm from f_running_mid |
| `Model.conductance_ratio(band, coarse, fine)` | -Gchip/Gres at the carrier |
| `Model.startup_tau(band, coarse, fine)` | envelope time constant in seconds |
| `Model.swing_ratio(band, coarse, fine)` | swing over the swing at mid code |
| `model.tank.shift_coefficient(f_ac, f_running, swing)` | k in ppm/V^2 |
| `model.tank.dnl(frequencies, reference)`, `inl(...)` | (ppm, LSB) arrays of a bank's carriers over its codes |

## Block runs

The macro's side of the block runs is `benches/model_macro.spice`, which the model's decks
include ahead of their own .control: an op, whose vbank, supply and tank nodes it prints into
model_op, and one AC of the macro with its resonator at the reference code (model_chip).

The banks alone are a circuit of their own. With the fine bank beside the macro every AC of the
macro took about 30 s instead of 3.5 s, since ngspice's set-up before each analysis grows as the
circuit's transistors times its nodes. `model.alone` therefore writes a second deck after the
deck's run: the run's own models, corner, seed and cells (its run.sp up to the cells include),
`benches/banks_alone.spice` (written by `tools/gen_harness.py`) with its sources at the macro's
operating point from model_op, and the 21 ACs of `benches/banks_alone_run.spice`, each with both
banks at a new code. It runs in the folder banks_alone of the run, with the start-up lines that
the kit's models need and one thread. A mismatch sample or a planted fault reaches the banks as
it reaches the macro, since both take the same netlist and seed.

| File | Run | Vectors (frequency, re, im each) |
|---|---|---|
| model_op | macro op | v(xdut.vbank), v(vdd), v(res_p), v(res_n), printed as name = value |
| model_chip | macro at band 2, coarse 8, fine 64, 161 points | v(res_p,res_n), i(v.xres.vterm) |
| banks_alone/model_coarse_code0 .. 16 | coarse bank at band 2 | v(alone_coarse_p,alone_coarse_n), i(valone_coarse_p), i(valone_coarse_n) |
| banks_alone/model_coarse_band0 .. 4 | coarse bank at coarse 8 | the same |
| banks_alone/model_fine_code0, 16, .. 128 | fine bank | v(alone_fine_p,alone_fine_n), i(valone_fine_p), i(valone_fine_n) |
| model_full_0 .. 16 | macro at band 2, fine 64 (model_check) | as model_chip |

A bank's admittance is -(i(valone_p) - i(valone_n)) / 2 / v(p,n), since a source's current flows
into its positive node.

## model_check

model_check compares the model's offset against coarse code (ppm from coarse 8) with the macro's
own AC at each code, which tests the abstraction. It prints `coarse_error_ppm` once per code and
writes `model_check_table.txt` (code, model AC carrier in Hz, transistor AC carrier in Hz, and
both offsets in ppm) into the run folder.

## Results

From signoff sim of model_check at each corner on commit 195ed38 (model from the schematic's
block runs, against the schematic macro's AC). The conductance ratio is the least over the coarse
codes at band 2, fine 64. The start-up time constant is at band 2, coarse 16, fine 128, where the
startup bench fits 91.0, 109.3 and 85.6 ns on the schematic (run M); the model's first-order
value reads about 4% lower.

| Corner | coarse_error_ppm | Least conductance ratio | tau at coarse 16, fine 128 | Swing fall, coarse 0 to 16 | CPU time, banks beside the macro |
|---|---|---|---|---|---|
| typical | -0.040 to 0.047 | 2.769 | 87.2 ns | 12.0% | 12.3 min |
| slow_cold | -0.052 to 0.069 | 2.450 | 105.1 ns | 14.7% | 11.8 min |
| fast_hot | -0.047 to 0.042 | 2.843 | 82.6 ns | 9.9% | 11.9 min |

The swing fall is the model's, from the loss conductance. The running macro's swing falls more,
by 15% at typical and 19% at slow_cold (make running, doc/running_carrier.md), not the 5% that
the plan assumed, so the model's running offsets lie 12 to 17 ppm outside the macro's at the
coarse end codes. fast_hot has not been run. The model is not tuned to that comparison.

The first version carried both banks beside the macro through every analysis and cost about 12
CPU-minutes a corner (signoff sim on 195ed38). With the banks alone in their own run, model_check
took 2.3 CPU-minutes at typical (signoff sim on the tree of commit 399d6f8), with the same
figures to within 0.001 ppm, and 2 to 3 minutes a run in run W (README).
