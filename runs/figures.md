# Figures of the last whole run

Written by `tools/record_run.py` (`make record`) from the figures that each bench printed in the whole `signoff run signoff/oralo.toml` that finished at 2026-12-23 12:48 UTC. Every figure is from the schematic. A blank cell is a figure that the bench did not print, because the code it needs did not oscillate there.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frequency at code 0 (GHz) | 2.1721 | 2.1156 | 2.1142 | 2.2312 | 2.2313 |
| frequency at code 8 (GHz) | 2.4484 | 2.3975 | 2.3967 | 2.4993 | 2.5000 |
| frequency at code 15 (GHz) | 2.7770 | 2.7447 | 2.7455 | 2.8051 | 2.8086 |
| least output swing over codes 0, 8, 15 (share of vdd) | 1.0391 | 0.9057 | 0.9881 | 1.0313 | 1.0238 |
| peak abs Vgs or Vgd, codes 0, 8, 15 (V) | 1.3283 | 1.2543 | 1.2353 | 1.4212 | 1.3929 |
| peak abs Vgs or Vgd, codes 3, 7, 11 (V) | 1.3290 | 1.2723 | 1.2603 | 1.4208 | 1.3928 |
| supply power at code 8 (mW) | 1.9951 | 1.5582 | 1.6221 | 2.4078 | 2.5018 |
| least Vds of the head source in oscillation (V) | 0.4438 | 0.3098 | 0.3036 | 0.5757 | 0.5878 |
| Vds of the head source at the DC point, code 0 (V) | 0.373799 | 0.167483 | 0.208605 | 0.542785 | 0.593171 |
| NMOS pair current at the DC point, code 0 (mA) | 1.42392 | 1.29412 | 1.35747 | 1.47913 | 1.49721 |
| least vtop less the drains' common mode (V) | 0.3008 | 0.3139 | 0.3079 | 0.2910 | 0.2778 |
| largest frequency drift over the window (MHz/ns) | 0.0290 | 0.0360 | 0.0332 | 0.0251 | 0.0188 |
| drain rise-to-fall slew ratio, code 8 | 0.9296 | 0.9466 | 1.0009 | 0.8961 | 1.0231 |
| share of a period near the drain's top, code 8 | 0.1887 | 0.1501 | 0.1599 | 0.2175 | 0.1682 |
| share of a period near the drain's bottom, code 8 | 0.2187 | 0.1915 | 0.2036 | 0.2233 | 0.2148 |
| drain impedance phase at 3f0, code 8 (deg) | -21.09 | -32.83 | -30.56 | -11.92 | -13.01 |
| drain impedance at 3f0, code 8 (ohm) | 383.9 | 387.4 | 355.6 | 398.5 | 388.3 |
| start-up at code 0 (ns) | 34.70 | 123.94 | 107.38 | 38.77 | 40.09 |
| start-up at code 15 (ns) | 40.83 | 45.52 | 44.36 | 39.53 | 38.74 |
| supply pushing at code 8 (MHz/V) | 10.84 | 8.21 | 6.09 | 17.14 | 11.12 |
| common-mode envelope after 10 ns, share of the kick | 4.908e-17 | 2.761e-27 | 2.539e-26 | 7.817e-21 | 4.365e-17 |
| least upper-resonance ratio, vtune 0.6 V | 2.9902 | 2.9931 | 2.9576 | 3.0187 | 2.9844 |
| largest upper-resonance ratio, vtune 0.6 V | 3.0086 | 3.0103 | 2.9607 | 3.0547 | 3.0039 |
| least ratio, vtune 0.1 V and 1.0 V | 2.9908 | 2.9935 | 2.9592 | 3.0179 | 2.9852 |
| largest ratio, vtune 0.1 V and 1.0 V | 3.0144 | 3.0158 | 2.9623 | 3.0644 | 3.0099 |
| tank-bench carrier at code 8 (GHz) | 2.4502 | 2.4056 | 2.4056 | 2.4924 | 2.4932 |
| largest gap between the windings' MOS shares (points) | 26.33 | 29.34 | 26.99 | 24.71 | 22.98 |

## Run times

Each run is one ngspice process on one thread, so its wall time, taken from its run folder's file times, stands for its CPU time while no more runs than cores were going (8 on this machine). The tuning run covers six codes, the startup run two codes, the pushing run three supplies, the common-mode run two codes, and the tank run its block simulations.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 281 s | 276 s | 277 s | 209 s | 222 s |
| startup | 351 s | 337 s | 346 s | 378 s | 345 s |
| pushing | 133 s | 132 s | 113 s | 130 s | 106 s |
| common_mode | 15 s | 14 s | 15 s | 15 s | 15 s |
| tank | 51 s | 42 s | 46 s | 44 s | 38 s |

The 8 mismatch samples of the startup bench at tt took 309 to 348 s each, 43.3 minutes in all.
