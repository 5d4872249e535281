# CPU time

The whole CI run (`bash .ci/run` in a fresh clone of commit 1265507, with an empty HOME and CI=true) took 10094 s of user and system time (168 CPU-minutes) on 2026-12-23, from 21:51 to 22:40 UTC: the unit tests, the layouts and their extraction, the four configurations and their planted faults together. Its wall time was 2929 s (48.8 minutes), but it is not a fair reading of the 8 cores, because other runs of this project went on beside it the whole time (the model at codes 0 and 15 at every corner, three at a time until 21:58, and two to three mismatch runs after that), so the machine carried 10 to 13 single-thread processes. The pair, bank and varactor were simulated extracted. The run before the model was added (commit a080dc6, no other load) took 152 CPU-minutes and 22.2 minutes.

| Bench at tt | Runs | Wall time in that CI run |
|---|---|---|
| tuning | 6 codes, 80 ns each from the powered DC point | 379 s |
| startup | 2 codes, 260 ns each from the supply ramp | 414 s |
| pushing | 3 supplies, 80 ns each | 161 s |
| common_mode | 2 codes, 12 ns each | 27 s |
| tank | 16 bank codes, 3 varactor settings, pair and loads, each block again with the MIM capacitance raised | 65 s |
| model | five 30 ns runs, one kick run of about 250 ns and 209 .noise analyses for each of codes 8, 0 and 15, and the block simulations | 553 s |

Under that load the wall times of single runs overstate their CPU time. The model bench at tt alone, with no other load, took 316 s of CPU for codes 8 and 15 and 158 to 176 s for code 8 alone (signoff sim runs of 2026-12-23 between 20:20 and 20:50 UTC), so about 7 CPU-minutes a corner for the three codes, against the plan's 3 CPU-minutes a corner for code 8. The three codes are in the bench because the estimates at codes 0 and 15 come within 3 dB of the phase-noise limit, and the plan then has them join the bench.

Against the plan's budgets: the whole run took 168 CPU-minutes against 150, so the budget is missed; on a 2-core machine it would take about 85 minutes, inside CI's 120. The eight mismatch samples of the startup bench at tt are still the largest single part (56 minutes of wall time under the load above). The planted fault on the head mirror reruns the model bench at tt (about 7 CPU-minutes). The code-step run, the tuning curves, the model at the other codes and the mismatch record are kept out of CI; their own records give their times.

## Model bench with parallel codes

The model bench now runs each code in its own one-thread ngspice process, three at a time, and the block simulations take the first free slot. `signoff sim signoff/oralo.toml model --corner tt` at commit 97919fe took 519 s of CPU time (8.7 CPU-minutes) and 180 s of wall time on 2026-12-24. A copy of the same bench that runs the codes one after the other, as before, took 559 s of CPU time and 558 s of wall time beside it and printed the same 294 figures, each with the same value, and the same ISF table. Both ran beside 9 to 11 other single-thread ngspice processes on the 8 cores, so their times are high. The whole CI run was not repeated.

The head step is now followed for 80 ns and the PMOS bias step for 40 ns, after a 30 ns pause behind the kick train, which lengthens each code's kick run from about 285 to about 390 ns. Before, the bench took about 7 CPU-minutes a corner without other load. The model bench keeps up to three cores busy in a CI run.

## Whole run of commit cce51ec

