# Bias start-up without the injector

The bias cell is a cascoded beta multiplier, and like any self-biased loop it has a second
operating point with no current at all. Its start-up branch leaves that point. The long PMOS
xsup (0.42/8) holds kick high while the sense device xsense, whose gate is on ngate, carries no
current, and the injector xinject then pulls pgate toward ngate, which turns on the PMOS
mirrors. Once ngate rises, xsense pulls kick low and the injector turns off, so it draws
nothing in normal operation.

The bias_start testbench holds one copy of bias and core, with both banks at their default
codes, the resonator's Ce (1 pF), the load estimate of the divider tail gates and the supply
through its 1 ohm. It runs twice in one deck, once with a supply ramp of 1 us and once with
1 ms (alterparam and reset between them), and senses the core's supply current.
bias_startup is the time from the end of the ramp until that current stays within 5% of its
final value, the mean of its last 5 us.

| Run | Ramp | Length | Maximum step |
|---|---|---|---|
| fast | 1 us | 41 us | 50 ns |
| slow | 1 ms | 1.04 ms | 1 us |

## One run for each ramp

Until commit da3a7fe the bench held two copies of the circuit side by side, one for each ramp,
and ran them together to 1.04 ms at a 50 ns step. The fast ramp's copy then spent almost all
of its run at its settled current, and the slow ramp took 20,800 steps where its supply moves
by 90 uV in each. The present bench gives the same settling times at a twentieth of the CPU
time.

| Bench | Corner | Fast ramp | Slow ramp | Time points | Wall time | CPU time |
|---|---|---|---|---|---|---|
| two copies, 50 ns | typical | 0.682 us | 0 us | 20,878 | 8 min 18 s | 8.2 min |
| two copies, 50 ns | slow_cold | 0.895 us | 0 us | 20,892 | 8 min 58 s | 8.9 min |
| two copies, 50 ns | fast_hot | 0.601 us | 0 us | 20,858 | 8 min 46 s | 8.8 min |
| one copy, each ramp its own run | typical | 0.682 us | 0 us | 895 + 1079 | 23 s | 0.37 min |
| one copy, each ramp its own run | slow_cold | 0.895 us | 0 us | 909 + 1080 | 23 s | 0.38 min |
| one copy, each ramp its own run | fast_hot | 0.601 us | 0 us | 875 + 1058 | 22 s | 0.36 min |

Every figure is from the schematic. The two-copy rows are signoff sim at each corner on commit
819bf53, and the one-copy rows are signoff sim at each corner on commit da3a7fe. Both
benches read a core current of 1.52, 1.20 and 2.24 mA at typical, slow_cold and fast_hot at the
end of each run. The times are for one ngspice thread, while other runs shared the machine's 8
cores.

The slow ramp takes a longer step than the fast one. We compared the two steps at typical on
the one-copy bench, with the slow run's step set to 50 ns for the reference (signoff sim at
typical on commit da3a7fe with that one change). The core current starts to flow partway up
the slow ramp, and it crosses each level within 1 us of the reference, which is the step.

| Slow ramp step | bias_startup | Core current at 10%, 50% and 90% of final, reached at | Time points of the slow run | CPU time of the bench |
|---|---|---|---|---|
| 50 ns | 0 us | 629.3, 734.0, 802.9 us | 20,813 | 3.0 min |
| 1 us | 0 us | 629.8, 734.8, 803.8 us | 1079 | 0.37 min |

After the ramp the two runs differ by less than 10 nA, and they read the same settling time.

## Runs

These runs were made on the two-copy bench, which ran both ramps to 1.04 ms, and on the bias
cell as it stood before its mirrors were widened for pushing (the attempts recorded for the
pushing row). The faulted runs on the present cell are given under Planted fault.

We ran bias_start at typical, slow_cold and fast_hot on a scratch copy of the project whose
cells/bias.spice had xinject deleted and nothing else changed. Every figure below is from the
schematic and was made with `signoff sim signoff/trimclock.toml bias_start --corner X`. The
runs with the injector are on the project's own cells. The typical run with the injector is
the one kept in build/signoff/trimclock.sim.bias_start, and the slow_cold and fast_hot runs
with the injector were made on a second scratch copy at the same time as the runs without it.

