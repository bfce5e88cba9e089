# Design of the column slice

The column slice converts in two steps. A self-adaptive charge-injection cell takes up to 32
equal charges from the sampled input (the coarse code), and a single-slope ramp on the capacitor
array finds the rest (the fine code). So far the charge-injection cell, sa_ci_cell, and the
dual-mode comparator, dm_comparator (section 5), are drawn and put through sign-off on their own.
The slice around them (section 6) exists as a schematic, with the sample switch, the capacitor
array and the coarse-done latch, and rows 1 to 4 run on it. The layouts follow the plan
("Architecture: the column slice and its sizing tool", whose budget sheet is section 1.4).
Figures name the run that made them, and the design review table follows every finding to its
test or run.

## 1. sa_ci_cell

### 1.1 Circuit
Schematic: templates/sa_ci_cell.spice; sizes: sizing/column_adc.sizes.toml, section [sa_ci_cell].
Ports: VDDA VDDD VSS VTOP VCI TCI VCAS VBIAS VLSBC VBN CLK_CI.
C_ci is not in the cell: it hangs on VCI (cap_array, or a MIM in a bench).

The charge path runs from VTOP through M_cas (gate VCAS) to X, through SW1 (gate TCI) to Y, and
through M_ci (gate VBIAS) to VCI. SW1 sits behind the cascode, so its charge does not follow
V_top. C_az's left plate AZL takes VLSBC in the reset phase and VCI in the CI phase. Stage 1 of
the CI comparator (P1, N1) is auto-zeroed through SAZ in every reset phase. Stage 2 (P2, N2) is
skewed low, with N2 about twice N1 in W/L, so that TASY rests low and rises when VCI passes VLSBC.

| device | W/L (um) | role |
|---|---|---|
| M_cas (XMCAS) | 1/0.5 | cascode, gate VCAS; drain VTOP, source X |
| SW1 (XSW1) | 0.42/0.15 | X to Y, gate TCI; behind the cascode |
| M_ci (XMCI) | 0.43/3.94 | charging device, gate VBIAS; drain Y, source VCI |
| SW2 (XSW2) | 0.42/0.15 | resets VCI to VSS while CLK_CI is low |
| SL (XSL) | 0.42/0.15 | C_az left plate AZL to VLSBC while CLK_CI is low |
| SC (XSC) | 0.42/0.15 | AZL to VCI while CLKD (CLK_CI delayed) is high |
| C_az (XCAZ) | MIM 5.5 x 5.5 | 63.8 fF; top plate on AZR (the high-impedance side) |
| P1, N1 | 0.84/0.5, 1/1.87 | stage 1: PMOS input, sink on VBN (2.84 uA) |
| SAZ (XSAZ) | 0.42/0.15 | stage 1 auto-zero, AZR to O1, while CLK_CI is low |
| P2, N2 | 0.84/0.5, 2.01/2 | stage 2; N2 1.88 times N1 in W/L, so TASY rests low |
| logic | 0.42/0.15 N, 0.84/0.15 P | two inverters (CLKB, CLKD), three NOR2 (the T_ci latch) |

The T_ci latch: F = CLK_CI and (TASY or F); TCI = CLK_CI and not F. CLK_CI's rise sets TCI
(SW1 closes); TASY's rise resets it (SW1 opens) until the next cycle. While CLK_CI is low, F and
TCI are held low, so SW1 is never on while SW2 resets V_ci. F holds TCI low after TASY fires,
so a kick on V_ci cannot reopen the charge path within one step.

The bench levels that are design choices: V_ref = 0.70 V, V_lsbc = 208.6 mV, I_ci = 0.2939 uA at
V_ci = V_lsbc, the sinks' 2.843 uA (N1) and about 5.3 uA (N2, by the W/L ratio), VXT = 0.3622 V,
C_ci a 2.7 x 2.7 um MIM (16.2 fF) and C_T a 14 x 14 um MIM (400 fF).

M_ci, N1, N2 and these levels come from the layout-aware sizing run of study twopass
(section 4.3). The first cut had M_ci 0.42/4 um, N1 1/2 um, N2 2/2 um, V_lsbc = 205 mV,
I_ci = 0.3 uA, 3 uA in N1, VXT = 0.35 V and C_ci 2.8 x 2.8 um; the reasoning below was written
for it and holds for the small moves of the run. The deck levels are the run's values rounded to
four digits.

### 1.2 Reasoning
- Step: Q_ci / C_T with Q_ci = C_ci,node (V_lsbc + V_os). M_ci's channel is now a large part of
  the V_ci node: over a step V_ci and Y both swing from 0 to V_ci at SW1-off, so the channel and
  its depletion charge add n W L Cox, about 18 fF, to the 17.4 fF MIM (section 3.1). The
  extracted step is 25.11 mV at tt_27C_1v80 (runs/signoff-2026-12-22-row3.md).
- M_ci: its source is V_ci, so its current falls as V_ci rises, fast at the start and slow at the
  end, which keeps V_os small. Row 3 is set by M_ci's threshold through V_os (design review R13).
  At 0.42/1 um it set most of the first cell's 1.61 % (runs/signoff-2026-12-22.md). At 0.42/4 um
  its threshold sigma is 4.2 mV instead of 9.6 mV and it runs at a lower g_m/I_D (9.8 /V on the
  schematic, runs/equations.md), so its current spreads less. A wider device of the same area would
  add as much gate capacitance but sit deeper in weak inversion, at a higher g_m/I_D; we reasoned
  this and did not record a run of it.
- Bias lines: replicas of M_ci (source on VLSBC) at 0.3 uA set VBIAS, so I_ci = 0.3 uA at
  V_ci = V_lsbc at every corner. A replica of N1 at 3 uA sets VBN. A replica of M_cas at 0.3 uA
  with its source on VXT sets VCAS, so X sits near VXT at every corner (design review R15).
- X and the headroom: M_ci must stay saturated at the trip (Y above V_ci at SW1-off, about
  250 mV, by some 0.1 V), and M_cas must stay saturated down to the bottom of the span
  (V_top = V_ref). With a fixed VCAS of 1.2 V, X moved with M_cas's threshold and the step fell
  over the last steps at fast, hot corners. VXT = 0.35 V and V_ref = 0.70 V leave M_cas about
  0.35 V at the bottom of the span. The plan gives V_ref as about 0.55 to 0.65 V, so 0.70 V is a
  little above it. VXT has a window of about 0.30 to 0.45 V: lower slows the charge, higher
  bends the last steps (design review W12).
- CI comparator: sinks of 3 uA (N1, 1/2 um) and 6 uA (N2, 2/2 um). The larger current shortens
  the loop delay, and the larger sinks cut their current mismatch, which moves the delay and so
  V_os. Mean VDDA current 5.9 to 6.7 uA over the 21 corners, within the cell's 8 uA share.
- SW2: 0.42/0.15 um resets V_ci to within 0.8 mV in 2.1 to 3.8 ns over the corners, against the
  15 ns reset phase. The V_ci node is larger than before, by M_ci's channel.
- C_az = 63.8 fF, above the 60 fF that row 1's noise budget asks for (section 3.2).
- Auto-zero switch: NMOS only. AZR sits at VDDA - |V_gs(P1)|, about a PMOS threshold below VDDA,
  where an NMOS with its gate at VDDD conducts and a PMOS of the same size hardly does
  (architecture 1.4, headroom).
- Clock order: SC closes on CLKD, two inverters after CLK_CI, so SAZ (on CLKB) has opened before
  AZL moves from V_lsbc to V_ci.

### 1.3 CLK_CI runs through the sample phase
The cascode node X floats while SW1 is open and creeps up through M_cas (subthreshold), drawing
charge from C_T. Between steps it creeps for about 34 ns; through a 200 ns sample phase it creeps
higher, and that charge comes from VIN, not from C_T, so the first step takes less from C_T.
With CLK_CI held low through the sample phase, the first step is 0.48 mV (0.61 LSB) smaller than
the others at tt on the schematic and the 32-step spread is 0.65 LSB instead of 0.09 LSB
(runs/cascode_study.md, variant late_clock).
Choice: CLK_CI runs through the sample phase too (four cycles of 50 ns; the sample switch opens
at the end of a cycle). X and the comparator's auto-zero then start every counted step from the
same state. The timing plan's phase lengths are unchanged. The CI steps during sampling draw
their charge from VIN through the sampling switch; on the extracted cell they end about 22 ns
(tt) to 25 ns (ss, 85 C, 1.62 V) into each CI phase, so V_top settles for some 10 ns before the
switch opens. The sample switch must be sized for this
(design review R14).

