Design review table
===================

This table follows every finding against the column slice from the moment it was raised until a
test or a recorded run covers it. It holds the findings of the "Design review of the plan"
(R1 to R17, the first cell's review included), the three cases of the second review of the plan
(C1 to C3), and the weaknesses that we found ourselves and have not mended (W1 onwards). A test
case that fails stays in as a listed miss here and does not fail CI.

Severity is one of three grades:

- high: a row, a planted fault or a run could give a wrong verdict;
- medium: a budget or a figure could be wrong by enough to cost a row its margin;
- low: the cost of a run, or what a report leaves unclear.

State is one of: covered (the test or run exists and passes), partly, open (the block or bench is
not built yet; its item stands on signoff/pending where signoff judges it), or listed miss.

.. list-table::
   :header-rows: 1
   :widths: 12 30 7 25 26 10

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - State
   * - R1 rows read nets that a layout fault can remove
     - open_sw2_breaks_steps patches the layout only, and signoff then probes only nets labelled
       in the top cell. The staircase read V_top and T_ci, which were no pins, so the run
       crashed, and a crash is no catch.
     - high
     - VTOP, VCI and TCI are labelled pins of column_adc, and sa_ci_cell brings VCI and TCI up
       as pins. Row decks sample VTOP at fixed times.
     - tests/test_probes.py fails on any bench probe of an inner net and checks that ci_steps
       probes only ports of sa_ci_cell. Still to come: every probe against column_adc's top-cell
       labels, and ``signoff run --only faults`` once the slice is drawn.
     - partly
   * - R2 the trim walk could not see its own trim step
     - One trim code moves the step by 0.32 LSB, and the walk read whole fine codes. A step of
       33.4 codes stopped at 32.76, a residual of up to 0.76 LSB against a budget of 0.15.
     - high
     - Each end of the step is a transition level found to 1/16 code. The walk keeps the code
       nearest 32.0, and the trim step is at most 0.9 % of s.
     - A behavioural step of 32.4 codes ends on the code nearest 32.0; the walk against a sweep
       of all 16 codes.
     - open
   * - R3 the coarse/fine weight dropped the overshoot
     - With V_os of 42 to 50 mV (17 to 20 % of the step) the behavioural loop was off by 6 LSB at
       each carry, beyond the trim range.
     - high
     - The weight is C_ci,node dV_ci / (C_R,node V_ramp_lsb), with dV_ci taken when SW1 opens.
     - tests/test_equations_sim.py: the weight C_ci dV_ci / (C_R V_ramp_lsb) against
       dV_top(step) / dV_top(one ramp code) on the schematic cell, 31.35 against 33.21 codes
       (-5.6 %, tolerance 10 %), and the weight on V_lsbc alone misses by -18.1 %
       (runs/equations.md). The 0.1-code check needs the extracted node capacitances (W5).
     - partly
   * - R4 the redundancy covered one sign only
     - The fine window started at the ramp's sampling level. A dynamic trip 1 mV below the
       static one gave f = 0 and lost a code at each of the 31 carries.
     - high
     - At SS_EN the ramp steps down 16 codes, then rises 64. D = 32 n - f + 16 covers +-12.5 mV.
     - The boundary bench with +-5 mV injected, both signs, no missing code; the project row
       abs(dynamic - static trip) + 3 sigma <= 8 mV over 40 samples.
     - open
   * - R5 the staircase expected exactly 32 steps
     - With the step 1 % large two of the five columns stop at 31 steps. The missing step read
       as 0 mV (a spread of 32 LSB) or voided the run.
     - medium
     - The staircase prints each column's step count and takes the spread over the steps taken.
       Fewer than 28 steps is an error.
     - The bench's own test on recorded waveforms with 31 and with 27 steps.
     - open
   * - R6 trnoise does not repeat
     - The same candidate, scored twice in one worker, moved row 1 by about 0.035 LSB, so the
       seeded study did not replay.
     - medium
     - Noise sources are sized from .noise in trnoise terms and realised as trrandom type 2.
     - tests/test_workers.py: a warm corner worker scores A, B, A and A's figures are equal;
       mismatch sample k repeats and two samples differ; every deck of benches/, tests/cases/
       and studies/ is scanned for trnoise and for trrandom of a type other than 2. No deck
       holds a noise source yet. Still to come: trnoise_check against .noise.
     - partly
   * - R7 the width budget used the wrong MIM spacing
     - Units on different met3 plates need 1.48 um, not 0.84 um. The plan's ABBA over BAAB array
       in a dummy ring came to about 18 um against 12 um.
     - high
     - One active column (ABBABAAB) between dummy columns, 8.96 um plus edges. width_estimate
       uses both spacings.
     - width_estimate against Magic's width at one point; a case just past 12 um fails.
     - open
   * - R8 row 6 counted row 1's noise again and missed column mismatch
     - Step sizes from one noisy staircase put a 0.25 LSB noise range into DNL. With the static
       spread and the trim residual the total reached 0.56 to 0.86 LSB.
     - high
     - Row 6's staircase runs with noise off. The static part of row 1 is held to 0.30 LSB. A
       project stretch row reports DNL over 40 mismatch samples.
     - The dnl bench prints its noise setting; the stretch row over 40 samples.
     - open
   * - R9 the row 1 noise budget had no bench behind it
     - .tran makes no device noise, and only the static comparator had .noise. SW2 reset noise
       (35 uV at 85 C), C_az noise and the CI comparator's noise reached no row.
     - medium
     - .noise of both comparators and the reset networks; a per-column source in series with
       VLSBC; C_az >= 60 fF.
     - tests/test_equations_sim.py: kT/C of the V_ci node against the .noise integral of the
       reset network, 316.6 against 306.8 uV, and per step on V_top 32.68 against 32.60 uV
       (runs/equations.md). ``sizer budget`` recomputes C_az >= 60.1 fF with 120 uV for the CI
       comparator; C_az is 63.8 fF. Still to come: trnoise_check and the comparators' .noise.
     - partly
   * - R10 the committed trim table could go stale
     - CI never runs ``make trim``, so row 6 read a table made from an older extraction.
     - medium
     - The dnl bench walks the trim itself and fails if its code differs from the table's by
       more than one code.
     - A planted stale table (a test patch) fails the bench.
     - open
   * - R11 a figure printed twice under one name
     - signoff judges every value under a name. A parser that kept one value per name dropped
       the others.
     - medium
     - The parser keeps every value.
     - tests/test_sim.py::test_every_value_under_a_name_is_kept, which the corner workers'
       parser shares (tests/test_workers.py compares every value of ci_steps with a batch run);
       tests/test_samples.py fails a
       per-sample figure printed twice; tests/test_aggregate.py judges step_ns printed eight
       times at a corner, the fifth the worst, and a DNL printed as its min and max.
     - covered
   * - R12 the planted cascode short may not break row 1
     - The comparator closes each step, so without the cascode only the change of V_os with
       V_top remains: 0.26 to 0.46 LSB on a design at 0.5 LSB.
     - high
     - Measure it on the schematic as soon as the cell exists. The design is never made weaker;
       if a design that meets row 1 hides the short, the fault stays a listed miss (W1).
     - runs/cascode_study.md: 32 steps over the span, spread 0.13 LSB at tt_27C_1v80 and
       0.10 LSB at ss_0C_1v62 with M_cas, 0.81 and 0.56 LSB with M_cas shorted.
     - covered on the cell; see W1
   * - R13 row 3 is set by M_ci's current mismatch through the overshoot
     - 40 samples at tt_27C_1v80 on the extracted cell: step sigma/mean 2.3 % with one bias
       replica in the bench, 1.75 % with it ideal. M_ci alone gave 1.70 %.
     - high
     - The bench's bias lines are global and now come from banks of 100 replicas, a tenth of
       one column device's mismatch. The cell is redesigned for 0.5 % with the row-3 work.
     - Project row ci_step_sigma, 40 samples on the extracted cell: 1.61 % with the banks
       (runs/signoff-2026-12-22.md), against 1 %. The estimate by source (``sizer budget``)
       against a 40-sample run on the schematic: 1.235 % with the simulated operating point,
       1.215 % simulated (runs/equations.md). A per-group breakdown comes with the redesign.
     - open (ci_step_sigma pending)
   * - R14 CI steps during sampling load the sample switch
     - At ss_0C_1v62 with VIN = 0.9 V, TCI falls at 188.7 ns and V_top has 10.8 ns to recover:
       -38.3 mV (49 LSB) with the plan's 185 kOhm switch.
     - high
     - TCI is masked in the last sample-phase cycle, or the sample switch holds 13 kOhm or less
       at every input and corner.
     - The sample_tracking row's bench with CLK_CI as in use, at every corner, with mismatch at
       the slow corner.
     - open (sample_tracking pending)
   * - R15 the cascode runs out of headroom at the bottom of the span
     - 32 steps from V_ref + 0.8 V at ff_85C_1v98: the step falls from 28.28 to 28.03 mV near
       V_ref, 0.34 LSB against row 1's static share of 0.30. The 8-step bench reads 0.0077 LSB.
     - high
     - VCAS from a replica that tracks M_cas, or set lower at fast corners. The cell bench runs
       all 32 steps.
     - ci_step_spread over 32 steps at every corner on the extracted cell.
     - open
   * - R16 the charge time has a slow tail under mismatch
     - ss_85C_1v62, 40 samples: charge time 24.96 +- 2.50 ns, the longest 30.4 ns, against the
       35 ns CI phase (about 4 sigma). A column past 35 ns has every step cut.
     - high
     - As R13, and the charge time sized at +4.5 sigma.
     - Project row step_sigma_slow_corner (the planned 35 ns phase, 40 samples at ss_85C_1v62)
       and the charge time's maximum in its report. At tt_27C_1v80 on the extracted cell the
       longest charge time over 40 samples is 27.2 ns (runs/signoff-2026-12-22.md).
     - open (step_sigma_slow_corner pending)
   * - R17 the lock left out one planted fault
     - The lock held the cascode short, the open SW2 twice and the tt-only optimiser, but not the
       swap of min and max in the corner aggregation.
     - medium
     - The lock gained the fault aggregation_swaps_min_max and its pending row.
     - signoff's fault check of aggregation_swaps_min_max passes: with the patch,
       tests/test_aggregate.py fails with "not the worst corner". Its pending row is gone.
     - covered
   * - C1 near the top of the span the coarse phase can end with no coarse code
     - 32 steps of 25 mV from V_ref + 797.5 mV leave V_top = V_ref - 2.5 mV, above a dynamic
       trip 5 mV below V_ref, so the comparator never says yes. Checked by arithmetic; not
       simulated.
     - high
     - The coarse-done latch sets at the end of cycle 32 and takes n_ci = 32 whatever the
       comparator decides (doc/design.md, section 2).
     - Binding project row top_of_span_coarse_code: DONE high and n_ci = 32.
     - open (pending)
   * - C2 no row tests sampling in the switch's dead zone
     - The plan's 1/0.15 um transmission gate leaves 18.4 mV (23.6 LSB) at ss_0C_1v62 after
       200 ns from 0.6 V to 0.9 V. The resistance implied by the last nanosecond, 215 kOhm,
       stands against the plan's 185 kOhm (runs/review_cases.md).
     - high
     - sample_hold is sized to a binding tracking bench at every corner.
     - Binding project row sample_tracking: levels across the span, 0.9 V included, each after
       a far different sample, within 0.5 LSB.
     - open (pending)
   * - C3 row 3's 100 ns CI phase hides steps that the 35 ns phase cuts
     - With the planned phases and M_ci's current 10 % low, TCI falls at least 16.7 ns before the
       CI phase ends on this cell (runs/review_cases.md), but a slower cell would have its
       steps cut while row 3 still passes.
     - high
     - step_mv comes from a run with the planned 15 ns / 35 ns phases; the 100 ns phase serves
       step_ns only.
     - Binding project row step_sigma_slow_corner at ss_85C_1v62, 40 samples.
     - open (pending)
   * - W1 the planted cascode short may not break row 1
     - The short raises the 32-step spread of the schematic cell from 0.13 to 0.81 LSB at tt and
       from 0.10 to 0.56 LSB at ss_0C_1v62 (runs/cascode_study.md), under row 1's 1.0 LSB.
     - high
     - None yet. The design is not made weaker to catch it. If row 1 passes with the fault on
       the slice, the fault entry stays a listed miss with its figures.
     - The staircase with the fault, once the slice exists.
     - listed miss (open)
   * - W2 ci_steps voids its run when TCI does not fall
     - A step that never ends gives a failed measure, so the run fails instead of printing a
       wrong step.
     - low
     - Accepted for the cell bench, where a cut step fails either way. The row benches
       (staircase, step_timing) must print a wrong step instead.
     - Found by reading the deck; the row benches' own tests.
     - listed miss
   * - W3 ci_steps is costly with the replica banks
     - The 200 bank devices made a ci_steps run about 7 times longer on the schematic (9.6 s to
       67 s at tt_27C_1v80). The first signoff run with the banks took 80 CPU-minutes for
       21 corners and 40 samples, most of the 90 CPU-minutes that the whole sign-off may take.
     - low
     - The transient's charge tolerance, not its time step, had set the error of a step. With
       reltol = 1e-4, chgtol = 1e-17 and a 0.1 ns maximum step a run is four to five times
       faster and lies within 3 uV of a tight reference (doc/design.md, section 1.4).
     - runs/transient_tolerance.md. The whole CI run at db7b6e7 on a clean clone took
       16.4 CPU-minutes and 2 min 37 s on 8 cores (runs/signoff-2026-12-22.md for its figures).
     - covered
   * - W4 the plan's overshoot equation lies 62 % high
     - V_os = (I_ci / C_ci) t_d holds M_ci's current over the loop delay. M_ci's source is V_ci,
       so its current falls as V_ci rises: on the schematic cell the linear form gives 50.7 mV
       against 31.3 mV simulated (runs/equations.md). A first cut built on it sets V_lsbc
       some 19 mV low for a given step, about 8 % of the step.
     - medium
     - The equations use v_char ln(1 + I_ci t_d / (C_ci v_char)), v_char = I_D / (g_m + g_mb) of
       M_ci: 34.2 mV (+9.4 %). The linear form stays as the short-delay limit.
     - tests/test_equations_sim.py checks the log form within 15 % and that the linear one lies
       above the simulation.
     - covered
   * - W5 the hand node capacitance misses the weight by 5.6 %
     - The hand V_ci node (MIM plus 2/3 W L Cox of M_ci) leaves out overlap and fringe
       capacitance, so the weight is 31.35 codes against 33.21 from the ramp step on the schematic
       (runs/equations.md). Design review R3 asks for 0.1 code.
     - medium
     - None yet. The weight that row 6 uses must take C_ci,node and C_R,node from the extracted
       netlist (architecture, section 3.9), not from the hand formula.
     - tests/test_equations_sim.py holds the hand weight to 10 % only; the 0.1-code check comes
       with the dnl bench.
     - listed miss
   * - W6 the hand estimate of row 3 lies 1.6 times high
     - ``sizer budget`` holds the loop delay fixed and takes M_ci in weak inversion. It gives
       1.97 % for the schematic cell where 40 samples give 1.215 %. With the simulated operating
       point (g_m / I_D 18.0, a loop delay that shortens as I_ci^-0.38) the same terms give
       1.235 % (runs/equations.md).
     - low
     - Kept on the safe side on purpose for a first cut. Sizing decisions on row 3 take the
       operating point from a simulation.
     - runs/equations.md
     - covered
   * - W7 the corner workers save no time on ci_steps
     - The plan counts on a load of 0.4 s and an alterparam and reset of 25 ms. With ci_steps
       (200 replica devices in the banks) a reset re-loads the circuit and costs 0.89 s against a
       load of 1.54 s, and the transient takes 15.2 s of a 16.8 s run. 63 simulations took 3 %
       more CPU with the workers than with one ngspice process each (runs/worker_benchmark.md).
     - low
     - None needed for correctness: the workers repeat and agree with batch runs to the digit.
       The gain the plan expects needs decks whose analyses are short beside a load, such as
       the staircase's op points or the optimiser's short decks.
     - runs/worker_benchmark.md
     - listed miss
