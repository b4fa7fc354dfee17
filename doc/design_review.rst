Design review
=============

The plan was reviewed twice before and during the first build, a third time once the macro had
landed, and a fourth time with the controller and the drawn fine bank in the tree. Each finding below names the case that failed, the fix taken into the plan, and the
bench or row in this repository that covers it. Where that bench or row is not built yet, the
finding is listed in ``signoff/pending`` under the part it waits for.

First review
------------

Found by hand calculation against the plan, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cc = 0.3 pF with R = 40 kohm puts the coupling corner at 13 MHz. Below the carrier the
       tank is a plain capacitor and the pair latches in about 1 ns, then relaxes at 70 to 90 MHz.
     - high
     - Corner near 300 MHz (11 x 11.2 um MIM, res_high_po 1.41 x 4.4 um), R of the
       same resistor as the beta multiplier.
     - ``single_mode``, ``single_mode_isel7`` (tank_extra, 200 points a decade), ``startup_tau``
       (growth checked at the carrier), doc/tank_admittance.md.
   * - 2
     - A 2.15 pF tank needs over 3.9 mS of negative conductance, more than a latch-free pair gives
       from 0.75 mA a branch.
     - high
     - Cchip about 0.7 pF at mid code, ratio checked at every coarse code.
     - ``gm_ratio``, ``gm_ratio_mismatch`` (tank_ac).
   * - 3
     - The capacitor corners move the untrimmed carrier by about 1000 ppm, more than the banks
       reach for a resonator error of 1000 ppm.
     - high
     - The trim row is absolute. Band units of about 1000 ppm (second review, 12) add the reach.
     - ``trim_residual`` (trim bench: the model's running-carrier table through the
       controller's bench at every corner, -1000 to +1000 ppm).
   * - 4
     - fail was raised when the coarse search ended on code 0 or 16, which the fine bank still
       trims.
     - medium
     - An end code is a normal coarse result. fail only when the kept fine code's own count is
       more than 2 counts from the target (row 44 replaced the first rule, which used the
       measured step at the fine end codes).
     - ``rtl_bench``: errors of -1000 to +1000 ppm on each table, coarse end codes with no fail
       and fine end codes with fail on a table of 128 ppm coarse steps.
   * - 5
     - A kick on the tank nodes puts only about 3% into the resonator mode, so a fit from t = 0
       reads a true 91 ns as 540 ns.
     - medium
     - The kick steps a source in the motional arm, which sets the motional current and the Cm
       voltage. The steady state is restored the same way.
     - ``startup_tau`` at every corner in CI (15 ps step, within 0.72% of the 2 ps run at
       typical, doc/startup_step.md; ``make startup`` repeats it at 7.5 ps), ``system`` rows,
       tests/test_envelope.py.
   * - 6
     - A switch junction in series with the coarse MIM makes the step grow faster than the MIM,
       so the step ratio between slow_cold and fast_hot reaches 9%.
     - medium
     - Small switch junction against the MIM, fixed MIM sized from the measured step ratio.
     - ``coarse_step``, ``coarse_range_up``, ``coarse_range_down`` at every corner.
   * - 7
     - A 500 MHz controller bench and 400 ns start-up runs of the whole macro do not fit the CI
       time that the plan stated.
     - high
     - The controller bench runs at the prescaler's output rate. Run times are measured and
       stated in the README.
     - README, CI wall time.
   * - 8
     - The pushing allotment of 2.8 fF is 20.6 ppm at fast_hot.
     - high
     - Pushing budgeted at fast_hot, 1.7 fF in all.
     - ``pushing`` at every corner.
   * - 9
     - A minimum fine switch leaves C1 partly unshorted, the step falls to 1.35 ppm at coarse 16.
     - medium
     - Switch of about 2 um, capacitor type chosen for the smallest corner move.
     - ``fine_step``, ``fine_span``, ``fine_step_mismatch``.
   * - 10
     - Im(Y) also crosses zero just above fs with Re(Y) positive, and a coarse log sweep can take
       that root.
     - medium
     - The carrier is the rising zero with Re(Y) negative between 1.9 and 2.1 GHz, from a 1 MHz
       linear sweep and a narrow one around it.
     - tests/test_carrier.py, every AC row.

Second review
-------------

Rows 11 to 14 and 20 to 24 were found by reading and calculation, rows 15 to 19, 25 and 26 by
simulating the first core, bias and dividers with stand-in banks.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - In the product ref_clk has no edges, so a synchronous code_load never happens and the
       fused codes are never restored.
     - high
     - While code_load is high the bank codes are decoded straight from the fuse inputs.
     - ``rtl_bench``: reset and load with ref_clk stopped for every value of each set input.
   * - 12
     - The corners move the untrimmed carrier by up to 1800 ppm, which 16 coarse steps of at most
       150 ppm cannot cover.
     - high
     - Four band units of about 1000 ppm, searched before the coarse code.
     - ``band_step`` (tank_extra, 1042 to 1146 ppm over the three corners, run M).
       ``trim_residual`` (trim bench at every corner).
   * - 13
     - The system bench borrowed typical's swing at every corner.
     - medium
     - Each corner starts from its own recorded steady state.
     - ``system`` and ``swing_margin``, each corner from its own record in
       ``benches/steady_state.spice`` (``make steady`` on the cells of 5182d5e; the one later
       change, the start-up sense device, moves slow_cold's core current by 0.25%), and
       ``amplitude_drift`` under 1% at every corner (run M).
   * - 14
     - At isel 7 the low-frequency differential mode can grow near 470 MHz.
     - high
     - Nyquist count at isel 5 and 7.
     - ``single_mode``, ``single_mode_isel7``.
   * - 15
     - The first cml_div2 never divides, its latch loop gain is below one.
     - high
     - Latch pairs sized for a loop gain of at least 2 at slow_cold.
     - ``swing_margin`` (divider bench), ``divide_ratio`` (system), doc/failures/divider.md.
   * - 16
     - The first core pushed 49 ppm at typical because its PMOS source sat in triode.
     - high
     - Sources with headroom at 1.71 V and a long cascode.
     - ``pushing``.
   * - 17
     - bias_start read 0 us on both ramps, so it never showed a case that needs the start-up.
     - medium
     - A run with the injector removed must find a case where the loop stays off.
     - ``bias_startup``, the planted fault no_startup_injector, and the note Bias start-up
       without the injector.
   * - 18
     - The start-up fit from 100 to 400 ns reads the limiter, not the growth.
     - medium
     - Fit only the exponential part, after 20 ns and below a third of the final swing.
     - ``startup_tau``, and the fit's tests on a linear and a saturating tank.
   * - 19
     - The swing is about half of the planned 0.8 V differential.
     - medium
     - The divider works from about 0.1 V on each tank node.
     - ``swing_margin`` (divider bench), 7.04 to 8.50 over the corners (run M).
   * - 20
     - With band units the slow_cold worst-case tank is 2.14 pF, where a core sized for 2.3 gives
       about 1.8.
     - high
     - Size for 2.3 at band 2, coarse 16, fine 128 at slow_cold.
     - ``gm_ratio`` (2.45 at slow_cold, run M), ``gm_ratio_heaviest`` (1.73 at slow_cold,
       pending), doc/attempts/gm_ratio_heaviest.md.
   * - 21
     - The lightest tank has the least damping of the low-frequency mode.
     - high
     - Count modes at the lightest and heaviest tanks as well.
     - ``single_mode_extreme`` (tank_extra, lightest and heaviest tanks at isel 5 and 7).
   * - 22
     - Band switches that are on push through their Ron.
     - medium
     - On-state Q of about 45 at fast_hot, or lower plates at vss when on.
     - ``pushing``. The coarse and band units pull their lower plates to vss when on.
   * - 23
     - A band step below 810 ppm was asked for, which a 900 to 1000 ppm step fails.
     - medium
     - Each band step between 850 and 1400 ppm.
     - ``band_step`` (tank_extra, every step at every corner).
   * - 24
     - A start while code_load is high runs a search on loaded codes.
     - medium
     - The load has priority, start is ignored and a load during a trim ends it with fail.
     - ``rtl_bench``: start while code_load is high, code_load rising during a trim, code_load
       falling with ref_clk running.
   * - 25
     - Off-state bias paths that stay on load vbank, and the fine steps ran from 0.7 to 14 ppm.
     - high
     - The bias device is off while its unit is on, and vbank is stiff.
     - ``fine_step`` at every code, ``fine_step_mismatch``.
   * - 26
     - The widened divider needs 0.3 V on each input at fast_hot, more than the tank gives.
     - high
     - Latch self-oscillation near 2 GHz, a CML preamplifier inside 0.8 mA.
     - ``swing_margin`` (divider bench: the chain divides from 35 mV on each node at typical and
       fast_hot and from 25 mV at slow_cold), ``divide_ratio``.

Corners and mismatch
--------------------

Found while bringing every row to the three corners, their mismatch samples and the crossings.
Rows 27 to 31 were found by simulation (schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Mismatch sample 1 at typical gave a conductance ratio of 1.73. The beta multiplier's pair
       of 1 and 4 um^2 moved the core current by about a quarter either way.
     - high
     - Pair 8/2 and 32/2 with room under its cascodes, xrbm trimmed back to 760 uA a branch.
     - ``gm_ratio_mismatch`` (1.96 in sample 1, pending), doc/failures/bias_mismatch.md,
       doc/attempts/gm_ratio_mismatch.md.
   * - 28
     - The low-frequency mode near 450 MHz at isel 7 and the lightest tank kept only 0.002 mS of
       damping at slow_cold, and any gain added there (wider pair, flatter bias current) let it
       grow.
     - high
     - Keep the 48 um pair and a bias current that rises with temperature (600 uA a branch at
       slow_cold, 1121 uA at fast_hot).
     - ``single_mode_isel7``, ``single_mode_extreme``, doc/failures/low_frequency_mode.md.
   * - 29
     - With the lower ngate of the larger pair the start-up sense device left the injector half
       on at slow_cold, and the carrier moved 140 ppm across the supply.
     - high
     - Sense device 8/0.5.
     - ``pushing``, ``bias_startup``, doc/failures/startup_sense.md.
   * - 30
     - slow_cold and fast_hot started the system bench from typical's kick, so their swing was
       still settling over the 100 cycles.
     - medium
     - Each corner's steady run starts from its own earlier record, and the system bench reports
       the envelope's drift.
     - ``amplitude_drift`` (own row, at most 3% over 100 cycles), ``swing_margin``.
   * - 31
     - At the crossing of fast devices, 100 C and 1.89 V with high resistors and capacitors the
       ratio falls to 1.88 at coarse 16, and at slow devices, -20 C and 1.71 V with low ones the
       carrier moves 20.09 ppm across the supply.
     - medium
     - None yet. More core current at the first crossing would also raise it at slow_cold, where
       the low-frequency mode keeps little damping.
     - ``make crossings``, doc/crossings.md, listed in ``signoff/pending``.

Third review
------------

The plan for the trim controller, the model and CI's run time was read again against the
landed macro (cells of 9275be2), with scratch runs at typical and signoff's mismatch samples.
Rows 32 to 39 are its findings in the order of that review. Rows 33 and 34 are taken up once the
whole specification is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - CI took 73 to 89 minutes of its 120 with startup_tau outside it, and the layout, the
       model and the controller's flow were still to come. Each analysis of the whole macro
       after the first costs 2 s idle and 3.5 to 5 s loaded, against 0.15 to 0.2 s without the
       fine bank and the dividers, and tank_ac ran 14 times a CI run.
     - high
     - Benches counted in analyses and time points: fine benches from unit copies, a short
       tank_ac with a second tank bench at the corners, each bias ramp its own run, startup at
       a longer trapezoidal step after a recorded comparison.
     - CI wall time and CPU-minutes in the README, ``startup_tau`` at every corner,
       doc/failures/run_time.md.
   * - 33
     - Over the eight fixed-seed samples the core current runs from 1149 to 1656 uA at typical,
       because the beta multiplier keeps only about 60 mV across its resistor, and sample 1
       gives a ratio of 1.96.
     - high
     - A spread of about 6% (sigma) that keeps the current's rise with temperature, once the
       whole specification is built.
     - ``gm_ratio_mismatch`` (pending, four recorded attempts).
   * - 34
     - The gm margins are thin and pull against the low-frequency mode, and the fixed tank MIM
       costs about a quarter of every ratio.
     - medium
     - The fixed MIM is the designer's lever, taken up with row 33 once the whole
       specification is built.
     - ``gm_ratio``, ``single_mode_isel7``, ``make crossings``.
   * - 35
     - The trim bench's table gives the AC carrier, 340 to 624 ppm above the running macro, so
       at fast_hot with a resonator 1000 ppm high the trim fails or clears by 5 ppm.
     - high
     - The trim bench takes the running carrier at mid code from its own short transient and
       adds the model's offsets. Reach is counted at the band in use.
     - ``trim_residual`` (trim bench: 20 ns of the macro from the corner's steady record, the
       model's table through the controller's bench), doc/datasheet.md (window).
   * - 36
     - A phase-noise swing from the core current and the resonator alone reads 8 to 13 dB
       optimistic, and an impedance from the small-signal admittance about 25 dB more.
     - high
     - Swing from the corner's steady record, impedance from the susceptance slope with the
       real part at zero, tested on an LC tank.
     - ``phase_noise`` (phase_noise bench at every corner), tests/test_phase_noise.py (LC tank,
       resistor hand value).
   * - 37
     - The run-cost plan could not reach its target: bias_start already had no resonator, and
       the fine benches' 2285 analyses cost 133 to 190 CPU-minutes whatever else changed.
     - high
     - A budget table per bench, the per-analysis overhead shown before it is relied on, each
       bias ramp its own run.
     - README budget table, doc/failures/run_time.md.
   * - 38
     - A model built from the same block ACs as the full AC it is checked against agrees by
       construction.
     - medium
     - The model is an abstraction checked against the full AC, with the large-signal shift as
       a function of swing.
     - ``model_agreement`` (model_check: units from the banks alone, carrier from equation 7,
       against the macro's AC at every coarse code), doc/model.md, doc/running_carrier.md.
   * - 39
     - An oscillator that never starts leaves busy high with neither done nor fail, and a
       code_load pulse shorter than a ref_clk period shows the fused codes only for the pulse.
     - medium
     - A watchdog of 16 ref_clk cycles after the gate closes, and a code_load flag set with no
       clock.
     - ``rtl_bench``: count clock stopped from the start, in a measurement and at a code change,
       and a 40 ns code_load pulse during a trim.

Drawn fine bank
---------------

Found on the first layout of the fine bank, by its extraction and its checks.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The drawn bank puts about 3 fF of tank bus and stubs between each tank node and vss for
       every unit, about 0.38 pF a node in all, where the top's estimate is 20 fF for both
       banks. Every unit then pulls about a third less: the span at coarse 8 is 156 to 178 ppm.
     - high
     - Three routings recorded; the next is a unit with less metal per step, sized for the drawn
       tank together with the coarse and band banks. Until then the macro's fine rows stay on the
       schematic.
     - ``fine_span_drawn`` (pending), doc/attempts/fine_span_drawn.md, ``make drawn-fine``.
   * - 41
     - Magic re-extracts the kit capacitor cells' own fingers where other cells come within its
       halo and adds them to the kit's model of the same cell: the first extraction read a span
       19% above the schematic, and the unit copies 7% below the whole bank.
     - high
     - An extraction view of the kit cell (primitive, kit name and ports, only the shapes that
       the wiring touches) loaded during Magic's extraction only.
     - ``fine_span_drawn`` and the unit copies of ``make drawn-fine`` within 1.4% of each other,
       doc/failures/fine_bank_layout.md.
   * - 42
     - signoff extracts and checks the layout as flat GDS, where the kit capacitor cells are
       plain metal: its LVS finds none of the 512, and Magic's full rules flag each cell's own
       via1 pieces.
     - medium
     - Tool items on the pending list, with netgen on the simulated netlist and Magic's markers
       outside the kit cells' finger squares standing in.
     - ``lvs_own``, ``drc_own`` (signoff/fine_bank.toml), the fault ``m3_island_small``.

Controller quantisation
-----------------------

Found by running the controller's Verilator bench on a frequency table with fine steps of 1.0 to
1.46 ppm and unit mismatch, swept in 50 ppm steps of resonator error, and by reading the fail rule
against the counts that one window can give.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - Each count is the true count rounded up or down by the window's phase, so the last bracket
       can lie one code beside the crossing. At -900 ppm a trim ended 1.71 counts off at a
       1.14-count step, a correct result that the bench's rule of half the step plus one count
       judged a failure.
     - medium
     - The bench judges every trim against 2 counts, the bound for any step below 3 counts
       (above it, half the step plus one), shown by a brute force of the search with random
       window phases.
     - ``rtl_bench`` on three tables with unit mismatch and mean fine steps of 1.0, 1.9 and
       2.8 ppm, swept in 50 ppm steps; tests/test_trim_search.py (worst residual 1.97 to 1.99
       counts below a 3-count step).
   * - 44
     - fail at a fine end code used the measured step, which can exceed the true step by 2
       counts: with a 2.5 ppm step, code 128 at 3.6 ppm counted 3 and code 127 counted 7 give
       done without fail, outside the 3 ppm limit.
     - medium
     - fail when the kept code's own count is more than 2 counts from the target, at any code.
     - ``rtl_bench``: fine end codes 3.1 to 3.9 ppm off at a 2.5 ppm step, and a mid code 3.2
       ppm off at a 6.4 ppm step; tests/test_trim_search.py shows the old rule passing a part
       3.6 ppm off. doc/failures/trim_fail_rule.md.

Model
-----

Found while building the model's benches, by timing their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The banks on their own beside the macro made every analysis of the macro about eight
       times slower (30 s against 3.5 s), so model_check cost about 12 CPU-minutes a corner and
       the trim bench's transient carried both banks through every time point.
     - medium
     - The banks alone run as a circuit of their own after the deck, with the deck's models,
       corner, seed and cells at the macro's operating point.
     - README budget table, doc/failures/model_block_runs.md, tests/test_model_alone.py.
   * - 46
     - The phase-noise estimate held only the thermal noise at the carrier (-123.3 to -126.3
       dBc/Hz). The carrier moves by 1.0 to 1.15 kHz per uA of core current, and the unfiltered
       pbias puts 1.2 to 1.7 nA/rtHz of noise at 100 kHz into the core current, which gives
       -97.6 to -102.7 dBc/Hz.
     - high
     - None yet: a filter on pbias with a start-up bypass, a larger reference current, or a
       core whose capacitance moves less with its current (doc/failures/phase_noise_bias.md).
     - ``phase_noise`` (pending), the phase_noise bench's gm and resistor checks.

Drawn bank in the macro
-----------------------

Found with the drawn fine bank's extraction in the macro, by signoff sim of the macro's benches
and of the benches of ``signoff/fine_bank.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - The bank's tank wiring (425 fF a node to vss, the code lines and the other node) plus the
       fixed tank MIM made the tank about 0.2 pF heavier than planned, and every bank's pulling
       fell with it.
     - high
     - The fixed tank MIM is removed, the tank buses run along the real rows only and are
       narrower, and the unit is 15.52 um high: 331 fF on res_p and 310 fF on res_n remain,
       against a budget of 200 fF.
     - ``tank_metal`` in ``signoff/fine_bank.toml`` (pending), doc/failures/fine_bank_layout.md.
   * - 48
     - The unit extracted alone switched 0.305 fF against 0.39 fF in the schematic, because its
       inner nodes carry about 4.5 fF of wiring and cell parasitics.
     - high
     - Three C0 cells and one C1 cell a half, the C1 cell turned so that its lighter terminal
       is on the inner node, thinner inner and vdd buses: 0.355 fF at typical on the
       extraction, with the schematic's C1 sized to match.
     - ``unit_switch`` and ``fine_span_mid`` in ``signoff/fine_bank.toml``, the macro's fine
       rows on the extraction, doc/attempts/fine_span_drawn.md (attempts 4 to 9).
   * - 49
     - Copies of the unit extracted alone beside the macro lack their neighbours' coupling, so
       the summed steps read 6.2 to 11.4 ppm away from the whole bank switched in the macro.
     - medium
     - fine_ac and fine_mid take every thermometer code from the extracted bank run alone at
       the macro's operating point, one S-parameter analysis a code.
     - ``fine_sum``, tests/test_fine.py, tests/test_model_alone.py.
   * - 50
     - With the fixed MIM gone the coarse steps rose to 157 ppm at slow_cold, and the corner-less
       wiring left the coarse step's slow/fast ratio at 1.14 (largest over smallest).
     - medium
     - Coarse units 6% smaller in area; the ratio is printed by ``make corners``.
     - ``coarse_step``, ``coarse_range_up`` and ``coarse_range_down``, tests/test_corners.py.
   * - 51
     - The lighter tank let the low-frequency mode grow again at the lightest tank (band 0,
       coarse 0, fine 0) at isel 7 and slow_cold: two growing modes.
     - high
     - None yet. The mode's damping comes from the core (doc/failures/low_frequency_mode.md),
       and the gm ratio gained by the lighter tank could pay for a smaller coupling MIM.
     - ``single_mode_extreme`` (pending).
   * - 52
     - Coarse steps at the bands that trims keep reach 194 ppm (band 0, slow_cold) and 157 ppm
       (band 1, typical), since a lighter band pulls harder.
     - high
     - None within parallel units.
     - ``coarse_step_kept`` (pending), doc/attempts/coarse_step_kept.md.
