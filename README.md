# laurel-slope

A Python sizing tool (`sizer`, in src/sizer), proved on one real block: the column slice of a
hybrid charge-injection / single-slope ADC for an image-sensor readout, in SKY130 1.8 V devices
(nfet_01v8, pfet_01v8, cap_mim_m3_1). The architecture is the self-adaptive charge-injection
plus single-slope converter of "A CMOS Image Sensor With 1.6 us Conversion Time 10-bits
Column-Parallel Hybrid ADC Using Self-Adaptive Charge-Injection Cell" (sections II.B and II.C).

## Two commands
| command | does |
|---|---|
| `make` | the main job on the committed sizes (sizing/column_adc.sizes.toml): `make netlists`, `make layout`, `signoff run signoff/column_adc.toml` |
| `make test` | the tests (pytest; they import `sizer` from src/ of this checkout) |

Other targets: `make netlists` (netlist/*.spice and layout/params.tcl from templates/ and the
sizes), `make layout` (Magic: layout/*.tcl -> build/gds/*.gds), `make signoff`,
`make budget` (`sizer budget`: the first cut, the noise budget and row 3 by source, from the
spec file), `make bench NAME=ci_steps` (`sizer bench`, below), `make size TRIALS=N` (`sizer size`,
below), `make mc N=40` (dm_comparator's trip difference over N mismatch samples, 20 to 60, on
signoff's last extraction; `NETLIST=schematic` for the schematic), `make cascode-study` (design
review R12, writes runs/cascode_study.md). The scripts in scripts/ write the other reports in
runs/; each report names its command and commit:

| script | report |
|---|---|
| signoff_report.py | a signoff run: checks, ci_steps per corner, ci_sigma's samples |
| equations_report.py | each equation against ngspice, and the row 3 estimate against 40 samples |
| mismatch_breakdown.py | row 3 on the extracted cell split by device group |
| row3_attempts.py | the row 3 redesign's attempts on the schematic |
| worker_benchmark.py | the corner workers against one ngspice process a simulation |
| crossings.py | a bench at the crossings of a study's corners (studies/crossings.toml by default), outside CI; `--schematic` for cells not drawn yet |
| variable_extremes.py | ci_steps with each design variable at an end of its range |
| sizing_report.py | a sizing study: its trials and CPU time, and its best candidate against the committed sizes |
| candidate_signoff.py | sizing candidates through signoff, each on its own layout in a scratch copy, beside the committed sizes |
| frozen_banks.py | ci_sigma's step sigma with the bias banks frozen against the deck as signoff runs it |
| transient_tolerance.py | the decks' transient settings against a tight reference; `--confirm 0.5n` compares a maximum step over every corner and sample |
| bench_report.py | benches at every corner, and their Monte Carlo rows, on the schematic or the last extraction |
| dm_second.py | dm_comparator's noise and trips against the hand figure and the second simulations of its tests |
| slice_bias_replicas.py | the slice's bias lines from one mult=100 replica against a bank of 100, under mismatch |

The CI cell's two decks: benches/ci_steps.sp (34 steps over the span, at every corner) and
benches/ci_sigma.sp (4 steps under mismatch, bias lines from banks of 100 replicas).
dm_comparator's: benches/autozero.sp (residual offset in both modes and the trip difference, at
every corner and over 40 samples), benches/kickback.sp (V_top's move from a dynamic decision and
from the static flip) and benches/noise.sp (.noise of both comparators). benches/vtop_load.sp is
the tool's alone: equal charge steps on C_T with the comparator on V_top.
The slice's, on its schematic until column_adc is drawn: benches/staircase.sp (row 1: five
columns through the coarse phase), benches/step_timing.sp (rows 2 and 3: step times with a 100 ns
CI phase, the mean step with the planned phases) and benches/supply.sp (row 4: one whole
conversion, and V_top's hold after DONE).

Run `make test` and `signoff` with the venv active (`source .venv/bin/activate` after
`.ci/run`, or a venv of your own with `pip install -e '.[test]'`). signoff's fault checks run
`python3 -m pytest`, which needs pytest on the `python3` that PATH finds.

## Corner workers
`sizer bench NAME` runs benches/NAME.sp at every corner of the spec file and prints a line a
corner, then the worst case of each figure with its corner. Options: `--corners a,b`,
`--netlist schematic|extracted` (extracted reads what signoff last extracted, under
build/signoff/), `--figures` for more columns, `--set NAME=VALUE` for a size or a deck .param
(schematic only), `--samples N` for Monte Carlo rows and `--jobs`.

Each corner has one `ngspice -p` child in build/runs/RUN/CORNER. It loads the corner's model
section as its .include lines and the deck's circuit once, then takes each candidate by
alterparam and reset and sends the deck's .control lines again. On the schematic the cells come
as parametric netlists (build/runs/RUN/netlists/, written with spicelib's SpiceEditor), so every
size can be altered. One more worker loads the tt_mm section for mismatch and draws sample k by
`setseed 1000 + k` then reset. An ngspice error, a crash, a missing or unparsed figure, or a run
that outlives the wall-clock guard fails with the corner, the deck and the candidate named.

## Sizing
`sizer size --trials N` sizes sa_ci_cell on the schematic annotated from the last extraction;
`--cell dm_comparator --no-annotation` sizes the comparator on its schematic (its annotation is
not written yet).
Optuna's TPE sampler (seeded from the spec file's [optimise] table) proposes the [[variable]]
entries of the spec file; the first trial of a new study is the committed sizes. Sizes in um are
snapped to the 0.01 um grid on which the device generators draw W and L, before a candidate runs. Each candidate runs the cell's rows at every corner,
corners that were worst for earlier candidates first, then the Monte Carlo sets of the sampled
rows (40 samples at tt_27C_1v80 and 40 at ss_85C_1v62, split by sample over several mismatch
workers). A candidate is accepted only with a figure for every row, corner and sample, and with
every binding row met. One that is out of a binding row by more than `prune_tolerance` (in the
row's normalised margin) is pruned as soon as a batch of corners shows it. A missing, NaN or
unparsed figure, or an ngspice error, rejects it. The rows are the cell's project rows and its
VDDA current against the budget sheet's `vdda_ua_cell`. A row whose limit is 0 takes its margin
in the unit that the spec file's [row_scale] table gives it (ci_step_span in 25 mV steps).

Two things make a candidate cheaper than signoff's runs of the same decks. The bias banks of
ci_sigma are frozen (one replica a line with its mismatch taken out, runs/frozen_banks.md), and
both decks run with a 0.5 ns maximum transient step instead of 0.1 ns (runs/transient_step.md).
`--banks` and `--deck-step` turn these off.

### Back-annotation
The schematic alone does not size this cell: wiring and diffusion add about 14 % to the step and
several nanoseconds to the charge. `sizer size` therefore reads the last extracted netlist
(signoff's, build/signoff/column_adc/netlists/sa_ci_cell.spice, or `--extraction PATH`) and
writes an annotated parametric netlist under build/runs/. Every wiring capacitor of the
extraction goes into an include named after it (sa_ci_cell_pex_ followed by the first 12 digits
of the netlist's sha256), placed inside the subcircuit. Every MOS device gets the drain and source
diffusion of its extracted twin, as lengths times its width parameter, so the diffusion follows
a candidate's width. A missing netlist, a required node without capacitance (VTOP, VCI, X, Y,
AZL, AZR, TCI), an unparsed line or a device that matches no schematic device fails. `--no-annotation`
sizes the bare schematic. `sizer bench NAME --netlist annotated` runs any deck the same way.

`sizer size --passes N` repeats the loop. Each pass sizes on the current annotation, lays out
its best candidate in a scratch copy of the project (build/passes/STUDY/passN/layout), extracts
it with `signoff extract`, and runs the candidate again on that new annotation at tt_27C_1v80 and
ss_85C_1v62. The passes stop when the step at tt and the longest charge time at ss_85C_1v62
move less than 1 % and 0.5 ns, or after N passes, and the run says which. `--least-passes M`
lets the figures stop the loop only from pass M on, so that a pass sizes again on its
predecessor's layout even where that layout moved the figures little. Each pass is its own
study (STUDY_passK), whose first trials are the committed sizes and the previous pass's best.

Near a working point most of the full ranges do not work, so two options narrow the search:
`--around 0.1` cuts every range to within 10 % of the committed value, and `--only a,b,c` sizes
those variables alone and keeps the rest at their committed values.

The score is the sum of the binding rows' normalised shortfalls; among accepted candidates the
larger least margin wins, then the smaller VDDA current times the estimated layout width. After
the trials, SciPy's Powell method polishes the study's best candidate over the continuous
variables (`--polish N` candidates, by default the spec file's count), under the same rule; the
polish adds its points to the study, so the best is never worse than its start.

A run prints a line a trial and writes the best accepted candidate to
build/sizing/STUDY.sizes.toml, with the study, trial, seed, commit and the extraction that it was
sized on. That file is a proposal: sizing/column_adc.sizes.toml takes its values only after
signoff on the candidate's own layout passes every row of the cell with a larger least margin
than the committed cell's. `scripts/candidate_signoff.py --candidate committed=committed
--candidate best=build/sizing/STUDY.sizes.toml --out runs/NAME.md` does that in scratch copies. The study lives in build/optuna/STUDY.db (SQLite), so a second run of the same
study resumes it. Several processes can share one study, each with its own `--worker` index
(its sampler seed is the base plus the index):

    sizer size --trials 20 --study sa_ci_cell --storage sqlite:///$PWD/build/optuna/sa_ci_cell.db --worker 1

To spread a study over machines, point every process at one PostgreSQL database instead, for
example `--storage postgresql://sizer@dbhost/sizing` (Optuna reaches it through SQLAlchemy, so
each machine needs a PostgreSQL driver such as psycopg2, which the project does not install).
Each machine needs the same checkout, since candidates are run on its own copy of the decks.

## Tools it needs
- `signoff`: the project's sign-off command. Its last line is the verdict; only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on
  signoff/pending, the list of what is not met or not built yet.
- ngspice 45, Magic 8.3 and Netgen 1.5 with the sky130A kit under $PDK_ROOT (default /opt/pdk),
  KLayout, Python 3.11, GNU make, patch.
- `.ci/run` installs the rest (a venv with `pip install -e '.[test]'`), checks that ngspice,
  magic, netgen, klayout and signoff answer, runs `make test`, `make layout` and
  `signoff run signoff/column_adc.toml`, and prints the pending list.

## Where things are
| path | holds |
|---|---|
| signoff/column_adc.limits.toml | the specification (locked: corners, rows, faults) |
| spec/column_adc.toml | the sizing tool's spec file: it includes the locked limits and the project rows, and adds the converter, timing plan, trim, budget targets, templates and design variables; the tool never writes it |
| signoff/column_adc.toml | the sign-off configuration: cells, views, benches, project rows |
| signoff/pending | every unmet row and every cell, view and fault not built yet |
| templates/*.spice | parameterised cells |
| sizing/column_adc.sizes.toml | the chosen sizes, with the run that chose them |
| build/optuna/, build/sizing/ | sizing studies (SQLite) and their best candidates, not committed |
| netlist/*.spice, layout/params.tcl | generated by `make netlists` (each says so) |
| layout/*.tcl | Magic scripts, one per cell |
| benches/*.sp | ngspice decks (signoff's and the tool's) |
| studies/, scripts/ | one-off study decks, the crossings configuration (run outside CI), and their drivers |
| doc/design.md | the design and its reasoning |
| doc/design_review.rst | the review table: every finding, its test or run, and the listed misses |
| runs/ | short reports, one per run that made a documented figure |
| tests/, tests/faults/*.patch | tests and planted faults |
