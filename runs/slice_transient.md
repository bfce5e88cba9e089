# Transient control of the slice's decks

Written by hand from four runs of `python3 -m sizer.cli bench NAME --netlist schematic --corners
tt_27C_1v80,ss_85C_1v62 --jobs 2` at commit fa437e4 with C_L at 13 um (uncommitted sizes), each
on a copy of benches/step_timing.sp that differed from it in the one line named. CPU is the user
time of the whole command, both corners and their model loads included.

| variant | CPU (s) | step_mv tt, ss | tcharge_planned_ns tt | step_ns ss | vci_reset_mv, largest |
|---|---|---|---|---|---|
| chgtol 1e-17, max step 0.5 ns (the cell decks' setting) | 32.2 | 21.942, 22.631 | 14.828 to 14.887 | 20.188 to 20.217 | 2.1e-5 |
| chgtol 1e-16, max step 0.5 ns | 25.2 | 21.942, 22.632 | 14.826 to 14.886 | 20.195 to 20.220 | 2.7e-4 |
| chgtol 1e-15, max step 0.5 ns | 18.5 | 21.950, 22.636 | 14.824 to 14.884 | 20.195 to 20.222 | 1.1e-3 |
| chgtol 1e-16, max step 2 ns | 22.1 | 21.943, 22.632 | 14.784 to 14.837 | 20.143 to 20.176 | 4.2e-4 |

chgtol 1e-16 C moves no step by more than 1 uV and no time by more than 0.01 ns, so the slice's
decks take it. 1e-15 C moves the step by 8 uV (0.01 LSB), as much as row 1's finer figures
carry, and a 2 ns maximum step moves the charge time by 0.05 ns. An earlier run at tt alone,
with C_L at 12 um, tried reltol 1e-3: 8.5 s against 21.7 s, but it moved the step by 25 uV, the
charge time by up to 0.37 ns and V_ci at the end of the reset to 5.7 uV, and was not taken.
