# CPU time

The whole CI run (`bash .ci/run` in a fresh clone of commit b879829, with an empty HOME and CI=true) took 955 s of wall time on this machine's 8 cores on 2026-12-23, and 5893 s of user time (98 CPU-minutes) in all, the unit tests, the layouts and the four configurations together. The code-step bench and the crossings were running on the same machine at the time, so the wall times per run in runs/figures.md are up to 1.7 times the CPU times of a quiet machine.

| Bench at tt | Runs | Wall time in that CI run |
|---|---|---|
| tuning | 6 codes, 80 ns each from the powered DC point | 281 s |
| startup | 2 codes, 260 ns each from the supply ramp | 351 s |
| pushing | 3 supplies, 80 ns each | 133 s |
| common_mode | 2 codes, 12 ns each | 15 s |
| tank | 16 bank codes, 3 varactor settings, pair and loads, each block again with the MIM capacitance raised | 51 s |
| all five | | 831 s, 13.9 minutes |

Against the plan's budgets: a corner takes 13.9 minutes of wall time under load against 16 CPU-minutes, the whole run 98 CPU-minutes against 150, and 16 minutes on 8 cores against 30. On a 2-core machine the run would take about 49 minutes, inside CI's 120. The eight mismatch samples of the startup bench at tt are the largest single part (43 minutes of wall time under load). The code-step run, kept out of CI, took 42 CPU-minutes (runs/codestep.md).

Earlier measurement, for comparison: with the first circuit's benches (150 ns windows from the supply ramp, every node saved) one corner took 10.3 CPU-minutes and the whole run 74 CPU-minutes.
