# Figures of the last whole run

Written by `tools/record_run.py` (`make record`) from the figures that each bench printed in the whole `signoff run signoff/oralo.toml` that finished at 2026-12-23 06:31 UTC. Every figure is from the schematic. A blank cell is a figure that the bench did not print, because the code it needs did not oscillate there.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frequency at code 0 (GHz) | 2.1728 |  | 2.1189 | 2.2283 | 2.2285 |
| frequency at code 8 (GHz) | 2.4427 |  | 2.3969 | 2.4884 | 2.4891 |
| frequency at code 15 (GHz) | 2.7597 | 2.7349 | 2.7349 | 2.7815 | 2.7839 |
| least output swing over codes 0, 8, 15 (share of vdd) | 1.0428 |  | 1.0229 | 1.0350 | 1.0281 |
| peak abs Vgs or Vgd, codes 0, 8, 15 (V) | 1.3701 |  | 1.3545 | 1.3814 | 1.3482 |
| peak abs Vgs or Vgd, codes 3, 7, 11 (V) | 1.3491 |  | 1.2693 | 1.4163 | 1.3876 |
| supply power at code 8 (mW) | 1.9826 |  | 1.6310 | 2.3715 | 2.4500 |
| least Vds of the head source (V) | 0.3748 |  | 0.2356 | 0.4973 | 0.4986 |
| drain impedance phase at 3f0, code 8 (deg) | -20.34 |  | -32.92 | -9.42 | -10.40 |
| drain impedance at 3f0, code 8 (ohm) | 403.0 |  | 386.6 | 420.6 | 409.3 |
| start-up at code 0 (ns) | 38.83 |  | 97.33 | 41.60 | 42.91 |
| start-up at code 15 (ns) | 67.77 | 54.27 | 64.21 | 53.22 | 70.02 |
| supply pushing at code 8 (MHz/V) | 17.56 |  | 13.22 | 20.93 | 15.14 |
| least upper-resonance ratio, vtune 0.6 V | 3.0352 | 2.9985 | 2.9737 | 3.1179 | 3.0769 |
| largest upper-resonance ratio, vtune 0.6 V | 3.0719 | 3.0128 | 2.9753 | 3.2014 | 3.1362 |
| least ratio, vtune 0.1 V and 1.0 V | 3.0349 | 2.9990 | 2.9752 | 3.1143 | 3.0756 |
| largest ratio, vtune 0.1 V and 1.0 V | 3.0797 | 3.0179 | 2.9779 | 3.2181 | 3.1472 |
| tank-bench carrier at code 8 (GHz) | 2.4573 | 2.4098 | 2.4100 | 2.5034 | 2.5040 |

## Run times

Each run is one ngspice process on one thread, so its wall time, taken from its run folder's file times, stands for its CPU time while no more runs than cores were going (8 on this machine). The tuning run covers six codes, the startup run two codes, the pushing run three supplies, and the tank run its block simulations.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 289 s | 227 s | 269 s | 260 s | 257 s |
| startup | 179 s | 154 s | 174 s | 212 s | 197 s |
| pushing | 125 s | 109 s | 124 s | 125 s | 126 s |
| tank | 23 s | 23 s | 24 s | 23 s | 22 s |

The 8 mismatch samples of the startup bench at tt took 181 to 204 s each, 25.8 minutes in all.
