# Start-up through the opening of the head filter's bypass

The start-up testbench at codes 0 and 15, run for 900 ns from the 10 ns supply ramp instead of 600 ns, so that the one-shot opens the bypass of the head's line filter inside the run. The amplitude is half the peak-to-peak differential drain voltage in 0.5 ns windows. The last column is the start-up time against the amplitude of the last 20 ns of the long run, after the bypass has opened, with the start-up row's 2 % tolerance.

The pair, bank and varactor are simulated from their extracted netlists, the other blocks as schematics.

| Corner | Code | Bypass opens (ns) | Amplitude in the 50 ns before (V) | Amplitude in the last 100 ns (V) | Change (%) | Within 2 % of the last 20 ns from (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 481 | 0.5577 | 0.5576 | -0.03 | 69.3 |
| tt | 15 | 480 | 0.5756 | 0.5754 | -0.02 | 69.4 |
| ss_cold | 0 | 544 | 0.5383 | 0.5382 | -0.02 | 127.3 |
| ss_cold | 15 | 543 | 0.5869 | 0.5869 | -0.01 | 130.2 |
| ss_hot | 0 | 528 | 0.5063 | 0.5062 | -0.01 | 150.0 |
| ss_hot | 15 | 528 | 0.5683 | 0.5682 | -0.02 | 145.9 |
| ff_cold | 0 | 443 | 0.5916 | 0.5911 | -0.08 | 59.5 |
| ff_cold | 15 | 442 | 0.5826 | 0.5822 | -0.08 | 57.2 |
| ff_hot | 0 | 451 | 0.5544 | 0.5538 | -0.09 | 50.1 |
| ff_hot | 15 | 451 | 0.5506 | 0.5501 | -0.09 | 48.8 |

## Run

Written by `tools/record_startup_long.py` from `make startup-long` (`signoff sim tools/startup_long.toml startup_long`, five corners side by side, one ngspice process each), whose last corner finished at 2026-12-25 18:36 UTC. It is kept out of CI. When this record was written, the work tree stood at commit 59b4f56 with no changes under circuits/, layout/ or benches/.
