# CI ran past its time budget

**Seen.** The three CI runs that landed before the run-cost work took 73, 89 and 84 minutes of
the 120-minute limit (run G, on acc9479: 78 minutes and 547 CPU-minutes), with startup_tau still
outside CI. fine_ac alone took 44 minutes a corner under load and fine_mid 12 to 15 minutes a
sample, although each of their analyses sweeps only 41 points.

**Cause.** Every op or AC analysis of the whole macro after the first costs about 2 s on an idle
machine (3.5 to 5 s loaded), against 0.6 s for the first. ngspice resets the circuit before
every analysis that the control language starts: it removes each device-internal node and makes
it again, and each removal walks the whole node list. The cost therefore grows as the
device-internal nodes (the kit's MOS models use rbodymod = 1) times all nodes (each vpp cell has
six of its own), and the 128-unit fine bank holds most of both. In a `perf` profile of eight
narrow analyses at typical (ngspice alone, the deck of the pushing bench), one loop in the node
removal held 49% of the samples. The fine benches ran one analysis per code, about 450 a corner
and 130 a sample, so their time was almost all set-up.

**Fix.** A bench's cost is counted in analyses and time points, and each bench now takes as few
as its rows need.
- fine_ac and fine_mid take the macro's 2x2 tank impedance at fine 0 from two narrow analyses
  and add the change of each unit, read from a copy of the unit beside the macro
  (`meas/fine.py`). fine_ac needs one copy, because the corners carry no mismatch, and checks
  the sum against the whole bank switched in the macro at coarse 0, 8 and 16 (own row
  fine_sum). fine_mid has a copy for each code line, each with its own mismatch draw. At typical
  the sum gave every fine step of the old direct sweep at coarse 8 within 0.0007 ppm.
- tank_ac keeps the locked rows alone, 35 analyses a run in place of 84, with one window sweep
  a code placed from the previous root. The isel 7 counts, the band steps and the extreme tanks
  went to tank_extra (28 analyses), which runs at the three corners only, since no mismatch row
  or fault reads it.
- bias_start runs one copy of the circuit for each ramp, the 1 ms ramp at a 1 us maximum step,
  about 2000 time points in place of 20,800 of two copies. The settling times are the same to
  the printed digit (doc/bias_startup.md).
- startup runs in CI at a 15 ps maximum step. At typical its tau is 0.72% above the 2 ps run
  (doc/startup_step.md), and `make startup` repeats it at 7.5 ps.

We also found that a long logarithmic sweep is not free. Each of tank_ac's 1401-point sweeps
costs about 2 ms a point, so its 17 log sweeps are now about 60% of that bench.