### 1.4 Benches of the cell
benches/ci_steps.sp runs the cell alone for 34 steps from V_top = V_ref + 0.8 V, at every
corner, and judges the steps that start above V_ref: the converter takes no step below V_ref, and
34 steps reach below it at every corner of the extracted cell. A step that CLK_CI cuts before
T_asy ends it fails its measure and voids the run. benches/ci_sigma.sp runs 4 steps for the mismatch rows, with the planned
15 ns / 35 ns phases. C_T and C_ci are cap_mim_m3_1 in the benches. VLSBC, VXT, the clock and
the input are ideal sources, and the sample switch is an ideal switch. CLK_CI runs from t = 0
(section 1.3); the sample switch opens at 199.5 ns, and cycle k of the coarse phase ends at
200 + 50 k ns.

| figure | what the decks print |
|---|---|
| vtop_k | V_top 0.1 ns before the end of cycle k |
| steps_in_span, below_ref_mv | the steps that start above V_ref, and how far below V_ref the last one ends |
| each_step_mv | step k = V_top(k-1) - V_top(k), one line a step |
| step_mv | the mean of the steps above V_ref, once a run (a mismatch statistic needs one value a sample) |
| spread_lsb | (max - min) of the steps above V_ref / LSB |
| treset_ns | CLK_CI fall until V_ci is within 0.8 mV of its value at the end of the reset phase |
| tcharge_ns | CLK_CI rise until TCI falls through vdd/2 |
| step_ns | treset_ns + tcharge_ns, as row 2 defines a step |
| tci_off_mv | V_ci when TCI falls (V_lsbc + V_os) |
| vbias_mv, vbn_mv, vcas_mv | the three bias lines |
| ia_ua, id_ua | mean VDDA and VDDD current of the cell over the counted cycles |

The bias generator is one per chip, so its mismatch is no column mismatch. It runs on its own
supply, so VDDA and VDDD carry the cell's current alone. In ci_sigma each line comes from a bank
of 100 replicas of its cell device, repeated instances in ten subcircuits of ten, so that the
line's own mismatch is a tenth of one column device's. Over 40 samples at tt_27C_1v80 the banks
gave VBIAS a sigma of 0.40 mV (hand 0.42 mV), VBN 0.32 mV (0.30 mV) and VCAS 0.83 mV (0.72 mV)
(runs/signoff-2026-12-22-row3.md). ci_steps, which runs at corners without mismatch, takes one
replica a line: without mismatch a bank and one replica give the same bias to the microvolt, and
a 32-step run takes 7 s instead of some 60 s. A test keeps the replicas' sizes equal to the
cell's and the two decks' levels equal.

The banks made a run about seven times longer, so we looked at the transient's tolerances. The
default charge tolerance (chgtol = 1e-14 C) is 25 mV on C_T, and it, not the time step, set the
error of a step. The deck now runs with reltol = 1e-4, chgtol = 1e-17 and a maximum step of
0.1 ns. Over 32 steps at tt_27C_1v80, ss_85C_1v62 and ff_85C_1v98 its steps lie within 3 uV of
a reference at 0.002 ns, reltol = 1e-6 and chgtol = 1e-18. The previous setting (0.01 ns,
default tolerances) was off by up to 32 uV, and read the 32-step spread at ff_85C_1v98 as
0.219 LSB where the reference reads 0.174 LSB. A run is four to five times faster than before
(runs/transient_tolerance.md). Figures from before this change (runs/signoff-first-cell.md)
carry the older error.

### 1.5 Figures after extraction
At the present sizes, signoff's rows on the extracted cell in a scratch copy of the project, at the
run's unrounded levels (runs/candidate-signoff-2026-12-22.md):

| row | value | where | limit |
|---|---|---|---|
| ci_step_spread (LSB) | 0.1645 | ss_85C_1v98, worst | 0.30 |
| ci_step_span, V_top after 34 steps below V_ref (mV) | 8.02 | ff_0C_1v98, least | at least 0 |
| ci_step_trim, mean step (mV) | 23.77 | ff_0C_1v98, nearest a limit | 23.425 to 26.575 |
| ci_step_time (ns) | 27.98 | ss_85C_1v62, worst | 50 |
| ci_charge_time (ns) | 24.23 | ss_85C_1v62, worst | 30 |
| ci_step_sigma, 40 samples | 0.724 % | tt_27C_1v80 | 1 % (cell share 0.5 %, stretch) |
| ci_step_sigma_slow, 40 samples | 0.688 % | ss_85C_1v62 | 1 % |
| VDDA current (uA) | 6.29 | ff_0C_1v98, worst | 8 (cell share) |

The first cut's figures, from the signoff run of runs/signoff-2026-12-22-row3.md:

| figure | value | where | limit |
|---|---|---|---|
| step, mean of 32 (mV) | 23.96 to 26.32 | ff_0C_1v98 to ss_85C_1v62 | (trimmed in the slice) |
| steps that start above V_ref, of 34 | 31 to 34 | ss_85C_1v62 to ff_0C_1v98 | |
| V_top after 34 steps, below V_ref (mV) | 14.5 | ff_0C_1v98, least | at least 0 |
| spread of those steps (LSB) | 0.180 | ss_85C_1v98, worst | 0.30 |
| step time (ns) | 28.64 | ss_85C_1v62, worst | 50 |
| step sigma / mean, 40 samples | 0.79 % | tt_27C_1v80 | 1 % (cell share 0.5 %) |
| step sigma / mean, 40 samples | 0.78 % | ss_85C_1v62 | 1 % |
| longest charge time, mean + 4.5 sigma (ns) | 23.7, 26.7 | tt_27C_1v80, ss_85C_1v62 | 35 (CI phase) |
| VDDA current (uA) | 5.9 to 6.7 | over the corners | 8 (cell share) |

### 1.6 Layout
layout/sa_ci_cell.tcl draws the cell with the kit's device generators from layout/params.tcl and
places devices by their drawn bounding boxes, so it follows the sizes. The cell is 11.11 um wide
(294 um2 with the present sizes). From the bottom:

| band | holds |
|---|---|
| logic | VSS rail; 8 nfets; three met1 tracks; 8 pfets in an n-well on VDDD; VDDD rail |
| comparator | inside a closed p-tap ring on VSS: N2 and N1 (VBN); P2 and P1 in an n-well on VDDA inside a closed n-tap ring; SAZ, SL and SC beside them; a routing channel; C_az on top |
| charge path | M_cas, SW1, M_ci and SW2 in one row; a p-tap strip and the VSS rail at the top edge |

Vertical met2 lines carry TCI at the left edge (logic to SW1 and the pin), CLKB and VCI right of
C_az with a VSS shield between them, and CLKD and TASY between logic and comparator. VDDA, VDDD,
VSS and VBN leave on the left edge, VLSBC and CLK_CI on the right, and VTOP, VCI, TCI, VCAS and
VBIAS on the top edge. The Magic log (build/mag/sa_ci_cell.log) records the plan, the row
heights, the cell size and MCAS_GAP.

Two places serve the planted faults. The met1 strap marked "fault hook" is the only wire from
SW2's drain to VCI, and tests/faults/open_sw2.patch deletes it. MCAS_GAP is a box across M_cas's
channel, from the VTOP via's met1 to the X pad, that no other met1 comes within 0.14 um of, so
a met1 rectangle there shorts VTOP to X for the cascode-short fault.

### 1.7 Crossings
ci_steps ran once on the extracted cell at the crossings that the specification's ranges allow,
outside CI (studies/crossings.toml, runs/crossings.md). Each held the cell's own limits.

| crossing | step (mV) | spread (LSB) | worst step time (ns) | VDDA (uA) |
|---|---|---|---|---|
| tt_27C_1v80, for reference | 25.108 | 0.138 | 24.44 | 6.35 |
| ss_0C_1v62, res and cap high | 24.834 | 0.120 | 27.66 | 5.95 |
| ss_0C_1v62, res and cap low | 27.869 | 0.185 | 25.11 | 6.22 |
| ff_85C_1v62, res and cap low | 26.625 | 0.191 | 23.29 | 6.29 |
| ff_85C_1v62, res and cap high | 23.853 | 0.127 | 25.91 | 6.04 |

The capacitor corner moves the MIMs, C_ci and C_T together, but not M_ci's channel, which is now
about half of the V_ci node. The step therefore moves by 12 % between cap high and cap low at
ss_0C_1v62, where the first cell moved by 2.2 %. With the 21 corners of the specification the
step spans 23.96 to 26.32 mV, within the trim's -7.2 % to +6.3 % of 25 mV; the crossing with
capacitors low is 11 % above 25 mV, outside it (design review W8).

