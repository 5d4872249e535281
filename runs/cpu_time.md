# CPU time

The whole CI run (`bash .ci/run` in a fresh clone, with an empty HOME) took 649 s of wall time on this machine's 8 cores on 2026-12-23, of which `signoff run` spent 628 s on the spec check. The per-run times below come from that run and are listed per corner in runs/figures.md.

| Bench at tt | Runs | Time |
|---|---|---|
| tuning | 6 codes, 150 ns each | 289 s |
| startup | 2 codes, 260 ns each | 179 s |
| pushing | 3 supplies, 150 ns each | 125 s |
| tank | 16 bank codes, 3 varactor settings, pair and loads | 23 s (25 s when run alone) |
| all four | | 616 s, 10.3 CPU-minutes |

The plan budgets 8 CPU-minutes a corner, so the benches at one corner are 2.3 minutes over it, and the model bench is still to be added. The five corners take 49.0 CPU-minutes (2942 s), and the eight mismatch samples of the startup bench at tt add 25.8 CPU-minutes, 74.8 CPU-minutes in all against the plan's 100 with faults.

The startup bench holds each sample of its noise current for 50 ps, because every new sample is a breakpoint. With 10 ps holds, nine startup runs of the deck at tt side by side on the eight cores took about 11 minutes each. With 50 ps holds, the same deck run alone took 2 minutes 42 seconds.