`make signoff` in the work tree (the four configurations one after the other, with the oscillator's planted faults) started at 2026-12-24 07:45 UTC and took 11733 s of user and system time (195.5 CPU-minutes) and 1906 s of wall time (31.8 minutes). Its first 29 minutes ran alone on the 8 cores; the code-step, tuning-curve and df/dI runs were started beside it in the last 2.5 minutes of the oscillator's faults stage, so the three drawn blocks' configurations also ran under that load. The oscillator's spec stage took 1305 s and its faults stage 563 s. The 30 minutes of the plan apply to the whole CI run, which also holds the unit tests and the layouts.

## CI run of commit 2088f6c

`bash .ci/run` in a fresh clone of commit 2088f6c, with an empty HOME and CI=true and no other run on the machine, started at 2026-12-24 09:53 UTC and took 12833 s of user and system time (213.9 CPU-minutes) and 2102 s of wall time (35.0 minutes) on the 8 cores: the unit tests, the layouts and their extraction, the four configurations and the oscillator's planted faults. The oscillator's spec stage took 1414 s and its faults stage 630 s. It ended with SIGNOFF OPEN for the oscillator, with the 1/f^3 corner row and the joined_centre_taps fault open, and SIGNOFF PASS for the pair, the bank and the varactor. The plan's 30 minutes of CI are missed by 5 minutes.

## Whole run of commit 05f08de

`make signoff` in the work tree (the layouts, then the four configurations one after the other, with the oscillator's planted faults) started at 2026-12-24 17:15 UTC and took 14990 s of user and system time (249.8 CPU-minutes) and 2130 s of wall time (35.5 minutes), with no other run on the 8 cores. The oscillator's spec stage took 1693 s and its faults stage 400 s. That is about a quarter more CPU time than the whole run of commit cce51ec (195.5 CPU-minutes, 31.8 minutes); which benches grew was not looked into.

## CI run of commit 08c202e

`bash .ci/run` in a fresh clone of commit 08c202e, with an empty HOME and CI=true and no other run on the machine, took 14355 s of user and system time (239.2 CPU-minutes) and 2089 s of wall time (34.8 minutes) on the 8 cores on 2026-12-24. It ended with SIGNOFF OPEN for the oscillator, whose only open item was the listed miss joined_centre_taps, and SIGNOFF PASS for the pair, the bank and the varactor. The plan's 30 minutes are missed by 4.8 minutes. The five model benches take 14 minutes of wall time each and the fourteen start-up runs 5 to 6 minutes each, so the spec stage cannot end much before the model benches do.

## Whole run of commit 893c955

`make signoff` in the work tree, with the bank's 6 um / 12 um switch drivers and no other run on the 8 cores, started at 2026-12-24 23:29 UTC and took 15359 s of user and system time (256.0 CPU-minutes) and 2469 s of wall time (41.1 minutes). The oscillator's spec stage took 1720 s and its faults stage 706 s, against 1693 s and 400 s in the whole run of commit 05f08de. Why the faults stage took longer was not looked into.

## CI run of commit ef9141a

`bash .ci/run` in a fresh clone of commit ef9141a, with an empty HOME and CI=true and no other run on the machine, took 15004 s of user and system time (250.1 CPU-minutes) and 2481 s of wall time (41.3 minutes) on 2026-12-25 from 00:23 UTC. The oscillator's spec stage took 1648 s and its faults stage 760 s. It ended with SIGNOFF OPEN for the oscillator, whose only open item was the listed miss joined_centre_taps, and SIGNOFF PASS for the pair, the bank and the varactor. The plan's 30 minutes are missed by 11.3 minutes. Against the CI run of commit 08c202e (34.8 minutes, 239.2 CPU-minutes) the faults stage grew by about 6 minutes, as in the whole run of commit 893c955, and why was not looked into.

## Whole run of commit 59b4f56

`make signoff` in the work tree, with the start-up boost and start-up runs of 600 ns instead of 260 ns, started at 2026-12-25 17:31 UTC and took 19099 s of user and system time (318.3 CPU-minutes) and 2751 s of wall time (45.9 minutes). No other run shared the 8 cores until its last two minutes, in which the drawn blocks' configurations ran beside five long start-up runs and three mismatch samples. The oscillator's spec stage took 2233 s and its faults stage 478 s. The start-up bench took 790 to 902 s a corner and 658 to 804 s a mismatch sample, against 354 to 436 s and 366 to 400 s in the whole run of commit 3e95832, and its eight mismatch samples took 95.4 minutes in all.

## CI run of commit 6640df7

`bash .ci/run` in a fresh clone of commit 6640df7 beside the project, with an empty HOME and CI=true and no other run on the machine, took 24563 s of user and system time (409.4 CPU-minutes) and 3407 s of wall time (56.8 minutes) on 2026-12-25 from 19:12 UTC. The oscillator's spec stage took 2932 s and its faults stage 409 s. Its benches ran 30 to 50 % longer than in the whole run of commit 59b4f56 (start-up 846 to 1065 s a corner, model 864 to 926 s, 8 start-up mismatch samples 890 to 1069 s each), and the cause was not looked into.
