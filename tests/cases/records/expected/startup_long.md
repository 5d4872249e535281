# Start-up through the opening of the head filter's bypass

The start-up testbench at codes 0 and 15, run for 900 ns from the 10 ns supply ramp instead of 600 ns, so that the one-shot opens the bypass of the head's line filter inside the run. The amplitude is half the peak-to-peak differential drain voltage in 0.5 ns windows. The last column is the start-up time against the amplitude of the last 20 ns of the long run, after the bypass has opened, with the start-up row's 2 % tolerance.

The pair, bank and varactor are simulated from their extracted netlists, the other blocks as schematics.

| Corner | Code | Bypass opens (ns) | Amplitude in the 50 ns before (V) | Amplitude in the last 100 ns (V) | Change (%) | Within 2 % of the last 20 ns from (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 413 | 0.5881 | 0.5870 | -0.18 | 121.8 |
| tt | 15 | 412 | 0.6032 | 0.6087 | +0.92 | 118.4 |
| ss_cold | 0 | not measured | not measured | not measured | not measured | not measured |
| ss_cold | 15 | 498 | 0.5501 | 0.5443 | -1.05 | 161.1 |
| ss_hot | 0 | not measured | not measured | not measured | not measured | not measured |
| ss_hot | 15 | 455 | 0.5801 | not measured | not measured | not measured |
| ff_cold | 0 | not measured | not measured | not measured | not measured | not measured |
| ff_cold | 15 | not measured | not measured | not measured | not measured | not measured |
| ff_hot | 0 | not measured | not measured | not measured | not measured | not measured |
| ff_hot | 15 | not measured | not measured | not measured | not measured | not measured |

No figures were read for ff_cold, ff_hot; their runs' logs say why.

## Run

Written by `tools/record_startup_long.py` from `make startup-long` (`signoff sim tools/startup_long.toml startup_long`, five corners side by side, one ngspice process each), whose last corner finished at 2026-12-23 04:26 UTC. It is kept out of CI. The state of the work tree could not be read when this record was written.
