# V_top's hold at the top of the span: the sample switch's leak

Written by hand from three runs of `python3 -m sizer.cli bench supply --netlist schematic --corners
ff_85C_1v62 --jobs 1` at commit 91167b5, the second and third with `--set` as named. hold_mv is
V_top's move from 3 ns after DONE to the end of the fine ramp, less the ramp's share, for the
column at the top of the span (n = 32) and the one that trips after one step (n = 1).

| run | VIN of the top column (V) | hold_mv, n = 32 | hold_mv, n = 1 | hold_difference_lsb |
|---|---|---|---|---|
| committed (switch PMOS 13.46 um, dummy 6.73 um, V_ref 0.70 V) | 1.50 | 5.050 | -0.038 | -6.51 |
| `--set sh_p_w=1.0 --set sh_dp_w=0.5` | 1.50 | 0.774 | -0.005 | -1.00 |
| `--set vref=0.6` | 1.40 | 0.384 | -0.035 | -0.54 |

With SAMPLE low the switch's PMOS has its gate on VDDD. At 1.62 V and VIN = 1.5 V that leaves
it 0.12 V short of its source, and at ff and 85 C the subthreshold current from VIN charges V_top
by some 2.5 nA. The leak follows the PMOS's width and falls about 13 times for 0.1 V less input,
so it grows toward the top of the span: an error that follows the code.
