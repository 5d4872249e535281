# Start-up through the opening of the head filter's bypass

The start-up testbench at code 15, run for 900 ns from the 10 ns supply ramp instead of 260 ns, so that the one-shot opens the bypass of the head's line filter inside the run. The amplitude is half the peak-to-peak differential drain voltage in 0.5 ns windows. The last column is the start-up time against the amplitude of the last 20 ns of the long run, after the bypass has opened, with the start-up row's 2 % tolerance.

The pair, bank and varactor are simulated from their extracted netlists, the other blocks as schematics.

| Corner | Bypass opens (ns) | Amplitude in the 50 ns before (V) | Amplitude in the last 100 ns (V) | Change (%) | Within 2 % of the last 20 ns from (ns) |
|---|---|---|---|---|---|
| tt | 460 | 0.5764 | 0.5761 | -0.05 | 113.4 |
| ss_cold | 509 | 0.5877 | 0.5876 | -0.01 | 117.6 |
| ss_hot | 499 | 0.5691 | 0.5690 | -0.03 | 77.0 |
| ff_cold | 428 | 0.5835 | 0.5827 | -0.15 | 114.1 |
| ff_hot | 436 | 0.5516 | 0.5507 | -0.16 | 113.9 |

## Run

Written by `tools/record_startup_long.py` from `make startup-long` (`signoff sim tools/startup_long.toml startup_long`, five corners side by side, one ngspice process each), whose last corner finished at 2026-12-24 18:24 UTC. It is kept out of CI. When this record was written, the work tree stood at commit 05f08de with no changes under circuits/, layout/ or benches/.