### 1.8 Under mismatch, and the cell's 0.5 % share
The project row ci_step_sigma takes the sigma/mean of ci_sigma's step_mv over 40 samples on the
extracted cell: 0.79 % at tt_27C_1v80 and 0.78 % at ss_85C_1v62, against 1 %. The cell's share in
the budget sheet is 0.5 %, a stretch row that reads 0.79 % (design review W9).

The split by device group on the extracted cell keeps one group's mismatch at a time and
freezes the rest, the bias banks included (runs/mismatch_breakdown.md). The groups add up to
0.703 % against 0.715 % for the whole run without the banks. Signoff's 0.79 % comes from other
draws and includes the banks; a sigma from 40 samples is known to about 11 %, so the two agree
within that, and each bank's threshold spread is a tenth of its column device's.

| group | step sigma/mean | V_ci at SW1-off sigma/mean |
|---|---|---|
| M_ci | 0.446 % | 0.442 % |
| M_cas | 0.354 % | 0.047 % |
| switches (SC 0.253 %, SL 0.180 %, SW1 0.141 %, SW2 0.040 %) | 0.330 % | 0.074 % |
| N1 and N2 | 0.152 % | 0.148 % |
| P1 and P2 | 0.130 % | 0.096 % |
| SAZ | 0.108 % | 0.048 % |
| capacitors | 0.071 % | 0.006 % |
| logic | 0.069 % | 0.051 % |

M_ci acts through V_os, as the equations say: its share of the step and of V_ci at SW1-off are
the same, and the hand figure, 0.398 %, is 0.89 times the simulated one. M_cas and the switches
move the step but hardly V_ci at SW1-off, so their charge reaches C_T outside the comparator's
loop. SC's channel is on while the loop closes, and SL opens together with SAZ, so their channel
charge lands on the charge node or on the comparator's reference. The five attempts of the
redesign (runs/row3_attempts.md, schematic) took the step from 1.29 % to 0.64 %; the largest
gains came from M_ci's length and from M_cas's width.

Under the same samples the longest charge time of a column is 21.6 +- 0.5 ns at tt_27C_1v80 and
24.5 +- 0.4 ns at ss_85C_1v62: mean + 4.5 sigma is 26.5 ns, inside the 35 ns CI phase (design
review R16).

## 2. Rules for blocks not built yet
These rules come from the cases of the second review of the plan (C1 to C3 in the review table).
Each block is built to its rule, and each rule stands in signoff/column_adc.toml as a binding
project row on the pending list until its block and bench exist.

| block | rule | case |
|---|---|---|
| column_adc coarse-done latch | at the end of CLK_CI cycle 32 the latch sets and takes n_ci = 32, whatever the comparator decides; a bench at the top of the span with the dynamic trip below V_ref shows DONE high and n_ci = 32 (row top_of_span_coarse_code) | C1 |
| sample_hold | a bench at every corner: sample levels across the span, 0.9 V included, each after a far different sample, CLK_CI as in use; after SAMPLE falls V_top follows VIN within 0.5 LSB, the constant offset removed (row sample_tracking). The plan's 1/0.15 um gate leaves 18.4 mV (23.6 LSB) at ss, 0 C, 1.62 V (runs/review_cases.md) | C2 |
| step_timing deck (rows 2 and 3) | step_mv comes from a run with the planned 15 ns reset and 35 ns CI phases; the 100 ns CI phase serves step_ns only. A project row takes the same 40 samples at the slowest corner, ss_85C_1v62 (row step_sigma_slow_corner; CLK_CI rise to TCI fall 17.2 ns there, runs/review_cases.md) | C3 |

## 3. Equations, the first cut and the step's mismatch
The sizing tool reads spec/column_adc.toml, which takes the corners and the locked rows from the
specification's limits file and the project's rows from the sign-off configuration, so the tool
and signoff judge the same rows. `sizer budget` prints the first cut and the budget sheet from
it, and an estimate of row 3 for the committed cell. The equations live in src/sizer/equations.py.
Each is held against one ngspice run of the schematic cell at tt_27C_1v80
(tests/test_equations_sim.py). The figures below are those of the redesigned cell, from
runs/equations.md at dabb258.

### 3.1 The charge loop
M_ci's gate sits at VBIAS and its source on V_ci, so its current falls by e for every
v_char = I_D / (g_m + g_mb) that V_ci rises past V_lsbc (84 mV now that M_ci is 0.42/4 um and
nearer strong inversion; 46 mV at 0.42/1 um). Integrating C_ci dV/dt = I over the loop delay t_d
gives

    V_os = v_char ln(1 + I_ci t_d / (C_ci v_char))

which falls to the plan's I_ci t_d / C_ci for a short delay. The loop delay, from V_ci crossing
V_lsbc to TCI falling through vdd/2, is 5.94 ns on the schematic: 2.90 ns in stage 1 and the
rest in stage 2 and the latch. With I_ci = 0.251 uA (M_ci's twin at V_ci = V_lsbc, drain at
0.33 V) and the hand node capacitance the log form gives 42.7 mV against 44.3 mV simulated. The
linear form gives 55.7 mV (design review W4).

| equation | hand | ngspice | tolerance |
|---|---|---|---|
| V_os | 42.7 mV | 44.3 mV | 15 % |
| Q_ci = C_ci (V_lsbc + V_os) against C_T times the step | 8.87 fC | 8.74 fC | 10 % |
| coarse step in fine codes against a 16-code ramp step on C_R | 29.3 | 28.9 | 10 % |
| kT/C of the V_ci node against .noise of the reset network | 395.5 uV | 409.5 uV | 10 % |
| dV_os / d ln I_ci (runs at I_ci -10 % and +10 %) | 20.9 mV | 20.6 mV | 15 % |

The hand V_ci node is the MIM (17.4 fF) plus M_ci's channel, and which part of the channel
counts depends on the question. Near the trip M_ci is saturated, so the ramp sees 2/3 W L Cox
(26.7 fF in all). Over a whole step V_ci and Y both go from 0 to V_ci at SW1-off, so the
channel's inversion charge and its depletion charge follow the whole swing: n W L Cox with the
slope factor n = 1.3 (35.6 fF in all). With W L Cox alone the charge lay 10.5 % low. In the reset
phase M_ci conducts with no drain voltage, and the V_ci node holds half of that channel, the
other half sitting on Y behind it. The reset noise a step on V_top, sqrt(kT C_ci) / C_T, counts
the charge frozen on the whole node when SW2 opens; ngspice's .noise of Y does not follow
kT/C in that phase, so that figure is printed but not held to a tolerance. Dropping V_os from
the weight (design review R3) puts it 17 % low, outside the check's tolerance.

### 3.2 First cut
`sizer budget` sizes from the spec file alone. C_T comes from the sampling kT/C (0.13 LSB at
27 C), C_ci = C_R from the step and the voltage on C_ci when SW1 opens (250 mV), I_ci from the
charge time's share of row 2 (25 ns, taken at V_ci = V_lsbc, where the current is smallest), and
C_az from what kT/C_ci and the comparator's 120 uV leave of row 1's 0.06 LSB a step at 85 C.

| figure | first cut | sa_ci_cell now |
|---|---|---|
| C_T | 401.7 fF | 400.4 fF (MIM 14 x 14 um) |
| C_ci = C_R | 40.2 fF | 17.4 fF MIM plus about 18 fF of M_ci's channel |
| V_lsbc | 222 mV (V_os 27.8 mV in weak inversion) | 205 mV |
| I_ci | 0.40 uA | 0.30 uA |
| ramp code, swing over 64 codes | 7.81 mV, 0.50 V | not built |
| trim step on V_lsbc | 2.25 mV (0.288 LSB), -7.2 % to +6.3 % of s | not built |
| C_az | at least 60.1 fF | 63.8 fF |

The first cut takes C_ci as one capacitor equal to C_R. In the redesigned cell about half of the
V_ci node is M_ci's channel, which follows neither the MIM's capacitor corner nor C_R (design
review W8), so C_ci = C_R holds for the node's value only.

### 3.3 Row 3 by source
The step is C_ci times V_ci at SW1-off, so any spread of V_ci at SW1-off, taken relative to
V_lsbc + V_os, is a spread of the step. A threshold shift of M_ci moves I_ci by g_m/I_D times
itself, and V_os by v_char x / (1 + x) per unit of ln I_ci, with x = I_ci t_d / (C_ci v_char).
A faster charge also makes the comparator decide sooner: t_d goes as I_ci^-0.38 on this cell,
which takes back 38 % of the change. The comparator's sinks N1 and N2 move the stage delays, the
switches leave their channel charge, and the MIM mismatch sets C_ci / C_T. The estimate with the
simulated operating point agrees with 40 Monte Carlo samples of the schematic cell to 1 %:

