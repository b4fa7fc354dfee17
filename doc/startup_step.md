# Start-up bench step

The startup bench runs the whole macro for 400 ns from a 10 mV kick of the resonator mode at
coarse 16 and fine 128, with trapezoidal integration, and fits the envelope's exponential part
for startup_tau. At a 2 ps step one corner took about 45 CPU minutes, so the bench stood
outside CI. It now runs in CI at a maximum step of 15 ps, and `make startup` repeats it at
7.5 ps at every corner (`benches/long.toml`). The deck takes its step from the ngspice variable
startup_step, which defaults to 15 ps and which the make target's configuration sets.

The trimclock architecture (Verification) allows a longer step once a comparison at one corner
shows tau within 2% of the 2 ps run. That comparison is recorded below.

## Integration error

Trapezoidal integration keeps the amplitude of a steady oscillation exactly. For a growing
mode s = sigma + j omega at step h, the growth rate it delivers is sigma (1 - (omega h)^2 / 4)
and the frequency omega (1 - (omega h)^2 / 12). tau therefore reads long by about 0.9% at 15 ps
and the carrier low by about 0.3%. The post refuses a growing signal that is not within 1% of
2 GHz. At 15 ps the carrier at coarse 16 and fine 128 is 0.1 to 0.5% below 2 GHz at the three
corners.

The step control of ngspice holds steps shorter than the maximum wherever the dividers switch,
so a longer maximum adds rejected steps. Above 15 ps that costs more than the longer steps save.

## Comparison at typical

Every run is from the schematic (cells of 819bf53). The 2 ps run is `make startup`'s bench at
typical on commit 819bf53. The 5, 10, 15 and 20 ps runs are signoff sim at typical on commit
819bf53 with only the deck's maximum step (and tstep) changed. The 7.5 ps run is signoff sim of
`benches/long.toml` at typical with the files of commit 30f687b. The fit starts at 20 ns in every run.

| Maximum step | tau | Change from 2 ps | Fit stop | Frequency | Time points (rejected) | Newton iterations | CPU minutes |
|---|---|---|---|---|---|---|---|
| 2 ps | 90.33 ns | | 221.96 ns | 1998.4 MHz | 200,017 accepted | not recorded | about 45 |
| 5 ps | 90.41 ns | +0.09% | 222.27 ns | 1997.9 MHz | 80,022 (2) | 257,405 | 18.2 |
| 7.5 ps | 90.50 ns | +0.19% | 222.11 ns | 1997.0 MHz | 53,870 (337) | 183,483 | 15.6 |
| 10 ps | 90.65 ns | +0.36% | 222.48 ns | 1996.0 MHz | 43,169 (2,179) | 155,116 | 10.0 |
| 15 ps | 90.98 ns | +0.72% | 222.78 ns | 1993.3 MHz | 35,831 (5,468) | 136,565 | 9.5 |
| 20 ps | 91.22 ns | +0.99% | 223.04 ns | 1991.1 MHz | 35,834 (8,480) | 139,347 | 10.6 |

The 2 ps deck printed no step statistics, so its count is the rows of its waveform and its
CPU time was read from the process shortly before it ended (47.2 minutes of wall time).

Every step up to 20 ps stays within 1% of the 2 ps tau, and the change follows (omega h)^2 / 4
up to 10 ps. Beyond that it grows more slowly, because more of the steps are cut short. 15 ps
takes the fewest Newton iterations, and 20 ps takes more, so 15 ps was chosen.

## Corners

The CI bench at 15 ps was run with signoff sim at each corner with the deck and configuration
of commit 30f687b (schematic). The typical run gave exactly the figures and step counts of the
15 ps run above, whose deck differs only in how the step is set.

| Corner | startup_tau (at most 250 ns) | Fit stop | Frequency | Time points (rejected) | Newton iterations | CPU minutes |
|---|---|---|---|---|---|---|
| typical | 90.98 ns | 222.78 ns | 1993.3 MHz | 35,831 (5,468) | 136,565 | 9.5, rerun 15.5 |
| slow_cold | 109.31 ns | 231.16 ns | 1990.2 MHz | 30,027 (1,925) | 108,042 | 8.9 |
| fast_hot | 85.65 ns | 226.99 ns | 1998.0 MHz | 47,595 (12,146) | 185,298 | 15.2, rerun 22.0 |

fast_hot takes the most steps, because its step control cuts many of them short during the
first 150 ns, when the dividers are switching with sharp edges at a small input. We therefore
ran 10 and 20 ps there as well (signoff sim at fast_hot on commit 819bf53 with only the deck's
maximum step changed, schematic).

| Maximum step at fast_hot | tau | Fit stop | Frequency | Time points (rejected) | Newton iterations | CPU minutes |
|---|---|---|---|---|---|---|
| 10 ps | 85.46 ns | 226.60 ns | 1999.4 MHz | 47,280 (4,759) | 179,345 | 20.4 |
| 15 ps | 85.65 ns | 226.99 ns | 1998.0 MHz | 47,595 (12,146) | 185,298 | 15.2 |
| 20 ps | 85.74 ns | 226.80 ns | 1997.5 MHz | 49,151 (14,684) | 192,947 | 23.0 |

The iteration counts differ by less than 8%, and the CPU minutes differ more than that because
the load changed between the runs (4.9 ms an iteration at 15 ps, 6.8 and 7.1 ms at 10 and
20 ps, which ran side by side with a third run).

## Run cost

CPU minutes are the user time of `signoff sim` (ngspice and post together, one thread). The
machine was shared with one to five other ngspice runs on its 8 cores, and its speed moved more
than the load suggests. We ran the CI bench again at typical and fast_hot on commit 30f687b,
side by side with one other run, and got the same figures and step counts as above at 15.5 and
22.0 CPU minutes, against 9.5 and 15.2 before. An iteration of the macro therefore costs 4.2 to
7.1 ms here, and the step and iteration counts are the figures to compare between steps.

At 15 ps a corner takes 108,000 to 185,000 Newton iterations, which is 8 to 22 CPU minutes on
this machine. At the faster end typical and slow_cold stay under 15 CPU minutes and fast_hot
takes 15.2. The bench's time-out of 75
minutes allows about three times the slowest run, for eight runs sharing the machine.
