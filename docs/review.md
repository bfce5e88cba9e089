# Review table

The project's own record of the design review ("Design review of the plan", findings R1 to
R12), of later review cases, and of listed misses: test cases that fail and stay in, and
weaknesses found and not yet mended. 'Open' names the issue or part of the plan (architecture,
section 7, order of work) that will cover the finding.

## Design review of the plan (R1 to R12)
| finding | status | test or run that covers it |
|---|---|---|
| R1 rows read nets that a layout fault can remove | partly | sa_ci_cell brings VCI and TCI up as labelled pins (its layout script); tests/test_probes.py fails on any bench probe of an inner net. Open: the check of every probe against column_adc's top-cell labels, and `signoff run --only faults`, when the slice is drawn (order of work 8) |
| R2 the trim walk could not see its own trim step | open | calibration (order of work 7) |
| R3 the coarse/fine weight dropped the overshoot | open | issue 3 (equations); tests/test_ci_steps.py already uses V_ci at SW1's opening, V_lsbc + V_os, in the step's hand calculation |
| R4 the redundancy covered one sign only | open | boundary bench (order of work 5) |
| R5 the staircase expected exactly 32 steps | open | staircase bench (order of work 5) |
| R6 trnoise does not repeat | open | issue 4 (workers' repeatability test) and noise in .tran (order of work 6); benches/ci_steps.sp has no noise source |
| R7 the width budget used the wrong MIM spacing | open | cap_array and width_estimate (order of work 8) |
| R8 row 6 counted row 1's noise again | open | calibration and the dnl bench (order of work 7) |
| R9 the row 1 noise budget had no bench behind it | open | issue 3 (kT/C against .noise) and noise in .tran (order of work 6). C_az is 63.8 fF, above the 60 fF asked (sizing/column_adc.sizes.toml) |
| R10 the committed trim table could go stale | open | calibration (order of work 7) |
| R11 a figure printed twice under one name | partly | tests/test_sim.py::test_every_value_under_a_name_is_kept (the runner's parser keeps every value). Open: aggregation, issue 3 |
| R12 the planted cascode short may not break row 1 | measured on the schematic cell | runs/cascode_study.md: 32 steps over the span, spread 0.13 LSB (tt_27C_1v80) and 0.10 LSB (ss_0C_1v62) with M_cas; 0.80 and 0.56 LSB with M_cas drain shorted to source. The short stays under row 1's 1.0 LSB on the cell alone. Whether row 1 catches it depends on the slice's staircase with noise (order of work 5); see listed weakness W1 |

## Second review of the plan (issue 6)
Cases found by reading the plan; each was checked here by the shortest simulation that could
run before its block exists (runs/issue6_cases.md).

| case | held for the plan | status | where |
|---|---|---|---|
| 1 near the top of the span the coarse phase can end with no coarse code | yes, by the plan's arithmetic: 32 steps of 25 mV from V_ref + 797.5 mV leave V_top = V_ref - 2.5 mV, above a dynamic trip 5 mV below V_ref, so no comparator 'yes' comes; not simulated (the coarse-done latch is not built) | not built yet | rule: docs/design.md section 2 (the latch sets at the end of cycle 32, n_ci = 32); project stretch row top_of_span_coarse_code, printed as not measured |
| 2 no row tests sampling in the switch's dead zone | yes: the plan's 1/0.15 um gate leaves 18.4 mV (23.6 LSB) at ss_0C_1v62 after 200 ns from 0.6 V to 0.9 V, and 0.00 mV at tt_27C_1v80 (studies/case2_sample_deadzone.sp). Second check at one point: the resistance implied by the last nanosecond, 215 kOhm, against the plan's 185 kOhm at 0.9 V | not built yet | rule: docs/design.md section 2 (sample_hold's tracking bench); project stretch row sample_tracking |
| 3 row 3's 100 ns CI phase hides steps that the 35 ns phase cuts | yes for the plan's figures (charge 28 ns + delay 5 ns); not for this sa_ci_cell: with the planned phases and M_ci's current 10 % low, TCI falls 16.7 ns or more before the CI phase ends at tt and at four slow corners (benches/ci_steps.sp) | not built yet (step_timing deck) | rule: docs/design.md section 2 (step_mv from the planned phases); project stretch row step_sigma_slow_corner at ss_85C_1v62 |

## Listed misses and weaknesses
| id | what | found by | state |
|---|---|---|---|
| W1 | The planted fault shorted_cascode (M_cas drain to source) raises the 32-step spread of the schematic cell from 0.13 to 0.80 LSB at tt and from 0.10 to 0.56 LSB at ss_0C_1v62 (runs/cascode_study.md): under row 1's 1.0 LSB. Row 1 may not catch it on the slice. The design is not made weaker to catch it | the cascode study (R12) | open: measure on the staircase when it exists; if row 1 passes with the fault, the fault entry stays a listed miss |
| W2 | benches/ci_steps.sp fails its run (a failed measure) when TCI does not fall in a CI phase, instead of printing a wrong step | reading the deck | open: acceptable for a cell bench, where a cut step is a failure either way; the row benches (staircase, step_timing) must print a wrong step instead (architecture 1.3) |