| source | by hand (`sizer budget`) | simulated operating point |
|---|---|---|
| M_ci through V_os | 0.94 % | 0.35 % |
| N1 through the loop delay | 0.10 % | 0.17 % |
| N2 through the loop delay | 0.07 % | 0.07 % |
| SW2, SW1 and SAZ charge | 0.34 % together | 0.32 % together |
| C_ci / C_T | 0.16 % | 0.16 % |
| VBIAS line, a bank of 100 | 0.09 % | 0.04 % |
| root-sum-square | 1.02 % | 0.534 % |
| Monte Carlo, 40 samples | | 0.529 % |

The hand column holds t_d fixed and puts M_ci in weak inversion, where the 0.42/4 um device now
runs in moderate inversion (g_m/I_D 9.8 /V against the hand 30 /V), so it lies 1.9 times high
(design review W6). The estimate leaves out SC and SL, whose channel charge also reaches the
step. The extracted cell measures 0.79 % (runs/signoff-2026-12-22-row3.md), and the split by
device group on it is in runs/mismatch_breakdown.md.

## 4. Sizing with the optimiser
`sizer size` searches the design variables of the spec file with Optuna's TPE sampler and
judges each candidate exactly as the rows are judged: ci_steps at all 21 corners, then ci_sigma
over 40 mismatch samples at tt_27C_1v80 and 40 at ss_85C_1v62. The rows are the cell's project
rows and one more of its own, ci_cell_current, which holds the cell's VDDA current under the
budget sheet's 8 uA. Corners that were worst for earlier candidates run first, in batches as wide
as the number of jobs, and a candidate that a batch already shows out of a binding row by more
than half the row's limit is pruned. The Monte Carlo samples are split over several mismatch
workers by their index, which keeps every draw (`setseed 1000 + k`) the same as on one worker.

The variable ranges are narrower than the first guess. With M_ci 8 um wide or a C_ci of 6 um
the comparator never trips, and with N2 no wider than N1 it trips at once
(runs/variable_extremes_wide.md). Lengths are also kept where the layout script still draws a
clean cell (design review W16). Even inside these ranges many random candidates void ci_steps,
because large steps carry V_top below the cascode's headroom before the 34th step (W17).

The first recorded run (runs/sizing-2026-12-22.md, 30 trials and 6 polish points with 6 jobs,
started at commit b3e0ce1, whose sources and decks equal those of 59352f5, the commit that its
sizes file names) took 471 CPU-minutes over 89 minutes, or 4.6 candidates per CPU-hour
and 2.5 per CPU-hour for the 20 that ran every corner and sample. The committed sizes were
pruned at once on the span. Of the 36 candidates, 16 were accepted, 4 missed a row within the
tolerance, 7 were pruned and 9 voided ci_steps. The polish raised the best least margin from
+0.311 (trial 14) to +0.350 (trial 35), with ci_step_spread at fs_85C_1v98 as the limit:

| row | committed (schematic) | trial 35 (schematic) |
|---|---|---|
| ci_step_spread | 0.125 LSB | 0.195 LSB |
| ci_step_span | -83.9 mV (short of V_ref) | +69.5 mV |
| ci_step_time | 20.5 ns | 30.5 ns |
| ci_step_sigma | 0.585 % | 0.591 % |
| ci_step_sigma_slow | 0.559 % | 0.578 % |
| ci_cell_current | 7.02 uA | 5.04 uA |

Trial 35 does not survive extraction (runs/sizing-2026-12-22-extracted.md). Its layout passes
DRC and LVS, but at 12 of 21 corners and in every sample at ss_85C_1v62 the charge outlasts the
35 ns CI phase, so the runs are void. The candidate bought its current margin with a smaller
I_ci and a larger C_ci, and the schematic does not show how much slower the wired V_ci node is.
The row ci_charge_time now holds the charge under 30 ns at every corner (W19). The extracted
first cut, committed then, charged in 24.87 ns at worst (signoff run of CI at 8426125). The layout-aware pass of the extracted
node capacitances (W15) should come before the next run, because on the schematic trial 35 would
have met that row too (28.5 ns at ss_85C_1v62, by `sizer bench ci_steps` with its values).

