# Design of the column slice

What is designed so far, with its sizes and reasoning. The plan is the project's architecture
page ("Architecture: the column slice and its sizing tool"); its budget sheet is section 1.4.
Figures name the run that made them.

## 1. sa_ci_cell: first cut (issue 2)

### 1.1 Circuit
Schematic: templates/sa_ci_cell.spice; sizes: sizing/column_adc.sizes.toml, section [sa_ci_cell].
Ports: VDDA VDDD VSS VTOP VCI TCI VCAS VBIAS VLSBC VBN CLK_CI.
C_ci is not in the cell: it hangs on VCI (cap_array, or a MIM in a bench).

| device | W/L (um) | role |
|---|---|---|
| M_cas (XMCAS) | 0.42/0.5 | cascode, gate VCAS; drain VTOP, source X |
| SW1 (XSW1) | 0.42/0.15 | X to Y, gate TCI; behind the cascode |
| M_ci (XMCI) | 0.42/1.0 | charging device, gate VBIAS; drain Y, source VCI |
| SW2 (XSW2) | 0.42/0.15 | resets VCI to VSS while CLK_CI is low |
| SL (XSL) | 0.42/0.15 | C_az left plate AZL to VLSBC while CLK_CI is low |
| SC (XSC) | 0.42/0.15 | AZL to VCI while CLKD (CLK_CI delayed) is high |
| C_az (XCAZ) | MIM 5.5 x 5.5 | 63.8 fF; top plate on AZR (the high-impedance side) |
| P1, N1 | 0.84/0.5, 0.42/1.0 | stage 1: PMOS input, sink on VBN (2 uA) |
| SAZ (XSAZ) | 0.42/0.15 | stage 1 auto-zero, AZR to O1, while CLK_CI is low |
| P2, N2 | 0.84/0.5, 0.84/1.0 | stage 2; N2 twice N1, so TASY rests low |
| logic | 0.42/0.15 N, 0.84/0.15 P | two inverters (CLKB, CLKD), three NOR2 (the T_ci latch) |

The T_ci latch: F = CLK_CI and (TASY or F); TCI = CLK_CI and not F. CLK_CI's rise sets TCI
(SW1 closes); TASY's rise resets it (SW1 opens) until the next cycle. While CLK_CI is low, F and
TCI are held low, so SW1 is never on while SW2 resets V_ci. F holds TCI low after TASY fires,
so a kick on V_ci cannot reopen the charge path within one step.

### 1.2 Reasoning against the budget sheet
- Step: 25 mV on V_top = C_ci,node * (V_lsbc + V_os) / C_T. With C_T = 400 fF and C_ci = 37.8 fF
  (MIM 4.2 x 4.2 um) plus M_ci's C_gs (2.3 fF), V_ci at SW1 off is 236 mV on the schematic at tt:
  V_lsbc = 205 mV (a bench value), V_os = 31 mV (runs/issue6_cases.md, case 3 table).
- M_ci: its source is V_ci, so its current falls as V_ci rises: fast at the start, slow at the
  end, which keeps V_os small. The bench's bias generator is a replica of M_ci with its source on
  VLSBC fed by 0.3 uA: I_ci = 0.3 uA at V_ci = V_lsbc at every corner, so V_os = I_ci t_d / C_ci
  holds over corners (t_d = V_os C_ci / I_ci = 4.1 ns by hand). L = 1 um keeps the drain (Y) dependence small; a longer
  L adds gate capacitance to the V_ci node (2/3 W L Cox = 2.3 fF now).
- M_cas: 0.42/0.5 um. X sits near 0.5 V in the CI phase (VCAS = 1.2 V); V_top must stay above
  X plus M_cas's saturation voltage down to V_ref = 0.6 V. The step shrinks by 0.1 mV over the last
  three steps near V_ref (runs/cascode_study.md): the cascode's headroom ends there.
- SW2: 0.42/0.15 um resets V_ci to within 0.8 mV in 0.86 ns at tt and 1.26 ns at ss, 85 C, 1.62 V
  (runs/issue6_cases.md), against a budget of 15 ns (tau <= 2 ns).
- CI comparator: stage 1 (auto-zeroed) and stage 2, with sinks of 2 uA and 4 uA from VBN; stage 2
  carries P2's 2 uA while TASY is low and 4 uA once it fires: 4 to 6 uA by hand. Mean VDDA current
  of the cell over the coarse phase: 4.3 uA at tt on the schematic (runs/issue6_cases.md), against
  a budget of 8 uA. CLK_CI rise to
  TCI fall (charge plus loop delay) is 16.0 ns at tt and 17.2 ns at ss, 85 C, 1.62 V, against a
  budget of 25 + 5 ns.