| Corner | Ramp | Injector | bias_startup | Core current at 1.04 ms |
|---|---|---|---|---|
| typical | 1 us | yes | 0.19 us | 1.51 mA |
| typical | 1 ms | yes | 0 us | 1.51 mA |
| slow_cold | 1 us | yes | 0.23 us | 1.25 mA |
| slow_cold | 1 ms | yes | 0 us | 1.25 mA |
| fast_hot | 1 us | yes | 0.13 us | 2.13 mA |
| fast_hot | 1 ms | yes | 0 us | 2.13 mA |
| typical | 1 us | no | 641 us | 1.51 mA |
| typical | 1 ms | no | stays off, at least 40 us | 15 nA |
| slow_cold | 1 us | no | stays off, at least 1039 us | 12 pA |
| slow_cold | 1 ms | no | stays off, at least 40 us | 42 pA |
| fast_hot | 1 us | no | 7.9 us | 2.13 mA |
| fast_hot | 1 ms | no | 0 us | 2.13 mA |

A slow ramp reads 0 us whenever the loop is already on when the ramp ends.

## Result

Without the injector the loop stays off to the end of the run in three cases: both ramps at
slow_cold and the 1 ms ramp at typical. Only leakage then moves the loop. At typical the core
current of the slow ramp is still 15 nA at the end, doubling about every 10 us, and the fast
ramp's copy leaves its zero state by leakage after about 600 us. At fast_hot the leakage is
enough to start the loop within 8 us of the fast ramp and during the slow one. With the
injector every case settles within 0.23 us, far inside the specification's 20 us.

The existing bench therefore reaches the hard case, and it was not changed. slow_cold holds
the loop off on both ramps, so it is the corner that shows the injector is needed.

## A loop that stays off

A loop held at zero current settles at once to its own leakage, so a plain settling time reads
a small and meaningless figure (999 us and 30 us at slow_cold, and an unsettled error at
typical, before the change below). The post now takes a final core current below 250 uA, one
step of the bias DAC, as a bias that has not started. It then prints a message and reports the
time left after the ramp (1039 us for the fast ramp, 40 us for the slow one, on the two-copy
bench). That figure is a lower bound, and it fails the row in both cases. The fast run is now
41 us long, so it reads 40 us as well, and the post refuses a run that ends less than 30 us
after its ramp, because a loop that never started would then read too little to fail.

## Planted fault

The fault no_startup_injector wires the gate of xinject to ngate instead of kick, a slip
copied from the sense device on the line above. With its gate on its own source the injector
stays off. `signoff run signoff/trimclock.toml --only faults` ran bias_startup on the patched
copy at the three corners (schematic), and the row failed at 1039 us. The check then reruns
the rows on the unpatched project, and that run was stopped in tank_ac before it reached
bias_start, so the check's own verdict on this fault is not recorded yet.

| Corner | 1 us ramp | 1 ms ramp |
|---|---|---|
| typical | 585 us | stays off, at least 40 us |
| slow_cold | stays off, at least 1039 us | stays off, at least 40 us |
| fast_hot | 7.6 us | 0 us |

These agree with the runs with xinject deleted. The patched device still leaks at zero
gate-source voltage, which starts the typical fast ramp about 55 us earlier.

After the bias mirrors were widened for pushing, the patched bias_start was run again at
slow_cold on the present cells (`signoff sim ... bias_start --corner slow_cold` on a patched
copy, schematic). The loop stayed off on both ramps, and bias_startup read at least 1039 us and
40 us, so the row fails there as before.

After the beta multiplier's pair was enlarged for mismatch and the sense device widened
(cells of 54df12d), the patched bias_start was run again at typical and slow_cold in the same
way. The loop stayed off on both ramps at both corners, and bias_startup read at least 1039 us
and 40 us, so the fault still fails the row. Run X gives the unpatched bench at the three
crossings, where the bias settles within 0.91 us (doc/crossings.md).

The one-copy bench was run on a copy of commit da3a7fe with the fault applied (signoff sim
at each corner, schematic). The loop stays off to the end of both runs at typical and
slow_cold, so the row fails there at 40 us. At fast_hot leakage starts the loop 10.3 us after
the fast ramp and during the slow one, and the row is met. The two-copy bench on commit
819bf53 with the fault applied reads the same 10.3 us and 0 us at fast_hot, so the shorter
fast run loses nothing there.

| Corner | 1 us ramp | 1 ms ramp | Core current at the end | CPU time |
|---|---|---|---|---|
| typical | stays off, at least 40 us | stays off, at least 40 us | 0.11 nA, 2.3 nA | 0.28 min |
| slow_cold | stays off, at least 40 us | stays off, at least 40 us | 0.07 nA, 0.04 nA | 0.31 min |
| fast_hot | 10.3 us | 0 us | 2.24 mA, 2.24 mA | 0.39 min |
