# dm_comparator sizes tried on the extracted layout

Written by hand from the output of studies/dm_extracted_tries/try.sh, run in a scratch copy of the
project at commit 2b336a3 with the committed layout script (the runs used an earlier form of the
same two scripts, with the copy's paths written in). Each line changes the named sizes of
[dm_comparator] from the committed ones of that commit (dm_n1_w 0.84, dm_n2_w 0.84,
dm_plc_l 3.0), draws and extracts the cell, and runs autozero at three corners, kickback at
tt_27C_1v80 and noise at ss_0C_1v62 on the extracted netlist, without mismatch.

| try | sizes changed | trip difference (mV) tt / ss_85C_1v98 / fs_85C_1v98 | VDDA (uA) tt / fs_85C_1v98 | kickback tt | dm_noise ss_0C_1v62 (uV) |
|---|---|---|---|---|---|
| base | none | -10.06 / -11.86 / -11.38 | 4.26 / 4.26 | void: no decision in the crossing cycle | 422 |
| plc15 | dm_plc_l 1.5 | -7.92 / -9.09 / -8.68 | 4.51 / 4.55 | void | 591 |
| cur | dm_n1_w 1.26, dm_n2_w 1.26 | -8.16 / -9.54 / -9.20 | 6.56 / 6.72 | void | 662 |
| n2x2 | dm_n2_w 1.68 | -8.20 / -9.78 / -9.45 | 6.22 / 6.26 | void | 422 |
| n2x3 | dm_n2_w 2.52 | -7.28 / -8.87 / -8.61 | 8.29 / 8.35 | -28.1 / 16.7 uV | 422 |
| combo1 | dm_n1_w 1.26, dm_n2_w 1.68, dm_plc_l 1.5 | -5.30 / -6.00 / -5.69 | 7.93 / 8.18 | 0.6 / 1.7 uV | 822 |
| combo2 | dm_n1_w 1.05, dm_n2_w 1.26, dm_plc_l 1.5 | -6.25 / -7.11 / -6.71 | 6.11 / 6.29 | -6.8 / 3.7 uV | 659 |
| combo3 | dm_n1_w 1.26, dm_n2_w 1.26, dm_plc_l 1.5 | -6.19 / -6.99 / -6.54 | 6.76 / 6.96 | 0.9 / 1.9 uV | 822 |
| combo4 | dm_n2_w 1.68, dm_plc_l 1.5 | -5.72 / -6.69 / -6.33 | 6.73 / 6.87 | -12.4 / 4.6 uV | 591 |
| combo5 | dm_n1_w 1.05, dm_n2_w 1.68, dm_plc_l 1.5 | -5.40 / -6.28 / -5.80 | 7.28 / 7.49 | -6.9 / 3.2 uV | 659 |

The schematic put the trip difference at -4.5 mV at tt_27C_1v80 (runs/dm_comparator-schematic.md).
On the extracted cell the same sizes gave -10.06 mV. A waveform at tt_27C_1v80 (looked at, not
kept) showed O2 falling into the decision far more slowly than on the schematic: the extracted
devices carry their diffusion capacitance, and the wiring adds 3.9 to 5.4 fF on each of O1, O2
and G2 (the capacitors of signoff's extracted netlist that name them). combo4 was taken: it meets the band with the
least current and noise of the tries that do.