- C_az = 63.8 fF, above the 60 fF that row 1's noise budget asks for.
- Auto-zero switch: NMOS only. AZR sits at VDDA - |V_gs(P1)|, about a PMOS threshold below VDDA,
  where an NMOS with its gate at VDDD conducts and a PMOS of the same size hardly does
  (architecture 1.4, headroom).
- Clock order: SC closes on CLKD, two inverters after CLK_CI, so SAZ (on CLKB) has opened before
  AZL moves from V_lsbc to V_ci.

### 1.3 CLK_CI runs through the sample phase
The cascode node X floats while SW1 is open and creeps up through M_cas (subthreshold), drawing
charge from C_T. Between steps it creeps for about 34 ns; through a 200 ns sample phase it creeps
higher, and that charge comes from VIN, not from C_T, so the first step takes less from C_T.
With CLK_CI held low through the sample
phase, the first step is 0.28 mV (0.36 LSB) smaller than the others at tt and the 32-step spread
is 0.38 LSB instead of 0.13 LSB (runs/cascode_study.md, variant late_clock).
Choice: CLK_CI runs through the sample phase too (four cycles of 50 ns; the sample switch opens
at the end of a cycle). X and the comparator's auto-zero then start every counted step from the
same state. The timing plan's phase lengths are unchanged. The CI steps during sampling draw
their charge from VIN through the sampling switch; they end about 16 ns into each CI phase, so
V_top settles for some 19 ns before the switch opens (the sample_hold issue must size for this).

### 1.4 Benches of the cell
benches/ci_steps.sp: C_T (14 x 14 um) and C_ci (4.2 x 4.2 um) as cap_mim_m3_1 in the bench; VCAS,
VLSBC, the clock and the input are ideal sources; VBN and VBIAS come from a bench-side bias
generator (a current into a replica transistor, buffered) on its own supply, so VDDA and VDDD
carry the cell's current alone. Eight steps from V_top = V_ref + 0.8 V with V_ref = 0.6 V.
The deck needs a maximum time step of 0.01 ns: at 0.05 ns the 32-step spread reads 0.34 LSB at
tt where 0.01 ns reads 0.13 LSB on the same circuit (runs/cascode_study.md, variant tstep_0.05n):
numerical error at SW1's turn-off edge.

### 1.5 First-cut figures (schematic)
| figure | tt_27C_1v80 | ss_0C_1v62 | run |
|---|---|---|---|
| step (mean, mV) | 25.10 | 25.44 | runs/issue6_cases.md |
| spread over 32 steps, V_ref + 0.8 V to V_ref (LSB) | 0.13 | 0.10 | runs/cascode_study.md |
| spread with M_cas shorted (LSB) | 0.80 | 0.56 | runs/cascode_study.md |
| CLK_CI rise to TCI fall (ns) | 16.0 | 16.2 | runs/issue6_cases.md |

### 1.6 After extraction
signoff extracts the drawn cell (layout/sa_ci_cell.tcl, 11.11 x 25.02 um, 41.7 fF of wiring) and
runs ci_steps on it at all 21 corners (runs/signoff-issue2.md). At tt_27C_1v80 the step grows from
25.10 mV to 28.56 mV and CLK_CI rise to TCI fall from 16.0 ns to 22.8 ns: the V_ci node gains
capacitance. In the extracted netlist VCI has 1.87 fF to VSS and 0.49 fF to AZL; AZL, which joins
VCI in the CI phase, has 2.55 fF to VSS (C_az's bottom plate) and 3.27 fF to AZR beside C_az.
The V_lsbc trim and the layout-aware sizing pass (architecture 3.6) re-centre the step; the
plates of C_az may be swapped (bottom plate on AZR), which moves 2.55 fF off the charge node.

## 2. Rules for blocks not built yet (issue 6)
These rules come from cases of the second review of the plan; each block's issue builds to them.

| block | rule | case |
|---|---|---|
| column_adc coarse-done latch | at the end of CLK_CI cycle 32 the latch sets and takes n_ci = 32, whatever the comparator decides; a bench at the top of the span with the dynamic trip below V_ref shows DONE high and n_ci = 32 | issue 6 case 1 |
| sample_hold | a binding bench at every corner: sample levels across the span, 0.9 V included, each after a far different sample; after SAMPLE falls V_top follows VIN within 0.5 LSB, the constant offset removed. The plan's 1/0.15 um gate leaves 18.4 mV (23.6 LSB) at ss, 0 C, 1.62 V (runs/issue6_cases.md) | issue 6 case 2 |
| step_timing deck (rows 2 and 3) | step_mv comes from a run with the planned 15 ns reset and 35 ns CI phases; the 100 ns CI phase serves step_ns only. A project row takes the same 40 samples at the slowest corner, ss_85C_1v62 (CLK_CI rise to TCI fall 17.2 ns there, runs/issue6_cases.md) | issue 6 case 3 |

Each stands in signoff/column_adc.toml as a project stretch row whose bench does not exist yet,
so signoff prints it as not measured on every run until its block is built.
