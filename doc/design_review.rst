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
       probes only ports of sa_ci_cell. The noise bench alone probes the comparators' gates,
       plates and first-stage outputs, which no port carries: it runs on the cells, no planted
       fault runs it, and the test holds its list of such nets exactly and fails if a fault's row
       reads its bench. Still to come: every probe against column_adc's top-cell labels, and
       ``signoff run --only faults`` once the slice is drawn.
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
       dV_top(step) / dV_top(one ramp code) on the redesigned schematic cell, 29.3 against
       28.9 codes (+1.4 %, tolerance 10 %), and the weight on V_lsbc alone misses by -16.6 %
       (runs/equations.md at dabb258). The 0.1-code check needs the extracted node
       capacitances (W5).
     - partly
   * - R4 the redundancy covered one sign only
     - The fine window started at the ramp's sampling level. A dynamic trip 1 mV below the
       static one gave f = 0 and lost a code at each of the 31 carries.
     - high
     - At SS_EN the ramp steps down 16 codes, then rises 64. D = 32 n - f + 16 covers +-12.5 mV.
     - The boundary bench with +-5 mV injected, both signs, no missing code (row
       boundary_missing_code, issue of the slice); the project rows trip_difference (40 samples,
       the band mean +-3 sigma within +-8 mV) and trip_difference_corners on benches/autozero.sp.
       On the extracted cell the band is -6.42 to -5.05 mV and the corners -6.87 to -5.04 mV
       (signoff, doc/design.md section 5.7; runs/dm_comparator-extracted.md). tests/test_dm_comparator.py holds the bench's trips
       against a slow ramp and a bisection that Python runs, and the band just past either limit.
     - partly
   * - R5 the staircase expected exactly 32 steps
     - With the step 1 % large two of the five columns stop at 31 steps. The missing step read
       as 0 mV (a spread of 32 LSB) or voided the run.
     - medium
     - The staircase prints each column's step count and takes the spread over the steps taken.
       Fewer than 28 steps is an error.
     - tests/test_slice_decks.py runs benches/staircase.sp's control block on synthetic
       waveforms: a column of 31 steps is measured over its 31 steps, one of 28 is measured, and
       one of 27 makes the run fail with no step_spread_lsb. The waveforms are written by the test,
       not recorded from a simulation.
     - covered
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
     - width_estimate against Magic's width at one point; a case just past 12 um fails. The
       rule holds in dm_comparator too: C_in and C_c lie on different plates and the cell is
       12.00 um wide in Magic, DRC clean in signoff. The cap array is still to come.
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
       reset network, 395.5 against 409.5 uV on the redesigned cell (runs/equations.md at
       dabb258). The error a step on V_top, which counts M_ci's channel too, is printed but not
       checked: the .noise of Y behind the channel does not follow kT/C. ``sizer budget``
       recomputes C_az >= 60.1 fF with 120 uV for the CI comparator; C_az is 63.8 fF (see W14).
       Still to come: trnoise_check and the comparators' .noise.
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
     - runs/cascode_study.md on the redesigned schematic cell, 32 steps: spread 0.093, 0.092
       and 0.104 LSB at tt_27C_1v80, ss_0C_1v62 and ff_85C_1v98 with M_cas, 0.497, 0.273 and
       0.689 LSB with M_cas shorted.
     - covered on the cell; see W1
   * - R13 row 3 is set by M_ci's current mismatch through the overshoot
     - 40 samples at tt_27C_1v80 on the extracted cell: step sigma/mean 2.3 % with one bias
       replica in the bench, 1.75 % with it ideal. M_ci alone gave 1.70 %.
     - high
     - The bench's bias lines are global and now come from banks of 100 replicas, a tenth of
       one column device's mismatch. The cell is redesigned for 0.5 % with the row-3 work.
     - Redesigned cell (M_ci 0.42/4, M_cas 1/0.5, N1 1/2, N2 2/2, sinks 3 uA): project row
       ci_step_sigma, 40 samples of ci_sigma on the extracted cell, 0.79 % at tt_27C_1v80
       and 0.78 % at ss_85C_1v62 (runs/signoff-2026-12-22-row3.md), against 1 %.
       The split by device group on the extracted cell is in runs/mismatch_breakdown.md and the
       attempts in runs/row3_attempts.md. The cell's 0.5 % share is not met (W9).
     - covered (the 0.5 % share: W9)
   * - R14 CI steps during sampling load the sample switch
     - At ss_0C_1v62 with VIN = 0.9 V, TCI falls at 188.7 ns and V_top has 10.8 ns to recover:
       -38.3 mV (49 LSB) with the plan's 185 kOhm switch.
     - high
     - TCI is masked in the last sample-phase cycle, or the sample switch holds 13 kOhm or less
       at every input and corner. The slice masks it: column_adc's clock gate keeps sa_ci_cell in
       its reset from AZ's fall to SAMPLE's (doc/design.md, section 6.2), and the switch is sized
       for the 55 ns that this leaves.
     - runs/sample_switch.md: the committed switch (7.36/13.46 um) leaves at most 0.049 LSB at
       ss_0C_1v62 with the mask and 2.97 LSB without it, in sample_hold alone; in the slice,
       AZ's fall leaves V_top outside 0.05 LSB at ss_0C_1v62 near 0.9 V. Its largest resistance
       is 23.2 kOhm. step_timing prints TCI through the masked cycle: under 0.1 mV at every
       corner (runs/slice-schematic.md). The sample_tracking row's bench is still to come.
     - partly (sample_tracking not met)
   * - R15 the cascode runs out of headroom at the bottom of the span
     - 32 steps from V_ref + 0.8 V at ff_85C_1v98: the step falls from 28.28 to 28.03 mV near
       V_ref, 0.34 LSB against row 1's static share of 0.30. The 8-step bench reads 0.0077 LSB.
     - high
     - VCAS from a replica that tracks M_cas, or set lower at fast corners. The cell bench runs
       all 32 steps.
     - VCAS from a replica of M_cas at I_ci with its source on VXT = 0.35 V, and V_ref = 0.70 V.
       ci_steps runs 34 steps, judges those that start above V_ref, and the row ci_step_span
       holds that the staircase reaches V_ref. ci_step_spread (binding, 0.30 LSB) reads at worst
       0.180 LSB on the extracted cell over the 21 corners
       (runs/signoff-2026-12-22-row3.md), and at most 0.191 LSB at the crossings
       (runs/crossings.md).
     - covered
   * - R16 the charge time has a slow tail under mismatch
     - ss_85C_1v62, 40 samples: charge time 24.96 +- 2.50 ns, the longest 30.4 ns, against the
       35 ns CI phase (about 4 sigma). A column past 35 ns has every step cut.
     - high
     - As R13, and the charge time sized at +4.5 sigma.
     - Project row ci_step_sigma_slow (ci_sigma with the planned 15/35 ns phases, 40 samples at
       ss_85C_1v62 on the extracted cell): 0.78 %. Longest charge time over the
       samples, mean + 4.5 sigma: 23.7 ns at tt_27C_1v80 and 26.7 ns at
       ss_85C_1v62, against the 35 ns CI phase (runs/signoff-2026-12-22-row3.md). ci_steps voids
       its run when CLK_CI cuts a step. On the slice's schematic at ss_85C_1v62 the longest
       charge time of 40 samples is 17.55 ns, the nominal plus 4.5 sigma 18.4 ns
       (runs/slice_charge_tail.md); the slice's row step_sigma_slow_corner stays pending until
       it is drawn.
     - covered on the cell
   * - R17 the lock left out one planted fault
     - The lock held the cascode short, the open SW2 twice and the tt-only optimiser, but not the
       swap of min and max in the corner aggregation.
     - medium
     - The lock gained the fault aggregation_swaps_min_max and its pending row.
     - signoff's fault check of aggregation_swaps_min_max passes: with the patch,
       tests/test_aggregate.py fails with "not the worst corner". Its pending row is gone.
     - covered
   * - R18 V_top droops after DONE by an amount that follows the code
     - CLK_CI held low after DONE at ff_85C_1v98 on the extracted cell: X floats and M_cas charges
       it from C_T in subthreshold. V_top loses 0.94 mV by 2000 ns after DONE at n = 1 and
       0.60 mV at n = 32, so the top carry's DNL moves by -0.17 LSB.
     - high
     - DONE pulls the column's VCAS to VSS through its own switch (column_adc's cascode hold).
     - The supply bench holds V_top from DONE to the end of the ramp at n = 1 and n = 32, at every
       corner, and the stretch row hold_difference takes their difference: within 0.044 LSB at
       17 corners on the schematic, and missed at the four 85C_1v62 corners by the sample switch's
       leak (W39), not by the cascode (runs/slice-schematic.md, runs/slice_hold_leak.md). The
       extracted slice is not drawn yet.
     - partly (W39)
   * - R19 a zero-limit row is scored in its own unit
     - ci_step_span (min 0 mV) was normalised by 1, so a 0.6 mV miss weighed 0.60 against a spread
       47 % over its limit weighing 0.47. Five of the first sizing run's seven pruned trials went
       on it, with shortfalls of 8 to 175.
     - medium
     - The spec file's [row_scale] table gives ci_step_span a scale of one coarse step, 25 mV. The
       spec reader refuses a row with a limit of 0 and no scale, and the aggregation fails on one.
     - tests/test_aggregate.py::test_a_small_span_miss_weighs_less_than_a_large_spread_miss (both
       orders of the rows), test_zero_limit_without_a_scale_fails, test_a_scale_that_is_no_size_fails,
       test_zero_limit_just_past_and_just_inside; tests/test_spec.py cases zero_limit_no_scale,
       scale_of_no_row, scale_zero and scale_text
     - covered
   * - R20 ci_step_time cannot fail on the reset
     - The reset was timed against V_ci's own value 0.1 ns before the CI phase, so step_ns could
       not pass 49.7 ns. With SW2 at L = 10 um V_ci ended the reset 14 to 47 mV above VSS while
       treset_ns stayed under 14.9 ns.
     - high
     - ci_steps and step_timing time the reset to V_ci within 0.8 mV of VSS, and print V_ci at
       the end of each reset. The rows ci_reset_level (sa_ci_cell) and step_time_reset
       (column_adc) hold it within 0.8 mV of VSS.
     - tests/test_slice_decks.py: an RC reset of 2 ns gives the hand reset time and V_ci, and one
       of 3 ns leaves V_ci at 1.7 mV and voids the run. On the schematic slice V_ci ends every
       reset within 0.0007 mV of VSS (runs/slice-schematic.md). On the extracted cell in CI,
       ci_reset_level reads 0.0005 mV at worst and ci_step_time, now timed to 0.8 mV of VSS,
       27.98 ns (ss_85C_1v62). step_time_reset stays under the locked pending row step_time*
       until the slice is drawn.
     - covered
   * - C1 near the top of the span the coarse phase can end with no coarse code
     - 32 steps of 25 mV from V_ref + 797.5 mV leave V_top = V_ref - 2.5 mV, above a dynamic
       trip 5 mV below V_ref, so the comparator never says yes. Checked by arithmetic; not
       simulated.
     - high
     - The coarse-done latch sets at the end of cycle 32 and takes n_ci = 32 whatever the
       comparator decides (doc/design.md, section 2). column_adc's latch is set by SS_EN, which
       rises when cycle 32 ends (doc/design.md, section 6.2).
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
     - open (not met by the committed switch)
   * - C3 row 3's 100 ns CI phase hides steps that the 35 ns phase cuts
     - With the planned phases and M_ci's current 10 % low, TCI falls at least 16.7 ns before the
       CI phase ends on this cell (runs/review_cases.md), but a slower cell would have its
       steps cut while row 3 still passes.
     - high
     - step_mv comes from a run with the planned 15 ns / 35 ns phases; the 100 ns phase serves
       step_ns only. benches/step_timing.sp is built so.
     - Binding project row step_sigma_slow_corner at ss_85C_1v62, 40 samples: 0.609 % on the
       slice's schematic (runs/slice-schematic-slow.md), 0.617 % at tt_27C_1v80 for row 3
       (runs/slice-schematic.md). Pending until the slice is drawn.
     - open (pending; met on the schematic)
   * - W1 the planted cascode short may not break row 1
     - On the redesigned schematic cell the short raises the 32-step spread from 0.09 to 0.50 LSB
       at tt, 0.09 to 0.27 LSB at ss_0C_1v62 and 0.10 to 0.69 LSB at ff_85C_1v98
       (runs/cascode_study.md), under row 1's 1.0 LSB. The fresh review of the redesigned cell
       saw 0.22 to 0.71 LSB over the 21 corners on the schematic, and 0.83 to 1.20 LSB at
       V_lsbc = 0.26 V, where the steps are 28 mV and reach the bottom of the span (reported,
       not rerun here).
     - high
     - None. The design is not made weaker to catch it. Row 1 passes with the fault on the
       slice's schematic, so the fault entry stays a listed miss with its figures.
     - The slice's staircase with tests/faults/shorted_cascode.patch applied: 0.12 to 0.80 LSB
       over the 21 corners (ff_85C_1v62 worst), against 0.21 to 0.59 LSB without it
       (runs/shorted_cascode-schematic.md, runs/slice-schematic.md). signoff's fault check needs
       the drawn slice.
     - listed miss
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
   * - W5 the hand node capacitance misses the weight
     - On the first cell the hand V_ci node (MIM plus 2/3 W L Cox of M_ci) put the weight 5.6 %
       low. With M_ci at 0.42/4 um a step moves n W L Cox of channel charge, and the hand weight
       with it lies 1.4 % high, 29.3 codes against 28.9 (runs/equations.md at dabb258). Design
       review R3 asks for 0.1 code.
     - medium
     - The weight that row 6 uses must take C_ci,node and C_R,node from the extracted netlist
       (architecture, section 3.9), not from the hand formula.
     - tests/test_equations_sim.py holds the hand weight to 10 % only; the 0.1-code check comes
       with the dnl bench.
     - listed miss
   * - W6 the hand estimate of row 3 lies 1.6 to 1.9 times high
     - ``sizer budget`` holds the loop delay fixed and takes M_ci in weak inversion. On the first
       cell it gave 1.97 % where 40 samples of the schematic gave 1.215 %; on the redesigned cell
       1.02 % where they give 0.529 %. With the simulated operating point (g_m / I_D 9.8, a loop
       delay that shortens as I_ci^-0.38) the same terms give 0.534 % (runs/equations.md at
       dabb258).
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
   * - W8 the step follows the capacitor corner beyond the trim's reach
     - M_ci's channel (n W L Cox, about 18 fF) is now half of the V_ci node and does not follow
       the MIM's capacitor corner. On the extracted cell the step spans 23.96 to 26.32 mV over
       the 21 corners, but 27.87 mV at ss_0C_1v62 with capacitors low and 23.85 mV at
       ff_85C_1v62 with capacitors high (runs/crossings.md): +11.5 % and -4.6 % of 25 mV, where
       the trim reaches -7.2 % to +6.3 %.
     - medium
     - None yet. The slice's trim range, or a C_ci node with less of M_ci in it, is set with the
       calibration work; the specification's corners do not set the capacitor corner.
     - runs/crossings.md. On the slice's schematic (runs/slice_crossings.md) the mean step runs
       from 21.04 mV at ff_85C_1v98 with capacitors high to 23.61 mV at ss_0C_1v62 with
       capacitors low, -4.5 % and +7.2 % of tt's 22.02 mV, and row 1 holds (0.67 LSB at worst).
       The schematic's steps are about 12 % short of the extracted cell's, so 32 steps end about
       100 mV above V_ref there, and the span's coverage waits for the drawn slice.
     - listed miss
   * - W9 the cell misses its 0.5 % share of row 3
     - 0.79 % at tt_27C_1v80 on the extracted cell against the budget sheet's 0.5 % for the
       cell (stretch row ci_step_sigma_cell_share). Split by device group, with the banks
       frozen (0.715 % in all): M_ci 0.45 %, M_cas 0.35 %, the switches 0.33 % (SC 0.25 %,
       SL 0.18 %, SW1 0.14 %), N1 and N2 0.15 %, P1 and P2 0.13 %, SAZ 0.11 %
       (runs/mismatch_breakdown.md). M_cas and the switches move the step far more than they
       move V_ci at SW1-off, so they act outside the comparator's loop. Five attempts on the
       schematic went from 1.29 % to 0.64 % (runs/row3_attempts.md).
     - medium
     - Not in this cell. Each of the three large groups needs its own change: M_ci larger (more
       of its channel on the V_ci node, see W8), M_cas larger, and a local clock sequence (SAZ
       off, then SL off, then SC on while SW2 still holds V_ci, then SW2 off, then SW1 on) that
       takes SL's and SC's channel charge off the step. A larger C_T scales every fixed charge
       down. Row 3 (1 %) holds.
     - Stretch row ci_step_sigma_cell_share
     - listed miss
   * - W10 ci_step_time passed a step that CLK_CI cut
     - Found by the fresh review of the redesigned cell: TCI falls with CLK_CI at the end of the
       CI phase, so a step that T_asy never ended read as about 37 ns, under 50 ns (V_lsbc =
       0.40 V at tt_27C_1v80 cut all 32 steps; VXT = 0.18 V cut 11). A failed measure also kept
       the previous step's value, and the last step, at the end of the transient, printed
       -12.8 ns.
     - high
     - The TCI fall is looked for only before CLK_CI falls, so a cut step fails its measure and
       voids the run; the transient runs 10 ns past the last cycle.
     - tests/test_ci_steps.py::test_a_cut_step_voids_the_run (V_lsbc = 0.40 V)
     - covered
   * - W11 ci_steps did not reach the bottom of the span on the schematic
     - Found by the fresh review: on the schematic the step is 21.1 to 22.6 mV, so 32 steps end
       77 to 126 mV above V_ref, where R15's headroom case sits.
     - high
     - ci_steps runs 34 steps and judges those that start above V_ref; row ci_step_span fails a
       staircase that ends above V_ref. signoff judges the extracted cell, whose step is 23.96 to
       26.32 mV.
     - Row ci_step_span; tests/test_ci_steps.py::test_steps_below_v_ref_leave_the_spread
     - covered on the extracted cell
   * - W12 VXT sets the step and the charge time
     - Found by the fresh review: on the schematic at V_lsbc = 0.255 V the step moves by about
       8 % per 100 mV of VXT (22.93 mV at 0.25 V to 26.96 mV at 0.50 V), because Y is recharged
       from V_top through M_cas every step. VXT = 0.20 V stretches the charge to 32 ns at
       ss_85C_1v62; 0.50 V bends the last steps. The usable window is about 0.30 to 0.45 V.
     - medium
     - None yet: VXT is a global level, so its error is trimmed with V_lsbc, but its source and
       tolerance are not specified. The slice's bias generator must take it from a reference.
     - Reported by the review, not rerun here
     - listed miss
   * - W13 the cell's VDDA current exceeds its share after the trip
     - Found by the fresh review: the cycle mean is 6.4 to 7.0 uA, but after T_asy fires the
       comparator draws 8.6 to 9.3 uA. If CLK_CI kept running after DONE through the fine
       phase, the cell would draw more than its 8 uA share of row 4.
     - medium
     - The slice stops CLK_CI (or the comparator's bias) after DONE; row 4's supply bench runs
       the whole conversion. column_adc's clock gate holds sa_ci_cell in its reset after DONE. The other half of row 4's comparator budget, dm_comparator, holds
       its 8 uA share through the coarse and fine phases: 6.00 to 7.68 uA at the corners on the
       extracted cell (row dm_current, runs/dm_comparator-extracted.md).
     - Row analog_current on the slice's schematic: 12.8 to 13.8 uA over a whole conversion at
       the 21 corners, against 20 uA (runs/slice-schematic.md). The extracted slice is not
       drawn yet.
     - covered on the schematic
   * - W14 the C_az rule rests on the first cut's C_ci
     - Found by the fresh review, by reasoning: the rule C_az >= 60 fF assumes 0.47 mV on V_ci
       with C_ci = 40 fF. With a 17.4 fF MIM and M_ci's channel the referral from V_ci to V_top
       differs, and the review's rough figure leaves about 0.33 mV for the comparator's noise.
     - low
     - Restated from the noise bench. A step moves V_top by 0.099 of V_ci at SW1-off (25.11 mV
       for about 253 mV on the extracted cell), so row 1's 47 uV a step is 475 uV on V_ci. kT/C
       of the V_ci node is 396 uV at 27 C (runs/equations.md), 432 uV at 85 C, which leaves
       200 uV for the CI comparator with C_az's sampling. That is the stretch row ci_noise. The
       schematic bench gives 499 to 594 uV (W30), and C_az's part of it, 416 to 488 uV, is more
       than twice kT/C_az: the comparator's own noise in its auto-zero loop sets it.
     - benches/noise.sp, row ci_noise (runs/dm_comparator-schematic.md)
     - covered
   * - W15 the optimiser sizes the schematic, which the extracted cell does not follow
     - At the committed sizes the schematic cell's staircase ends 32 to 84 mV above V_ref
       (runs/sizing-2026-12-22.md), while the extracted cell ends 14.5 mV or more below it
       (runs/signoff-2026-12-22-row3.md). The other way round, the run's best candidate met
       every row on the schematic and voided 12 of 21 corners on its extracted layout. At
       tt_27C_1v80 its step grew by about 14 %, and the time to trip went from 25.3 ns (reset
       and charge, schematic) to 34.4 ns (charge alone, extracted)
       (runs/sizing-2026-12-22-extracted.md).
     - high
     - Layout-aware sizing: the optimiser sizes the schematic annotated with the wiring and
       diffusion of the last extraction, in passes of size, layout and extraction. The twopass
       run's best (pass 2, trial 51) kept its figures on its own extraction (step 24.933 to
       24.932 mV at tt, charge 24.17 ns at ss_85C_1v62 on both) and passed signoff on its
       layout with least margin +0.192 against the optimiser's +0.194; the committed sizes
       took it. The sigma rows still differ between the two, by their draws (W24).
     - tests/test_annotate.py; runs/annotation_check.md; runs/sizing-2026-12-22-layout-two-pass.md
       and runs/candidate-signoff-2026-12-22.md; the earlier runs/sizing-2026-12-22.md and
       runs/sizing-2026-12-22-extracted.md
     - covered
   * - W16 the layout script does not grow the cell for every row
     - Found while checking the width estimate against Magic: the comparator row collides for
       p1_l above 0.96 um, the N row for n1_l above 3.18 um, the charge path for mci_l + mcas_l
       above 6.27 um (from about mci_l 6.2 um VTOP and TCI short, which DRC alone does not
       flag); mcas_w 1.6 um, sw1_w 0.8 um and mci_w above 3.03 um reach the TCI line or the
       p-ring. Each threshold flips DRC at a 0.01 um step.
     - medium
     - The variable ranges of the spec file stay inside these limits, and layout.width_estimate
       gives the width that a clean layout would need. The script itself still places rows at
       fixed offsets.
     - tests/test_layout_width.py (11.11 um and 12.49 um against Magic)
     - listed miss
   * - W17 ci_steps voids many candidates
     - In the sizing run 9 of 36 candidates were rejected because a measure of TCI failed
       (``t_off out of interval``). The deck always runs 34 steps, so large steps take V_top
       below the cascode's headroom before the end, where the comparator never trips, and a
       slow charge is cut by CLK_CI. The converter would have stopped at DONE in the first case.
     - low
     - A rejection is correct by the acceptance rule, and Optuna sees it as a pruned trial with
       a penalty, so TPE learns to keep away. It costs trials, and a candidate with large steps
       that would work in the slice is never scored.
     - runs/sizing-2026-12-22.md (trial table)
     - listed miss
   * - W18 two processes that open a new SQLite study at once
     - The second process failed in Optuna's schema set-up (``UNIQUE constraint failed:
       alembic_version.version_num``), and a process could read another's running trial with
       half its attributes written.
     - low
     - The study is opened up to three times, and only finished trials count for the best.
     - tests/test_size_command.py::test_two_processes_share_one_study_without_losing_a_trial
     - covered
   * - W19 no row held the charge time inside the CI phase
     - ci_step_time bounds the reset plus the charge by 50 ns, but a charge longer than the
       35 ns CI phase only voided the run. The sizing run's best candidate took up to 30.5 ns
       for both on the schematic, 0.39 of margin by that row, and its charge outlasted 35 ns
       on its extracted layout (runs/sizing-2026-12-22-extracted.md).
     - medium
     - The project row ci_charge_time holds the charge of every step under 30 ns at every
       corner, so 5 ns of the phase stay free for the mismatch tail (R16). The extracted
       first cut charged in 24.87 ns at worst (signoff run of CI at 8426125). The optimiser
       now judges the row on the schematic annotated from the last extraction, which gives the
       extracted cell's longest charge at ss_85C_1v62 to the printed 0.01 ns at the first cut's
       sizes (runs/annotation_check.md).
     - Row ci_charge_time; tests/test_annotate.py (annotated against extracted within 1 ns, and
       the gap without the annotation)
     - covered
   * - W20 a sizing candidate is neither on the grid nor held to the trim
     - The optimiser proposes sizes such as mci_w 0.437265 um, which the layout needs on the
       0.005 um grid (the extracted check rounded them to 0.01 um). No row bounds the step
       from above, so the best candidate steps 26.5 mV on the schematic and 30.3 mV extracted
       against the plan's 25 mV. The extracted step lies beyond the trim's reach of about 7 %.
     - medium
     - Every size is snapped to the grid before a candidate runs, and the polish moves on grid
       points. The grid is 0.01 um, not the 0.005 um that the issue asked: the second
       layout-aware run (study near, on the 0.005 um grid) laid out its pass-1 best with a W of
       0.425 um, which the generators drew as 0.43 um, and LVS failed (its log only; the run was
       stopped and not reported). The project row ci_step_trim holds the mean step within 23.425
       to 26.575 mV at every corner.
     - tests/test_invariants.py (snap, every candidate on the grid, a range narrower than the
       grid); row ci_step_trim; runs/sizing-2026-12-22-layout-near.md, where every candidate
       was run on the 0.01 um grid
     - covered
   * - W21 the 0.5 ns transient step does not keep every figure of the decks
     - The issue proposed a 0.5 ns maximum step for both cell decks. Over 21 corners and 80 samples
       on the extracted cell the step times stayed within 0.01 ns and sigma/mean within 5e-6, but
       single steps moved by up to 2 uV and the spread by 0.0026 LSB (limit 0.002 LSB, two units
       of the printed resolution), and V_top after 34 steps drifted by up to 19 uV
       (runs/transient_step.md).
     - low
     - signoff's decks keep 0.1 ns. The optimiser runs both decks at 0.5 ns for 1.45 times less
       CPU; every proposal goes through signoff's own decks before the sizes change.
     - runs/transient_step.md; tests/test_transient_step.py for the comparison
     - listed miss
   * - W22 the annotated schematic draws other mismatch samples than the extracted cell
     - Mismatch is drawn in netlist order, and Magic lists the extracted devices in another order
       than the schematic. For the same seeds the optimiser's 40 samples are therefore other
       samples than the extracted cell's: at the committed sizes 0.602 % against 0.648 % (frozen
       banks, extracted) at tt_27C_1v80 (runs/sizing-2026-12-22-layout-full-range.md,
       runs/frozen_banks.md).
     - low
     - None yet. A 40-sample sigma is known to about 11 %, which is the size of the gap. Listing the
       annotated devices in the extraction's order would give the same draws.
     - runs/sizing-2026-12-22-layout-full-range.md
     - listed miss
   * - W23 the default mode of scripts/transient_tolerance.py no longer runs
     - Found by the helper that added its ``--confirm`` mode: the default mode looks for
       ``replica100`` banks and a 600 ns transient, which the decks no longer hold, and stops at
       once. runs/transient_tolerance.md (commit 23323e1) cannot be made again from this commit.
     - low
     - None yet; the report stands as the record of that commit.
     - Found by running the script
     - listed miss
   * - W24 the optimiser's sigma and signoff's sigma come from different draws
     - The optimiser draws its 40 samples on the annotated schematic, signoff on the extracted
       netlist with its own seeds. The focus run's best read 0.597 % in the optimiser, 0.691 %
       (frozen) and 0.709 % (banks) by the sizer's draws on its extracted netlist, and 0.869 % at
       signoff, where the committed cell reads 0.714 %; signoff's figure made it the worse
       candidate (runs/candidate-signoff-focus.md, runs/frozen_banks-focus.md).
     - medium
     - None yet. The adoption rule judges signoff's own figures, so no candidate is taken on the
       optimiser's sigma. Listing the annotated devices in the extraction's order (W22) would
       align the optimiser with the sizer's extracted draws but not with signoff's; more
       samples, or a margin that allows for the 11 % of a 40-sample sigma, would rank better.
     - doc/design.md section 4.3 (the table of the three draws)
     - listed miss
   * - W25 a sample of the optimiser's ci_sigma form aborts where signoff's deck runs
     - Found by the sizing report of the twopass run: on the annotation of its own layout, the
       best candidate's ci_sigma sample 23 at tt_27C_1v80 stopped with "tran simulation(s)
       aborted" in the optimiser's form (frozen banks, 0.5 ns, annotated schematic), while
       signoff ran all 40 samples of the deck as it stands on the extracted layout.
     - low
     - None yet; the cause (the frozen replicas, the longer step or the annotation) is not
       known. The optimiser counts such a candidate as rejected, so a good candidate can be
       lost, never a bad one taken.
     - runs/sizing-2026-12-22-layout-two-pass.md
     - listed miss
   * - W26 the optimiser took the 3sigma statistic as three sigma alone
     - Found while adding trip_difference, the first row with statistic 3sigma: signoff judges
       the band mean - 3 sigma to mean + 3 sigma against the limits, the optimiser and two
       reports judged 3 sigma alone. A trip difference of mean -7 mV and sigma 0.5 mV passed
       there and misses at signoff.
     - high
     - One function, samples.statistic, gives the judged figures to the optimiser, the bench
       tables and the candidate report; for 3sigma it gives both ends of the band.
     - tests/test_dm_comparator.py: the band just past -8 and +8 mV misses and just inside
       passes, and a band whose 3 sigma alone lies inside misses.
     - covered
   * - W27 two cells' sizes of one name became one parameter
     - Found when the noise bench first held both comparators: in the parametric netlists each
       size is a global .param, and dm_comparator's n1_w and p1_w replaced sa_ci_cell's without
       a word from ngspice. The CI comparator's gain read 0.34 in the sizer and 55 in signoff.
     - high
     - dm_comparator's sizes carry a dm_ prefix, and write_parametric fails when two cells set
       one name, before it writes anything.
     - tests/test_netlists.py: a second cell that sets mci_w fails, one with sizes of its own
       passes, and a bad size writes nothing.
     - covered
   * - W28 the acceptance rule took a row's corner from another bench's run
     - Found when sa_ci_cell's plan gained the noise bench: a row's figures were read at every
       corner where any bench had run, so a corner that had run ci_steps but not yet the noise
       bench failed with a KeyError.
     - medium
     - A corner row takes a corner only where its own bench has run there.
     - tests/test_invariants.py: the plan with two benches a corner is accepted, and its corners
       run worst first.
     - covered
   * - W29 dm_comparator's noise is over its stretch budget
     - The stretch row dm_noise takes 195 uV (0.25 LSB), so that with sampling and 32 steps a
       conversion stays under 0.5 LSB rms. On the schematic before the last resizing the bench
       gave 514 to 559 uV (runs/dm_comparator-schematic.md); on the extracted cell at the
       committed sizes 532 to 594 uV, of which the auto-zero holds 158 to 255 uV, about the hand
       figure of kT/C_in with the stage's own noise (runs/dm_comparator-extracted.md,
       runs/dm_comparator-second.md).
     - medium
     - None yet. The auto-zero part needs C_in near three times larger. The static part falls
       with a narrower stage, but a delay on the ramp moves the static trip up, and the trip
       difference (-6.9 mV at worst, extracted) has about 1 mV left. A longer floor PLC trades the two,
       less noise for a larger trip difference; dm_plc_l is a sizing variable. A switched band limit in static mode,
       with more current in stage 1, is the next attempt.
     - Row dm_noise (stretch); tests/test_dm_comparator.py holds the bench against the hand
       figure
     - listed miss
   * - W30 the CI comparator's noise is over the restated C_az rule
     - ci_noise reads 499 to 594 uV against the 200 uV that row 1's per-step budget leaves
       (W14): a step's threshold noise on V_top comes to about 65 uV at 27 C, 0.083 LSB against
       0.06 LSB.
     - medium
     - None yet. Row 1 is pending with the slice. C_az's sampling is set by the comparator's
       own noise in its loop, so a larger C_az helps by its square root only; a quieter stage 1
       or a narrower one in the CI phase are the candidates.
     - Row ci_noise (stretch), runs/dm_comparator-schematic.md
     - listed miss
   * - W31 the autozero bench biases VBN from a stack, not from one replica
     - Under mismatch the shared bias must carry a tenth of a column device's mismatch. A bank
       of 100 replicas tripled a run's time, so autozero takes ten devices in series, each ten
       times as wide as N1's replica. Its VBN lies 4 to 16 mV below one replica's (ss_0C_1v62),
       and the comparator's currents about 15 % lower than in kickback and noise.
     - low
     - None yet; the benches state which bias each takes.
     - doc/design.md section 5.3
     - listed miss
   * - W32 dm_comparator loads V_top with a capacitance that follows V_top
     - G follows V_top over the span, and P1's gate capacitance changes as P1 turns off. With
       an ideal charge a step, 33 steps on C_T with the comparator on V_top spread by 0.017 to
       0.090 LSB over the corners (runs/dm_vtop_load.md), and by 0.28 to 0.39 LSB with P1 at
       4/0.5 um (runs/dm_vtop_load-p1-4x0.5.md). This adds to row 1's static share of 0.30 LSB.
     - medium
     - P1 is 0.84/0.5 um (0.42 um2). The rest comes from the input switch's junctions and the
       gate's depletion; a larger C_in does not help, since V_top sees the gate through it.
     - benches/vtop_load.sp, the two reports
     - listed miss
   * - W33 a PMOS on the comparator's gate passed V_top's charge at hot corners
     - Found by benches/vtop_load.sp at every corner: with P1 at 0.84/0.15 um and SAZ a
       transmission gate, G rose above VDDA at the top of the span and the first step at
       fs_85C_1v98 came to 33.3 mV instead of 25.5 mV, a spread of 10 LSB; ff_85C and tt_85C
       lost less (runs/dm_vtop_load-72238cc.md).
     - high
     - P1 at 0.84/0.5 um puts G's zero lower, and SAZ is an NMOS alone. The same bench at the
       committed sizes (runs/dm_vtop_load.md).
     - benches/vtop_load.sp at 21 corners
     - covered
   * - W34 the autozero bench started each auto-zero from its settled operating point
     - Found by reasoning when SAZ became an NMOS alone: the bench's first auto-zero began at the
       operating point that ngspice finds with AZ high, which is the settled state, so a slow
       auto-zero loop could not show. In the converter the previous conversion leaves G about
       50 mV off.
     - medium
     - The bench runs 40 ns of auto-zero, 60 ns with the plate on V_top 50 mV above V_ref, and
       then the auto-zero and the conversion.
     - benches/autozero.sp
     - covered
   * - W35 the optimiser ranks dm_comparator's candidates without its noise
     - The score counts binding rows alone, and dm_noise is a stretch row. Both sizing runs of the
       cell took a best that trades noise for trip difference: study dm-2026-12-23-b's trial 4
       gains 0.008 of least margin and raises dm_noise from 559 to 869 uV
       (runs/sizing-2026-12-23-dm-b.md).
     - medium
     - None yet; a best is read against the stretch rows before it is taken, and this one was
       not taken. A stretch row could enter the score as a tie-break, or the noise could gain a
       binding row once the lock holds one.
     - runs/sizing-2026-12-23-dm.md, runs/sizing-2026-12-23-dm-b.md
     - listed miss
   * - W36 dm_comparator has no back-annotation
     - src/sizer/annotate.py reads sa_ci_cell's nodes only, so `sizer size --cell dm_comparator`
       runs on the bare schematic, as the CI cell did before its repair (W15).
     - medium
     - None yet. The cell's figures on its extracted layout are compared with the schematic's
       in doc/design.md section 5.6.
     - doc/design.md section 5.6
     - listed miss
   * - W37 the extracted comparator decided too late for trip_difference
     - Found by the first signoff run of the drawn cell: the trip difference that was -4.5 mV on
       the schematic came to -10.06 mV at tt_27C_1v80 and -11.86 mV at ss_85C_1v98 on the
       extracted cell, the 40-sample band to -10.96 to -9.17 mV, and kickback's crossing cycle
       made no decision at all. The diffusion and the wiring on O1, O2 and G2 slowed the stages.
     - high
     - Ten tries on the extracted layout (runs/dm_extracted_attempts.md); the committed sizes
       take a shorter floor (dm_plc_l 1.5) and twice N2's current (dm_n2_w 1.68), which costs
       noise and current. kickback now lands its crossing 10 mV below V_ref. The cell has no
       back-annotation yet (W36), so the optimiser would not have seen this.
     - Rows trip_difference and trip_difference_corners on the extracted cell (doc/design.md
       section 5.7)
     - covered
   * - W38 the slice's bias lines come from one replica with mult=100
     - A bank of 100 replicas costs 41 s of a step_timing sample against 11 s with one replica
       at mult=100. The kit's models divide the mismatch by sqrt(w l mult), so the mult replica
       carries one draw scaled by a tenth, where a bank carries the mean of 100 draws. The two
       have the same spread, but a check of 20 samples at tt_27C_1v80 set at 20 % between the
       forms' line sigmas missed on VBN (0.72 of the bank's; VBIAS 0.83, VCAS 1.15).
     - low
     - None needed for the rule, which asks a tenth of a column device's mismatch: sample by
       sample the mult lines move by a tenth of a single replica's move, within the echo's
       rounding. The step's sigma/mean is 0.504 % with mult=100 and 0.464 % with banks (0.04 %
       apart, against 0.05 % allowed). Twenty samples know a sigma to about 16 %, so more
       samples would settle the lines' check.
     - runs/slice_bias_replicas.md
     - listed miss
   * - W39 the sample switch's PMOS leaks V_top up at the top of the span
     - Found by the supply bench: with SAMPLE low the PMOS's gate sits on VDDD, 0.12 V above a
       1.5 V input at 1.62 V. At ff_85C_1v62 the top column's V_top gains 5.05 mV through the
       fine phase, hold_difference reads -6.51 LSB, and fs_85C_1v62, tt_85C_1v62 and
       sf_85C_1v62 miss the stretch row too. The error grows toward the top of the span, so it
       follows the code.
     - high
     - None yet. A 1 um PMOS leaves 0.77 mV and V_ref = 0.60 V leaves 0.38 mV
       (runs/slice_hold_leak.md), but the PMOS carries the mid-span dead zone at ss_0C_1v62 and
       V_ref sets the cascode's headroom (R15). The switch is to be redesigned with the
       sample_tracking and boundary rows (a series switch with its middle node held, or a
       bootstrapped NMOS).
     - Stretch row hold_difference on the supply bench (runs/slice-schematic.md)
     - listed miss
   * - W40 the switch study left out AZ's fall and the turn-off
     - It drove sample_hold alone from an ideal VIN with SAMPLE held high.
     - high
     - None yet, the switch is to be redesigned (W39).
     - sample_tracking
     - listed miss
