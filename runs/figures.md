# Figures of the last whole run

Written by `tools/record_run.py` (`make record`) from the figures that each bench printed in the whole `signoff run signoff/oralo.toml` that finished at 2026-12-25 18:09 UTC, in a work tree at commit 59b4f56. The pair, bank and varactor are simulated from the netlists extracted from their layouts, and the bias, transformer and buffer from their schematics. A blank cell is a figure that the bench did not print, because the code it needs did not oscillate there.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frequency at code 0 (GHz) | 2.1870 | 2.1342 | 2.1312 | 2.2418 | 2.2419 |
| frequency at code 8 (GHz) | 2.4419 | 2.4024 | 2.3991 | 2.4826 | 2.4826 |
| frequency at code 15 (GHz) | 2.7648 | 2.7526 | 2.7496 | 2.7771 | 2.7783 |
| least output swing over codes 0, 8, 15 (share of vdd) | 1.0409 | 0.9981 | 1.0169 | 1.0321 | 1.0229 |
| peak abs Vgs or Vgd, codes 0, 8, 15 (V) | 1.2114 | 1.1245 | 1.1043 | 1.3305 | 1.3304 |
| peak abs Vgs or Vgd, codes 3, 7, 11 (V) | 1.2149 | 1.1275 | 1.1052 | 1.3337 | 1.3333 |
| supply power at code 8 (mW) | 2.9873 | 2.3980 | 2.4461 | 3.6394 | 3.7599 |
| least Vds of the head source in oscillation (V) | 0.4351 | 0.3005 | 0.2969 | 0.5616 | 0.5763 |
| Vds of the head source at the DC point, code 0 (V) | 0.384878 | 0.200966 | 0.236437 | 0.543533 | 0.586763 |
| pair block current (channels and bias divider) at the DC point, code 0 (mA) | 1.45359 | 1.32448 | 1.34086 | 1.54899 | 1.53692 |
| least vtop less the drains' common mode (V) | 0.3112 | 0.3127 | 0.3074 | 0.3073 | 0.2935 |
| vtop less the drains' top, code 7 (V) | 0.0363 | 0.0429 | 0.0510 | 0.0148 | 0.0154 |
| vtop less the drains' top, code 11 (V) | 0.0318 | 0.0372 | 0.0438 | 0.0134 | 0.0130 |
| vtop less the drains' top, code 15 (V) | 0.0251 | 0.0306 | 0.0336 | 0.0110 | 0.0092 |
| largest frequency drift over the window (MHz/ns) | 0.0214 | 0.0264 | 0.0261 | 0.0178 | 0.0146 |
| drain rise-to-fall slew ratio, code 8 | 0.9966 | 0.9456 | 1.0474 | 1.0046 | 1.1104 |
| share of a period near the drain's top, code 8 | 0.1911 | 0.1484 | 0.1677 | 0.1914 | 0.1601 |
| share of a period near the drain's bottom, code 8 | 0.2032 | 0.1836 | 0.1875 | 0.2226 | 0.2148 |
| start-up at code 0 (ns) | 69.35 | 127.28 | 150.00 | 59.54 | 50.09 |
| start-up at code 15 (ns) | 69.40 | 129.52 | 145.59 | 57.17 | 48.79 |
| supply pushing at code 8 (MHz/V) | 24.34 | 21.22 | 15.04 | 30.72 | 21.53 |
| common-mode envelope after 10 ns, share of the kick | 1.314e-23 | 5.593e-18 | 9.472e-22 | 5.75e-28 | 1.527e-29 |
| head current change when the line filter's bypass opens, codes 0 and 15 (%) | 0.306166 | 0.191261 | 0.191222 | 0.443356 | 0.305333 |
| head output noise at 1 MHz, bypass open, codes 0 and 15 (pA/rtHz) | 18.5904 | 17.0995 | 18.4467 | 18.8671 | 20.3691 |
| head output noise at 1 MHz, code 15 (pA/rtHz) | 14.8891 | 13.8472 | 14.8834 | 14.9735 | 16.12 |
| line filter's loss at 1 MHz (dB) | 37.0558 | 38.8844 | 38.4473 | 35.0793 | 33.6332 |
| least upper-resonance ratio, vtune 0.6 V | 3.0084 | 3.0127 | 2.9832 | 3.0306 | 3.0068 |
| largest upper-resonance ratio, vtune 0.6 V | 3.0267 | 3.0315 | 2.9890 | 3.0608 | 3.0266 |
| least ratio, vtune 0.1 V and 1.0 V | 3.0085 | 3.0126 | 2.9840 | 3.0295 | 3.0069 |
| largest ratio, vtune 0.1 V and 1.0 V | 3.0328 | 3.0375 | 2.9926 | 3.0698 | 3.0329 |
| tank-bench carrier at code 8 (GHz) | 2.4438 | 2.4074 | 2.4062 | 2.4804 | 2.4810 |
| largest gap between the windings' MOS shares (points) | 22.10 | 25.03 | 23.87 | 20.29 | 20.12 |
| carrier change per 10 mV of drain amplitude, code 15 (MHz) | -1.420 | -1.803 | -1.307 | -1.594 | -1.118 |
| pair's share of that change, code 15 (%) | 120.3 | 112.9 | 116.5 | 122.7 | 129.1 |
| varactor's share of that change, code 15 (%) | -15.8 | -12.3 | -15.7 | -15.4 | -20.1 |
| phase noise at 1 MHz, worst of codes 0, 8 and 15, model estimate (dBc/Hz) | -112.23 | -112.91 | -112.18 | -112.54 | -112.12 |
| 1/f^3 corner, worst of codes 0, 8 and 15, model estimate (kHz) | 220.0 | 199.4 | 178.6 | 388.7 | 295.1 |
| largest model frequency error at codes 0, 8, 15 (%) | 0.509 | 0.563 | 0.683 | 0.488 | 0.496 |
| phase noise at 1 MHz, code 8, model estimate (dBc/Hz) | -113.953 | -115.402 | -113.85 | -114.297 | -113.216 |
| 1/f^3 corner, code 8, model estimate (kHz) | 195.684 | 74.1816 | 82.0633 | 255.601 | 211.201 |
| carrier drift before the kicks, code 8 (MHz/ns) | -0.000134456 | 0.000261148 | 5.07585e-05 | -0.00025621 | -0.000248843 |
| ISF DC term at the drain, code 8 | -0.000427863 | 0.00603022 | 0.00208198 | -0.00237535 | -0.00307348 |
| ISF DC term at the gate, code 8 | 0.00496844 | 0.0095169 | 0.00892451 | 0.00665229 | -0.00119137 |
| share of the head current's noise at 1 MHz, code 8 (%) | 8.3001 | 5.90022 | 3.73271 | 13.2208 | 9.06784 |
| frequency change with head current, code 8 (MHz/mA) | -50.1803 | -38.3728 | -34.0855 | -60.4174 | -52.6415 |
| Kvco at vtune 0.6 V (MHz/V) | 100.39 | 95.83 | 89.70 | 110.49 | 106.49 |
| phase noise the bench's loop filter adds at 1 MHz (dBc/Hz) | -124.54 | -125.68 | -124.75 | -124.45 | -123.26 |

## Run times

Each run is one ngspice process on one thread, so its wall time, taken from its run folder's file times, stands for its CPU time while no more runs than cores were going (8 on this machine). The tuning run covers six codes, the startup run two codes, the pushing run three supplies, the common-mode run two codes, the tank run its block simulations, and the model run its short runs, one kick run and one set of .noise runs for each of codes 8, 0 and 15, and its block simulations.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 265 s | 268 s | 260 s | 295 s | 288 s |
| startup | 802 s | 800 s | 790 s | 902 s | 853 s |
| pushing | 148 s | 126 s | 142 s | 234 s | 279 s |
| common_mode | 63 s | 57 s | 58 s | 68 s | 57 s |
| bias | 9 s | 11 s | 8 s | 15 s | 9 s |
| tank | 38 s | 45 s | 51 s | 55 s | 62 s |
| model | 686 s | 670 s | 663 s | 714 s | 693 s |

The 8 mismatch samples of the startup bench at tt took 658 to 804 s each, 95.4 minutes in all.
