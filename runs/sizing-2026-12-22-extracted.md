# The sizing run's best candidate on its extracted layout

Trial 35 of runs/sizing-2026-12-22.md was laid out and signed off in a scratch clone of commit
e4a44c6 (not committed). Its [sa_ci_cell] sizes went into sizing/column_adc.sizes.toml rounded to
0.01 um, its bench values (ibias 0.2327 uA, ibn 2.519 uA, vlsbc 0.2357 V, vxt 0.3010 V, cap_cci
3.68 um) and the replica sizes went into both cell decks, then `make netlists`, `make layout` and
`signoff run signoff/column_adc.toml --only drc,lvs,pex,spec` ran. The figures below were read
from signoff's output and from the run logs under build/signoff/column_adc/spec/ of that clone.

sa_ci_cell passed DRC, LVS and extraction (area 343.07 um2, against 294 um2 committed). Every
row of the cell failed, because runs were void: the comparator had not tripped when CLK_CI fell,
so the measure of TCI found nothing.

| deck | runs | void |
|---|---|---|
| ci_steps | 21 corners | 12 (every 85 C corner but ff_85C_1v98, and ss_0C_1v62, ss_0C_1v98, fs_0C_1v62) |
| ci_sigma at tt_27C_1v80 | 40 samples | 5 |
| ci_sigma at ss_85C_1v62 | 40 samples | 40 |

Where the runs finished, the charge time came close to the 35 ns CI phase, and the step was
about 14 % larger than on the schematic:

| corner | longest charge, extracted (ns) | longest step time, schematic (ns) | first step, extracted (mV) |
|---|---|---|---|
| tt_27C_1v80 | 34.39 | 25.27 | 30.34 |
| ff_0C_1v98 | 30.38 | 22.39 | 29.12 |
| ss_0C_1v98 | 34.76 (9 steps void) | 25.56 | 30.40 |

The schematic column comes from runs/sizing-2026-12-22.md, and its step time is the reset time
plus the charge. On the schematic the 40 samples at tt_27C_1v80 stepped 26.53 mV on average. The
candidate lowered I_ci to 0.233 uA and raised C_ci to 3.68 um, so it charges slowly. Its longest
step time on the schematic was 30.48 ns (ss_85C_1v62), and on the extracted cell the charge alone
outlasted the 35 ns phase there. The committed sizes stay as they are.