### 4.1 Layout-aware sizing
The optimiser now sizes the schematic annotated from the last extraction. src/sizer/annotate.py
reads the extracted netlist of the cell and writes two things into the parametric netlist that
the corner workers load. Every wiring capacitor of the extraction goes into an include file named
after the extraction (sa_ci_cell_pex_ and the first 12 digits of the netlist's sha256), which is
placed inside the subcircuit. Every MOS device also gets its drain and source diffusion, taken
from its extracted twin as a length past the gate (0.29 um for every device of this cell), so
that `ad = 0.29 w` and `pd = 2 (w + 0.29)` follow a candidate's width. Devices are matched by
model, gate, body and the pair of drain and source nets. A required node without capacitance
(VTOP, VCI, X, Y, AZL, AZR, TCI), an unparsed line, a net that the schematic lacks, or a device
without exactly one twin is an error naming the file.

Both parts are needed. On the first cut at tt_27C_1v80 the bare schematic steps 13.2 % short
of the extracted cell and charges 6.7 ns faster (runs/annotation_check.md). The wiring alone
leaves the step 4.1 % short and the diffusion alone 8.8 %. The largest wiring loads are on AZL
(6.9 fF, C_az's bottom plate, which SC joins to V_ci in the CI phase), AZR (5.2 fF), TCI (4.3 fF)
and VCI (2.7 fF). With both parts the annotated schematic gives the extracted cell's step and
charge time to the digits printed, at tt_27C_1v80 and at ss_85C_1v62. tests/test_annotate.py holds
this on a layout that it draws and extracts itself, within the 2 % and 1 ns of the plan, and
shows the gap with the annotation left out.

The annotation is taken from one layout and applied to a candidate of other sizes. Its wiring
then belongs to the old layout, while the diffusion follows the new widths. `sizer size
--passes N` closes the loop. Each pass sizes on the current annotation, lays out its best
candidate in a scratch copy of the project, extracts it with `signoff extract`, and runs the
candidate again on the new annotation at tt_27C_1v80 and ss_85C_1v62. The passes stop once the
step at tt moves by less than 1 % and the longest charge at ss_85C_1v62 by less than 0.5 ns, or
after N passes. Every size in um is snapped to the 0.01 um grid on which the device generators draw
W and L (the issue asked for 0.005 um, but LVS found a W of 0.425 um drawn as 0.43), before a
candidate runs, so the candidate scored is the one drawn (design review W20).

The row ci_step_trim now bounds the step from both sides. It holds the mean step of ci_steps at
every corner within seven trim steps of 25 mV (23.425 to 26.575 mV, one trim step being 0.9 % of
the coarse step), so that the 4-bit V_lsbc trim can reach 32 fine codes from code 8. Its margin is
taken over half the window. The first cut met it at 26.29 mV (ss_85C_1v62) and 23.96 mV
(ff_0C_1v98) on the extracted netlist, so the spread of the step over the corners, 2.3 mV of the
3.15 mV window, limits its margin to about 0.26 wherever the window is centred. The row
ci_step_span has a limit of 0, so its margin is taken in coarse steps of 25 mV, from the spec
file's [row_scale] table (design review R19).

### 4.2 The optimiser's decks
A candidate runs two cheaper forms of the cell decks. Both were measured against the decks as
signoff runs them before they were used.

The bias banks of ci_sigma (300 devices, about 90 % of a sample's time) are frozen: each bank
becomes one replica with `mult=1e12`, which keeps its size and current and loses its mismatch in
the kit's models. The decks now place the column (C_T, C_ci and the cell) ahead of the bias
generator, so that for the same seed both forms draw the same column mismatch. Over 40 samples at
tt_27C_1v80 on the extracted cell the step's sigma/mean was 0.664 % with the banks and 0.648 %
frozen, a difference of 0.016 % against the 0.05 % allowed, at a tenth of the CPU
(runs/frozen_banks.md).

Both decks also run with a 0.5 ns maximum transient step instead of 0.1 ns. Over the 21 corners
and 80 samples on the extracted cell the step times moved by at most 0.01 ns, the mean step by
0.9 uV, sigma/mean by 5e-6, and the currents by 0.05 %, for 1.45 times less CPU
(runs/transient_step.md, run with the script's `--confirm` mode before that mode was committed).
The steps themselves moved by up to 2 uV (0.0026 LSB) and the spread by 0.0026 LSB, which is two
units of the printed resolution. V_top after 34 steps drifted by up to 19 uV (0.6 uV a step),
which is a real difference. The 0.002 LSB asked of a change to the decks is therefore not met, so
signoff's decks keep 0.1 ns, and the longer step is used by the optimiser alone, where the
differences are a thousand times smaller than any margin it ranks by.

The schematic lists its devices in another order than the extracted netlist, and mismatch is
drawn in netlist order. The annotated schematic therefore draws another 40 samples than the
extracted cell for the same seeds. At the first cut's sizes the annotated and frozen form reads
0.602 % at tt_27C_1v80 (runs/sizing-2026-12-22-layout-full-range.md) where the extracted cell
reads 0.664 % with the banks and 0.648 % frozen (runs/frozen_banks.md). Sigma from 40 samples is known to
about 11 %, so the optimiser's row 3 figures carry that much uncertainty (design review W22).

### 4.3 The layout-aware runs
Five runs of `sizer size --passes` started from the first cut's sizes, then committed, on the annotation of the
committed layout (sa_ci_cell_pex_9f0ccfd9dcb1). The first three found nothing better:

| run | search | candidates (full) | CPU | best | report |
|---|---|---|---|---|---|
| layout_aware | 18 variables, full ranges, 30 + 6 | 36 (7) | 33.9 min | committed | runs/sizing-2026-12-22-layout-full-range.md |
| near | 18 variables within 10 %, 0.005 um grid | | | its layout failed LVS | none (W20) |
| near10 | 18 variables within 10 %, 40 + 12 | 52 (43) | 142.2 min | committed | runs/sizing-2026-12-22-layout-near.md |
| focus | 9 variables within 10 %, 40 + 12 | 52 (40) | 144.2 min | trial 43, +0.187 | runs/sizing-2026-12-22-layout-focus.md |
| twopass | as focus, at least 2 passes | 104 (78) | 278.6 min | pass 2, trial 51, +0.194 | runs/sizing-2026-12-22-layout-two-pass.md |

Over the full ranges most candidates were pruned on the span or voided ci_steps (W17), and the
committed point stayed best. Within 10 % of it, 18 variables were too many for 52 trials. The
focus run sized only M_ci, N1's length, N2's width and the five bench levels. Its best moved the
step by 0.01 % and the charge by 0.01 ns on its own extraction, so the loop settled after one
pass. The twopass run therefore takes `--least-passes 2`. Its pass 1 repeated the focus run
trial for trial (the same best and the same extraction, sa_ci_cell_pex_28a10af2c993, from the
fixed seeds); pass 2 sized on that extraction and settled. The two passes ran 22.4 candidates
and 16.8 full candidates per CPU-hour, against 4.6 and 2.5 in the first run.

Both bests went through signoff on their own layouts beside the committed sizes
(scripts/candidate_signoff.py). Least margins over the binding rows, with the budget row of the
VDDA current:

| candidate | optimiser, annotated | signoff, extracted | limiting row at signoff | report |
|---|---|---|---|---|
| committed | +0.170 | +0.162 | ci_step_trim, 26.32 mV at ss_85C_1v62 | both reports |
| focus, trial 43 | +0.187 | +0.131 | ci_step_sigma, 0.869 % at tt_27C_1v80 | runs/candidate-signoff-focus.md |
| twopass, pass 2 trial 51 | +0.194 | +0.192 | ci_charge_time, 24.23 ns at ss_85C_1v62 | runs/candidate-signoff-2026-12-22.md |

The twopass best passes drc, lvs, pex and every binding row of the cell at 21 corners and both
40-sample sets, with a larger least margin than the committed cell, so the committed sizes took
it (section 1.1), with the deck levels rounded to four digits. The focus best would not have
been taken: its sigma rose to 0.869 % at signoff.

The corner figures carry over from the optimiser to signoff within a few hundredths of margin:
the charge time of the twopass best is 24.17 ns on the annotated schematic at 0.5 ns and
24.23 ns at signoff. The sigma does not. For the same candidate the optimiser, the sizer's own
draws on the extracted netlist and signoff draw three different sets of 40 samples:

| candidate | optimiser (annotated, frozen) | extracted, frozen | extracted, banks | signoff |
|---|---|---|---|---|
| committed | 0.602 % | 0.648 % | 0.664 % | 0.714 % |
| focus | 0.597 % | 0.691 % | 0.709 % | 0.869 % |
| twopass | 0.588 % | | | 0.724 % |

(runs/sizing-2026-12-22-layout-full-range.md, runs/frozen_banks.md, runs/frozen_banks-focus.md,
the two sizing and the two candidate reports; the focus row's middle columns ran in the focus
candidate's scratch copy, whose ci_sigma deck holds its levels.) A 40-sample sigma is known to
about 11 %, so the optimiser ranks candidates on row 3 with about that much noise, and signoff's
own draw decides (design review W24). On its own layout annotation the twopass best's ci_sigma
sample 23 aborted in the optimiser's deck form, which signoff's deck ran through (W25).


## 5. dm_comparator

### 5.1 Circuit
Schematic: templates/dm_comparator.spice; sizes: sizing/column_adc.sizes.toml, section
[dm_comparator]. Ports: VDDA VDDD VSS VTOP VREF VBN AZ CLK_CI SS_EN COMP. COMP is high while
V_top lies below V_ref, in both modes.

The input capacitor C_in couples V_top to the gate G of stage 1. While AZ is high, its plate P
sits on VREF and stage 1 is closed on itself (G on O1), and stage 2 likewise (G2 on O2), so both
store their offsets. AZ falls inside the sample phase: G is released first, then stage 2 and the
plate switch SR (AZD), and last the transmission gate ST puts P on V_top (AZDB), while VIN still
drives V_top. From then on G moves by the difference between V_top and V_ref, and nothing
switches on the input side until the next sample phase.

| device | W/L (um) | role |
|---|---|---|
| SR | 0.42/0.15 | plate P to VREF while AZD is high |
| ST (STN, STP) | 0.84/0.15, 2/0.15 | P to V_top once AZD falls; a transmission gate, since V_top spans 0.7 to 1.5 V |
| C_in (XCIN) | MIM 8 x 15 | 247 fF; top plate on G |
| P1 | 0.84/0.5 | stage 1 input, source on VDDA |
| PC | 1.26/0.5 | stage 1 cascode, gate VPC |
| PB, NB | 0.42/5, 0.42/4.4 | VPC: a diode below VDDA fed from VBN (about 0.5 uA) |
| PCL | 1.68/0.5 | clamp: O1 stops just below Y1, so PC never leaves saturation |
| PLC | 0.42/1.5 | floor: a weak diode from VDDA that holds stage 1's gain low and keeps O1 off the rail |
| N1 | 0.84/2.2 | stage 1 sink on VBN, about 2 uA |
| SAZ | 0.42/0.15 | stage 1 auto-zero, G to O1; NMOS alone, so that no p+ diffusion sits on G |
| C_c (XCC) | MIM 4 x 4 | 34 fF from O1 to G2 |
| P2, N2 | 0.84/0.5, 1.68/2.2 | stage 2; O2 is high while V_top lies above V_ref, and N2's 4 uA pulls it down to a yes |
| SAZ2 (N and P) | 0.42/0.15 each | stage 2 auto-zero, G2 to O2 |
| logic (VDDD) | 0.42/0.15 N, 0.84/0.15 P | three inverters for AZB, AZD, AZDB; the inverter D = not O2; NOR and inverter for EN; a latch of two transmission gates and two inverters |
| delay | as logic, and K3 0.42/2.2 on VBN | CLK_CI through two inverters to CKD; the second pulls down through K3, so CKD falls a few ns after CLK_CI |

Dynamic mode (SS_EN low): the latch is open while CKD is high and holds from CKD's fall, a few
nanoseconds into the reset phase, through the rest of it. V_top does not move in the reset phase,
so COMP then holds the decision on the cycle's last V_top. Static mode (SS_EN high): the latch is
open and COMP follows stage 2, falling when V_top rises through V_ref on the ramp.

The benches take V_ref = 0.70 V, and VBN from a replica of the CI comparator's N1 at 2.843 uA, as
ci_steps does.

### 5.2 Reasoning
- AC coupling: a PMOS pair at 0.7 V common mode has no headroom at 1.62 V, and an NMOS pair at
  0.7 V leaves its tail no room (architecture section 1.4). The plate switch lets the comparator
  auto-zero against VREF while V_top tracks VIN.
- Kickback: V_top is a sampled node, so every charge that a decision sends back through C_in
  stays there. P1's source sits on VDDA, and the cascode PC keeps O1's swing off P1's drain. In
  the first version PC's gate sat on VSS, O1 rose above Y1 after a decision, PC left saturation
  and Y1 followed O1 into P1's gate-drain capacitance. PCL now stops O1 below Y1, with PC's gate
  on VPC, a diode below VDDA, so that the stack tracks the supply. The crossing step differs from
  the steps round it by about 1 uV (section 5.4).
- Dynamic trip: the CI step may end 5 ns before CLK_CI falls (ci_charge_time's 30 ns). With a
  high-gain stage 1, O1 sat at the rail after each step above V_ref and could not come back in
  that time, so the dynamic decision came late. The floor PLC holds stage 1's gain low,
  stage 2 takes the rest, and stage 2 is auto-zeroed too, so that it trips at stage 1's own zero.
  The latch holds from CKD's fall, a few nanoseconds into the reset phase. PLC's length sets
  the trade between the trip difference and the noise (W29).
- G stays below VDDA: G's zero lies at VDDA less P1's gate voltage, and G rises by up to 0.8 V
  above it at the top of the span. With P1 at 0.84/0.15 um (a low threshold) the zero sat high at
  the hot corners, G rose above VDDA, and the PMOS half of SAZ, a transmission gate then, passed
  current from G into VDDA: the first step at fs_85C_1v98 came to 33.3 mV instead of 25.5 mV
  (runs/dm_vtop_load-72238cc.md). P1 at 0.84/0.5 um puts the zero lower, and SAZ is an NMOS
  alone, which passes the zero at every corner and has no junction that G can forward-bias
  (design review W33).
- V_top's load: G follows V_top over the whole span, so P1's gate capacitance, which changes as
  P1 turns off, loads V_top with a capacitance that follows V_top (W32). P1's gate is
  0.42 um2.
- After extraction: the devices' diffusion and 4 to 5 fF of wiring on each of O1, O2 and G2
  slowed the dynamic decision, and the first layout's trip difference came to -10 to -12 mV.
  A shorter floor (0.42/1.5 um, a lower gain) and twice N2's current bring it back inside 8 mV
  (runs/dm_extracted_attempts.md, design review W37).
- Current: stage 1 about 2 uA, stage 2 about 4 uA, VPC's branch 0.5 uA: 6.0 to 7.7 uA at the
  corners on the extracted cell against the 8 uA share of row 4.

### 5.3 Benches of the cell
Each bench is a [[bench]] of signoff/column_adc.toml and runs at every corner on the extracted
cell. V_top is an ideal source in autozero and the hold capacitor C_T (a 14 x 14 um MIM) in
kickback, where it must float.

| bench | what it does | figures |
|---|---|---|
| autozero | 40 ns of auto-zero, 60 ns with the plate on V_top 50 mV above V_ref (where a conversion leaves it), then the 150 ns auto-zero inside the sample phase. Three CI cycles step V_top down by 25 mV, each step ending 30 ns after CLK_CI rises, to V_ref + VX. Static: SS_EN rises, V_top steps down 12.5 mV and rises at 62.5 uV/ns. Dynamic: eight runs bisect VX between a yes and a no at the end of the third cycle | static_offset_mv, dynamic_offset_mv, trip_difference_mv (dynamic minus static), ia_ua (VDDA over the coarse and fine phases) |
| kickback | C_T is sampled at V_ref + 110 mV; five 10 ns current pulses take one step's charge each, V_top crosses V_ref in cycle 5, then the ramp moves C_R's bottom plate | kick_dynamic_uv (the deciding step against the two steps before it, extrapolated), kick_static_uv (V_top's rise over the six codes after the flip against the six before) |
| noise | .noise at the auto-zero point of both comparators: the gate-to-plate voltage while auto-zeroing (the charge the gate keeps, over C_in), and the first stage's output in the compare phase over its gain | dm_az_uv, dm_static_uv, dm_noise_uv; ci_az_uv, ci_static_uv, ci_noise_uv |

The bisection moves a source (VX) rather than a parameter: a reset would draw a new mismatch set
in the middle of a sample. A bound that never moves voids the run, so a trip outside the
-20 to 10 mV bracket cannot pass as a figure. The noise band starts at 1/(2 pi T), with T one
conversion (59 kHz) for dm_comparator and one CI cycle (3.2 MHz) for the CI comparator, because
slower noise is the same at the auto-zero and at the decision. A resistor holds each floating
gate at its auto-zero level for the operating point (1 GOhm and 100 MOhm, whose corners lie a
hundred times below the band), and VBN carries the generator's 10 pF decoupling.

In autozero VBN comes from ten devices in series, each ten times as wide as N1's replica, so
that under mismatch the shared bias carries a tenth of a column device's mismatch at a tenth of a
bank's cost. Its VBN lies up to 16 mV below one replica's (design review W31); kickback and noise
take one replica, as ci_steps does. `make mc N=...` runs autozero's Monte Carlo row with 20 to 60
samples.

Second simulations (tests/test_dm_comparator.py): the noise against kT/C_in with the stage's
thermal noise, from the stage's g_m and bandwidth at the same operating point, within 0.8 to 1.9
times (flicker above 59 kHz, the cascode and the bias devices add about 40 %); and the trips of
one mismatch sample against a ramp twenty times slower and a bisection that Python runs, one
transient a level. At the committed sizes the hand figure is 597 uV against the bench's 818 uV
at tt_27C_1v80, and sample 0's trip difference is -2.07 mV on the schematic against -1.57 mV
from the slow ramp, which drops the stage's delay on the ramp (runs/dm_comparator-second.md).

### 5.4 Figures on the schematic
From runs/dm_comparator-schematic.md (commit 49d1737, 21 corners, 40 samples at tt_27C_1v80),
before N2 and the floor were resized for the extracted cell (section 5.6):

| row | value | where | limit |
|---|---|---|---|
| trip_difference, mean +-3 sigma of 40 samples (mV) | -4.93 to -3.98 (sigma 0.16) | tt_27C_1v80 | -8 to 8 |
| trip_difference_corners (mV) | -5.48 to -3.82 | ss_85C_1v98 worst | -8 to 8 |
| dm_current (uA) | 3.64 to 4.96 | ff_85C_1v98 worst | 8 |
| kick_dynamic (uV) | -1.4 | tt_0C_1v98 worst | +-39 (stretch) |
| kick_static (uV) | 0.2 | ss_0C_1v98 worst | +-39 (stretch) |
| dm_noise (uV) | 514 to 559 | ss_0C_1v62 worst | 195 (stretch), missed |
| ci_noise (uV) | 499 to 594 | sf_85C_1v62 worst | 200 (stretch), missed |

The residual offset is 1.6 to 2.7 mV in static mode and -3.5 to -1.9 mV in dynamic mode: the
auto-zero switch's charge and the ramp's delay in the first, the CI step's late end in the
second. Both are the same for every conversion of a column. 33 equal charge steps on C_T with the
comparator on V_top spread by 0.017 to 0.090 LSB (runs/dm_vtop_load.md).

### 5.5 Sizing through the tool
The spec file holds five variables of the cell (dm_pb_l, dm_p1_w, dm_n1_w, dm_plc_l, dm_cin_l)
and the signoff configuration its rows, so `sizer size --cell dm_comparator --no-annotation`
sizes it over the 21 corners and the 40-sample set of each candidate. The run of study
dm-2026-12-23-b (6 trials, 81 CPU-minutes, runs/sizing-2026-12-23-dm-b.md) found trial 4 with a
least margin of +0.323 against the committed +0.315. It takes a shorter floor and a narrower P1,
which buys the trip difference with noise: dm_noise rises from 559 to 869 uV, because the
optimiser ranks candidates on the binding rows alone (design review W35). The committed sizes
stay: the candidate has no layout, and its noise is worse. An earlier run on the previous
version of the cell (runs/sizing-2026-12-23-dm.md, commit 1a9a668) did the same. The cell has
no back-annotation yet, so the optimiser sizes its bare schematic.

### 5.6 Layout
layout/dm_comparator.tcl draws the cell with the kit's device generators from layout/params.tcl.
It is 12.00 um wide and 43.19 um tall at the committed sizes (Magic's log). At the sizes before
the last resizing it drew clean at each end of the five sizing variables, one at a time and all
together (39.1 um tall with every variable at its low end, 45.8 um at its high end); the
present N2 has drawn clean at its own size only. From the bottom:

| band | holds |
|---|---|
| logic | two rows of gate columns in one n-well on VDDD, a VSS tap strip; AZD and AZDB run west to the stage-2 switches and east to the input switches |
| sinks | N2, then NB and K3 sharing a source |
| analog PMOS | one n-well on VDDA in a closed n-tap ring: PB (its top gate contact is the VPC line); SAZ2P, P2, PCL, PC, P1, STP; PLC |
| switches | SAZ2, N1, SAZ, STN, SR |
| C_c | mirrored, so that its bottom plate (G2) lies over the stage-2 devices; N1 and SAZ2 sit under it |
| C_in | on top, with nothing under it; VTOP runs up the right edge |

A closed p-tap ring on VSS runs round the cell. VDDA, VDDD, VSS, VBN and AZ leave on the left
edge, VREF, CLK_CI, SS_EN and COMP on the right, VTOP on metal2 at the top. At the sizes of the first drawing the largest
couplings that the extraction found into the sampled nodes, beside the two MIMs themselves: G gets 1.51 fF
from VSS, 0.51 fF from O1 and 0.04 fF from the worst clock; G2 gets 0.53 fF from O2 (their
risers run 0.44 um apart) and 0.24 fF from AZ, where AZ crosses G2's riser; VTOP gets 0.06 fF
from AZDB. Wiring adds 100.7 fF in all (signoff's pex figure).

### 5.7 Figures after extraction
signoff's rows on the extracted cell, from its run on the sizes of commit aa2aa3c (the CI run of
each later commit repeats them), and the same benches through the sizer's workers on signoff's
extracted netlist (runs/dm_comparator-extracted.md):

| row | value | where | limit |
|---|---|---|---|
| trip_difference, mean +-3 sigma of 40 samples (mV) | -6.42 to -5.05 | tt_27C_1v80 | -8 to 8 |
| trip_difference_corners (mV) | -6.87 to -5.04 | ss_0C_1v62 worst | -8 to 8 |
| dm_current (uA) | 6.00 to 7.68 | ff_85C_1v98 worst | 8 |
| kick_dynamic (uV) | -22.1 | ff_0C_1v62 worst | +-39 (stretch) |
| kick_static (uV) | 7.4 | sf_85C_1v98 worst | +-39 (stretch) |
| dm_noise (uV) | 532 to 594 | ss_0C_1v98 worst | 195 (stretch), missed |
| ci_noise (uV) | 458 to 537 | sf_85C_1v62 worst | 200 (stretch), missed |

The extraction moves the dynamic trip by about 2 mV more than the static one, and the wiring's
couplings into G (0.5 fF from O1) raise the kick from about 1 uV to some 10 to 20 uV, still
inside the stretch row. dm_current's margin is 4 %: the price of the faster stage 2.

### 5.8 Crossings
autozero ran once on the extracted cell at the crossings of studies/dm_crossings.toml, outside CI
(runs/dm_crossings.md): slow and cold and fast and hot at 1.62 V, capacitors and resistors high
and low against them. The trip difference lies between -7.05 mV (ss_0C_1v62, rc high) and
-5.14 mV (ff_85C_1v62, rc low), and VDDA between 5.98 and 7.51 uA, so each crossing holds the
cell's rows. The static offset rises to 4.8 mV at ss_0C_1v62, where the auto-zero switch's charge
is largest; it is the same for every conversion of the column.

## 6. The slice on its schematic

### 6.1 Circuit
Schematics: templates/column_adc.spice, templates/sample_hold.spice and templates/cap_array.spice;
sizes: sizing/column_adc.sizes.toml, sections [sample_hold], [cap_array] and [column_adc]. The
slice is not drawn yet, so its rows run on the schematic until it is.

| port | direction | use |
|---|---|---|
| VDDA, VDDD, VSS | supply | VDDA feeds both comparators and the switch's n-wells; VDDD the logic and the switch drivers |
| VIN | in | the pixel level, V_ref to V_ref + 0.8 V |
| VREF | in | 0.70 V, the dual-mode comparator's reference |
| VLSBC, VBIAS, VCAS, VBN | in | the CI cell's threshold (trim code 8: 0.2086 V) and the shared bias lines |
| VCL, VRAMP | in | the bottom plates of C_L and C_R |
| SAMPLE, AZ, CLK_CI, SS_EN | in | the timing plan's clocks |
| COMP, DONE | out | the decision, and the coarse-done flag |
| VTOP, VCI, TCI | out | observation pins for the row benches |

sample_hold is a transmission gate from VIN to V_top (NMOS 7.36/0.15, PMOS 13.46/0.15) with
half-size dummies on the V_top side and two inverters that drive both gates from SAMPLE.
cap_array holds C_ci as 4 units and C_R as 9 units of a 1.3 um MIM square (4.4 fF each), placed
BBBABABABABBB in one column so that both centroids fall on the middle place, with 32 dummy
units round them on VSS, and C_L, a 12.8 um MIM square on VCL. The slice's own logic:

| block | does |
|---|---|
| CI mask | MASKB = NAND(SAMPLE, not AZ): the CI phase between AZ's fall and SAMPLE's fall takes no step |
| CI clock gate | OFF = NAND(MASKB, DONEB) passes a latch that is open while CLK_CI is low, and CLKG = CLK_CI and not OFF clocks sa_ci_cell |
| coarse-done latch | a NOR latch: set in a reset phase while COMP is high, or by SS_EN; cleared by SAMPLE |
| cascode hold | a transmission gate passes VCAS to M_cas's gate while DONE is low; after DONE an NMOS pulls the gate to VSS |

One conversion, with the clocks that the benches use:

| time (ns) | event |
|---|---|
| 0 to 150 | SAMPLE and AZ high: V_top tracks VIN; CLK_CI runs, and sa_ci_cell takes a step from VIN in each of the first three cycles |
| 150.5 | AZ falls at the start of the fourth cycle: dm_comparator leaves its auto-zero and the CI phase of this cycle is masked |
| 199.5 | SAMPLE falls: V_top holds |
| 200 + 50 (k - 1) | counted cycle k (1 to 32): 15 ns reset, 35 ns CI phase; dm_comparator decides a few ns after the cycle ends |
| 1810 | SS_EN rises: DONE sets in every column still converting (n_ci = 32), and dm_comparator goes static |
| 1815 to 2620 | VRAMP steps down 16 codes, then rises 64 codes of 12.5 ns from 1820 ns |

### 6.2 Reasoning
- The mask (design review R14). Each CI step in the sample phase draws about 10 fC from V_top
  through the sample switch. Without the mask the switch would need 13 kOhm at every input and
  corner; the transmission gate's dead zone near 0.9 V at ss_0C_1v62 makes that a bootstrapped
  switch. With the fourth cycle masked, V_top has from the end of the third cycle's step to
  SAMPLE's fall, about 55 ns, to settle. The study runs/sample_switch.md sized the switch for that:
  the first cut (4 and 8 um) left 1.03 LSB at ss_0C_1v62, and 7.36/13.46 um, 23.2 kOhm at worst,
  leaves at most 0.049 LSB; without the mask the same switch would leave 2.97 LSB. The study
  runs sample_hold alone. In the slice the last disturbance is AZ's fall, when ST joins
  dm_comparator's plate, held at VREF, to V_top, and at ss_0C_1v62 near VIN = 0.9 V V_top then
  fails to settle within 0.05 LSB of VIN. SW2 and the CI comparator's auto-zero stay on through
  the masked cycle, so step 1 follows a longer reset than the others; the staircase measures it
  with them.
- AZ's fall marks the masked cycle, so the mask needs no port of its own, and dm_comparator gets
  the whole last cycle to settle on V_top before its first decision.
- The clock gate changes only while CLK_CI is low, so DONE or SAMPLE can never cut a CI phase
  short. CLK_CI runs on unchanged in dm_comparator, which decides at the end of every cycle.
- DONE is set while COMP holds a decision. dm_comparator's latch follows stage 2 through the CI
  phase and holds from CKD's fall through the reset phase; V_top falls monotonically in a step,
  so COMP cannot show a yes that the held decision undoes. The set input is gated by CLK_CI, so
  it ends one gate after CLK_CI rises, before COMP can open again. SS_EN sets DONE in a column
  that never tripped: that is the end of cycle 32 and n_ci = 32 (C1).
- After DONE, sa_ci_cell stays in its reset phase: SW2 holds V_ci on VSS and the CI comparator
  sits in its auto-zero, so it draws no post-trip current through the fine phase (W13). M_cas's
  gate goes to VSS, so X cannot keep drawing charge from C_T in subthreshold (R18).
- C_R follows from the weight. One fine code must move V_top by s/32, so
  V_ramp_lsb = s C_T / (32 C_R). With C_R = 39.3 fF and C_T about 400 fF, a ramp code is 7.9 mV
  and the 64 codes take 0.51 V. C_ci in four units comes to 17.5 fF, a little more than the
  single 2.7 um square of ci_steps, and the V_lsbc trim takes up the difference.
- C_L sets V_top's node to the C_T of ci_steps (a 14 x 14 um MIM, 400 fF). sa_ci_cell's sizes
  carry its extracted node capacitances (section 4.1), so on the schematic its step is smaller than
  after extraction: 22.0 mV at tt on the slice, against about 25 mV on the extracted cell.
  Rows 1 to 4 judge a spread, a time, a ratio and a current, not the step itself.

### 6.3 Benches
| bench | rows | does |
|---|---|---|
| staircase | 1 step_uniformity | five columns at V_ref + 0.8 V - (0.1, 0.3, 0.5, 0.7, 0.9) s, trim code 8, through the coarse phase; V_top at the end of each cycle; a step counts while DONE was low in its CI phase; prints each column's step count and spread, each step, and the spread over all steps taken. A column with fewer than 28 steps is an error |
| step_timing | 2 step_time, 3 step_sigma, step_sigma_slow_corner, step_time_reset | run 1: the planned 15/35 ns phases, 8 steps from the top, the mean step, the charge times and TCI through the masked cycle; run 2: a 100 ns CI phase, each step's reset (CLK_CI's fall to V_ci within 0.8 mV of VSS) plus its charge, and V_ci at the end of each reset (R20) |
| supply | 4 analog_current, hold_difference | one whole conversion at the top of the span: mean VDDA and VDDD currents; a second column on its own supplies trips after one step, and V_top's hold from DONE to the end of the ramp is read on both (R18) |

The bias lines come from one replica each with mult=100 at one replica's current: the kit's models
divide the mismatch by sqrt(w l mult) and leave the current alone, so the line has a tenth of a
column device's mismatch at the cost of one device, where ci_sigma's banks of 100 cost 80 % of a
run (runs/slice_bias_replicas.md). The three decks take chgtol = 1e-16 C, which gave the figures
of 1e-17 C within 0.01 mV and 0.01 ns at a quarter less CPU (runs/slice_transient.md).

tests/test_slice_decks.py runs each deck's control block on synthetic waveforms and holds each
figure to a hand figure: step spread and step counts, the short-column error, charge and reset
times of an RC reset, V_ci at the end of the reset, the mean currents of a resistive load, and the
hold of a V_top that follows the ramp with a known droop.

### 6.4 Figures on the schematic
From runs/slice-schematic.md (sizer's workers, 21 corners, and 40 mismatch samples at
tt_27C_1v80) and runs/slice-schematic-slow.md (40 samples at ss_85C_1v62):

| row | value | where | limit |
|---|---|---|---|
| 1 step_uniformity (LSB) | 0.21 to 0.59 | ss_0C_1v62 worst | 1.0 |
| 2 step_time (ns) | 15.7 to 20.2 | ss_85C_1v62 worst | 50 |
| 3 step_sigma (sigma/mean) | 0.617 % | tt_27C_1v80 | 1 % |
| step_sigma_slow_corner (sigma/mean) | 0.609 % | ss_85C_1v62 | 1 % |
| 4 analog_current (uA) | 12.8 to 13.8 | fs_0C_1v98 worst | 20 |
| step_time_reset (mV) | within 0.0007 of VSS | tt_85C_1v98 | +-0.8 |
| hold_difference (LSB) | -6.51 to 0.044 | ff_85C_1v62 worst | +-0.05 (stretch), missed at the four 85C_1v62 corners |

Row 4 agrees with the cells' own benches: dm_comparator draws 6.0 to 7.7 uA (row dm_current)
and sa_ci_cell 5.9 to 6.7 uA a cycle ("Design review of the plan", section "Review of the
landed cell and tool"), 11.9 to 14.4 uA together, against 12.8 to 13.8 uA for the slice. Every
column takes 32 steps of 21.3 to 23.0 mV. At ss_85C_1v62 the charge time of 40 samples
reaches 17.55 ns at most, and the nominal plus 4.5 sigma is 18.4 ns, half the CI phase
(runs/slice_charge_tail.md). VDDD draws 0.7 to 5.0 uA, most at ff_85C_1v98. TCI stays below 0.1 mV through the masked cycle at every corner.

The first run read V_top 0.4 ns after SAMPLE fell, before the switch had opened at the slow
corners, so step 1 took the switch's charge as well: 27 to 30 mV at ss_0C_1v62 and a spread of
7.6 LSB. SAMPLE now falls 5 ns before the masked cycle ends, and step 1 is like the others.

V_top's hold misses only where VIN sits 0.12 V below VDDD: at 1.62 V and 85 C the switch's PMOS
leaks from VIN into V_top, and the top column gains 5.05 mV through the fine phase at
ff_85C_1v62 (runs/slice_hold_leak.md). A 1 um PMOS cuts that to 0.77 mV, and V_ref = 0.60 V to
0.38 mV. The error follows the code, so it belongs to row 6 and to sample_tracking; it stays a
listed miss until the switch is redesigned with those rows (design review W39). Elsewhere the part
of the hold that follows the code is under 0.044 LSB.

### 6.5 The planted cascode short
tests/faults/shorted_cascode.patch joins M_cas's drain to its source in the template and in the
layout script. On the slice's schematic staircase the short moves row 1 to 0.12 to 0.80 LSB over
the 21 corners, worst at ff_85C_1v62, against 0.21 to 0.59 LSB without it
(runs/shorted_cascode-schematic.md). The comparator closes each step at V_lsbc whatever V_top
does, so without the cascode only the overshoot's change with V_top is left, as design review
R12 foresaw. Row 1 passes with the fault, so the fault stays a listed miss (W1): the design is
not made weaker to catch it. A run before SAMPLE's timing was fixed read up to 7.8 LSB with the
short, but all of that came from the first step's reading (section 6.4).

### 6.6 Crossings and capacitor corners
The staircase ran once on the schematic at the crossings of studies/slice_crossings.toml,
outside CI (runs/slice_crossings.md): slow and cold and fast and hot at 1.62 V, capacitors and
resistors high and low against them, and ff_85C_1v98 with capacitors high and low (W8). Row 1
holds at each: 0.23 to 0.67 LSB, worst at ss_0C_1v62 with capacitors low. The mean step moves
with the capacitor corner, from 21.04 mV (ff_85C_1v98, capacitors high) to 23.61 mV
(ss_0C_1v62, capacitors low), -4.5 % and +7.2 % against 22.02 mV at tt. That is inside the
trim's reach of -7.2 % to +6.3 % on the schematic, where the extracted cell went to +11.5 %
(W8). Because the schematic step is about 22 mV, 32 steps end about 100 mV above V_ref at every
crossing, so the span's coverage can only be judged on the drawn slice. step_timing, the shortest
of the slice's decks, ran at the same crossings (runs/slice_crossings-step_timing.md): the step
time is 20.0 ns at most (ss_0C_1v62, capacitors and resistors high), V_ci ends every reset within
0.0005 mV of VSS, and TCI stays low through the masked cycle.

### 6.7 Open
- sample_hold, cap_array and column_adc are not drawn, so rows 1 to 4 and their project rows
  stay on the pending list. The cell's own step grows by
  about 14 % after extraction (section 4.1); C_L was chosen for that, so the schematic slice's
  steps of about 22 mV should come to about 25 mV once drawn.
- The committed sample_hold misses sample_tracking: the switch's channel charge, left on V_top
  when SAMPLE falls, makes the held level follow VIN by more than the row allows. The row stays
  on the pending list, and its tracking bench is not built.
- The switch's leak at the top of the span (W39) is left for the sample_tracking and boundary
  benches, which judge the sampled level directly.
- The staircase runs without noise sources; the trrandom sources of the plan come later, so
  row 1's figures here hold its static part only.
- The shorted cascode does not break row 1 on the schematic (W1).
- signoff runs no deck of column_adc until the slice is drawn: its rows report the missing
  layout and stand on the pending list, so the figures here come from the sizer's workers. Once
  drawn, a signoff run will simulate the three decks at 21 corners and 80 samples. On the
  schematic the staircase takes about 2 CPU-minutes a corner and some 650 MB of memory a run,
  most of it the kit's device models, five columns over.
