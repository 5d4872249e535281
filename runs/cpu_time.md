# CPU time

The whole CI run (`bash .ci/run` in a fresh clone of commit 5da0036, with an empty HOME and CI=true) took 1308 s of wall time on this machine's 8 cores on 2026-12-23, and 8849 s of user and system time (147 CPU-minutes) in all: the unit tests, the layouts and their extraction, the four configurations and their planted faults together. The pair, bank and varactor were simulated extracted, the first two from netlists with merged fingers. An earlier whole run of commit 7139460, with one planted fault fewer and the code-step run going beside it, took 1114 s and 116 CPU-minutes.

| Bench at tt | Runs | Wall time in that CI run |
|---|---|---|
| tuning | 6 codes, 80 ns each from the powered DC point | 321 s |
| startup | 2 codes, 260 ns each from the supply ramp | 385 s |
| pushing | 3 supplies, 80 ns each | 160 s |
| common_mode | 2 codes, 12 ns each | 33 s |
| tank | 16 bank codes, 3 varactor settings, pair and loads, each block again with the MIM capacitance raised | 76 s |
| all five | | 975 s, 16.3 minutes |

Against the plan's budgets: a corner takes 16.3 minutes of wall time under load against 16 CPU-minutes, just over, the whole run 147 CPU-minutes against 150, and 21.8 minutes on 8 cores against 30. On a 2-core machine the run would take about 75 minutes, inside CI's 120. The eight mismatch samples of the startup bench at tt are the largest single part (53 minutes). The code-step run, kept out of CI, is in runs/codestep.md.

With the sign-off's own extraction, which keeps every finger as a device, the tuning bench took about 12.5 CPU-minutes at one corner and the eight mismatch samples of the startup bench 130 CPU-minutes at ss_cold, so the pair and the bank are simulated from merged netlists (doc/notes/extracted-bench-time.md).
