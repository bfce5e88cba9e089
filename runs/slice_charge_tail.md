# The charge time's tail on the slice at ss_85C_1v62

Written by hand from the output of `signoff sim signoff/column_adc.toml step_timing --corner
ss_85C_1v62 --schematic --samples 40` at commit d6dbb52 (signoff's own seeds, the slice's
schematic). Each sample gives 8 charge times of run 1 (the planned 15 ns / 35 ns phases), from
CLK_CI's rise to TCI's fall.

| figure | over 40 samples | without mismatch (runs/slice-schematic.md) |
|---|---|---|
| tcharge_planned_ns | 16.05 to 17.55 ns, sigma 0.364 ns | 16.71 to 16.80 ns |
| step_ns (100 ns CI phase) | 19.41 to 20.96 ns, sigma 0.388 ns | 20.19 to 20.22 ns |
| step_mv, sigma/mean | 0.722 % | |

The nominal charge time plus 4.5 sigma is 16.8 + 1.6 = 18.4 ns, and the longest of the 320 is
17.55 ns, against the 35 ns CI phase (design review R16). signoff's seeds give row 3 at this
corner 0.722 %, where the tool's 40 seeds gave 0.609 % (runs/slice-schematic-slow.md).
