# Figures of the last whole run

Written by `tools/record_run.py` (`make record`) from the figures that each bench printed in the whole `signoff run signoff/oralo.toml` that finished at 2026-12-25 10:07 UTC, in a work tree at commit 3e95832. The pair, bank and varactor are simulated from the netlists extracted from their layouts, and the bias, transformer and buffer from their schematics. A blank cell is a figure that the bench did not print, because the code it needs did not oscillate there.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frequency at code 0 (GHz) | 2.1870 | 2.1342 | 2.1311 | 2.2418 | 2.2419 |
| frequency at code 8 (GHz) | 2.4419 | 2.4024 | 2.3991 | 2.4826 | 2.4826 |
| frequency at code 15 (GHz) | 2.7648 | 2.7526 | 2.7496 | 2.7771 | 2.7782 |
| least output swing over codes 0, 8, 15 (share of vdd) | 1.0409 | 0.9981 | 1.0170 | 1.0322 | 1.0230 |
| peak abs Vgs or Vgd, codes 0, 8, 15 (V) | 1.2114 | 1.1245 | 1.1045 | 1.3305 | 1.3304 |
| peak abs Vgs or Vgd, codes 3, 7, 11 (V) | 1.2149 | 1.1275 | 1.1055 | 1.3337 | 1.3333 |
| supply power at code 8 (mW) | 2.9873 | 2.3980 | 2.4465 | 3.6394 | 3.7591 |
| least Vds of the head source in oscillation (V) | 0.4350 | 0.3005 | 0.2968 | 0.5616 | 0.5761 |
| Vds of the head source at the DC point, code 0 (V) | 0.384876 | 0.200965 | 0.236387 | 0.543533 | 0.586693 |
| pair block current (channels and bias divider) at the DC point, code 0 (mA) | 1.45361 | 1.32449 | 1.34125 | 1.54898 | 1.53754 |
| least vtop less the drains' common mode (V) | 0.3112 | 0.3127 | 0.3075 | 0.3073 | 0.2935 |
| vtop less the drains' top, code 7 (V) | 0.0363 | 0.0429 | 0.0510 | 0.0148 | 0.0154 |
| vtop less the drains' top, code 11 (V) | 0.0318 | 0.0372 | 0.0437 | 0.0134 | 0.0129 |
| vtop less the drains' top, code 15 (V) | 0.0251 | 0.0306 | 0.0336 | 0.0110 | 0.0092 |
| largest frequency drift over the window (MHz/ns) | 0.0214 | 0.0264 | 0.0261 | 0.0178 | 0.0146 |
| drain rise-to-fall slew ratio, code 8 | 0.9966 | 0.9456 | 1.0473 | 1.0045 | 1.1104 |
| share of a period near the drain's top, code 8 | 0.1911 | 0.1484 | 0.1677 | 0.1914 | 0.1601 |
| share of a period near the drain's bottom, code 8 | 0.2032 | 0.1836 | 0.1875 | 0.2226 | 0.2148 |
| start-up at code 0 (ns) | 74.20 | 144.30 | 188.38 | 130.14 | 82.69 |
| start-up at code 15 (ns) | 74.36 | 141.39 | 179.40 | 125.78 | 75.48 |
| supply pushing at code 8 (MHz/V) | 24.34 | 21.22 | 15.05 | 30.71 | 21.53 |
| common-mode envelope after 10 ns, share of the kick | 2.377e-23 | 5.908e-18 | 1.06e-21 | 1.736e-27 | 4.408e-29 |
| head current change when the line filter's bypass opens, codes 0 and 15 (%) | 0.304511 | 0.19072 | 0.160681 | 0.443497 | 0.290448 |
| head output noise at 1 MHz, bypass open, codes 0 and 15 (pA/rtHz) | 18.5918 | 17.1002 | 18.4492 | 18.8693 | 20.3741 |
| head output noise at 1 MHz, code 15 (pA/rtHz) | 14.8899 | 13.8477 | 14.8854 | 14.9747 | 16.1234 |
| line filter's loss at 1 MHz (dB) | 37.0453 | 38.875 | 38.4367 | 35.0687 | 33.622 |
| least upper-resonance ratio, vtune 0.6 V | 3.0084 | 3.0127 | 2.9832 | 3.0306 | 3.0068 |
| largest upper-resonance ratio, vtune 0.6 V | 3.0267 | 3.0315 | 2.9890 | 3.0608 | 3.0266 |
| least ratio, vtune 0.1 V and 1.0 V | 3.0085 | 3.0126 | 2.9840 | 3.0295 | 3.0069 |
| largest ratio, vtune 0.1 V and 1.0 V | 3.0328 | 3.0375 | 2.9926 | 3.0698 | 3.0329 |
| tank-bench carrier at code 8 (GHz) | 2.4438 | 2.4074 | 2.4062 | 2.4804 | 2.4810 |
| largest gap between the windings' MOS shares (points) | 22.10 | 25.03 | 23.87 | 20.29 | 20.12 |
| carrier change per 10 mV of drain amplitude, code 15 (MHz) | -1.420 | -1.803 | -1.307 | -1.594 | -1.118 |
| pair's share of that change, code 15 (%) | 120.3 | 112.9 | 116.5 | 122.7 | 129.1 |
| varactor's share of that change, code 15 (%) | -15.8 | -12.3 | -15.7 | -15.4 | -20.1 |
| phase noise at 1 MHz, worst of codes 0, 8 and 15, model estimate (dBc/Hz) | -112.23 | -112.91 | -112.18 | -112.53 | -112.09 |
| 1/f^3 corner, worst of codes 0, 8 and 15, model estimate (kHz) | 219.5 | 199.5 | 178.6 | 388.6 | 295.7 |
| largest model frequency error at codes 0, 8, 15 (%) | 0.509 | 0.563 | 0.683 | 0.488 | 0.496 |
| phase noise at 1 MHz, code 8, model estimate (dBc/Hz) | -113.952 | -115.402 | -113.85 | -114.295 | -113.243 |
| 1/f^3 corner, code 8, model estimate (kHz) | 195.642 | 74.2238 | 82.2319 | 255.551 | 206.284 |
| carrier drift before the kicks, code 8 (MHz/ns) | -0.000141407 | 0.000261007 | 3.89488e-05 | -0.000250721 | 5.45455e-05 |
| ISF DC term at the drain, code 8 | -0.000422851 | 0.0060315 | 0.00206374 | -0.00239934 | -0.00244309 |
| ISF DC term at the gate, code 8 | 0.0049272 | 0.00951459 | 0.00834185 | 0.00663043 | -0.00128862 |
| share of the head current's noise at 1 MHz, code 8 (%) | 8.29876 | 5.90071 | 3.73438 | 13.2168 | 9.138 |
| frequency change with head current, code 8 (MHz/mA) | -50.1805 | -38.3731 | -34.0855 | -60.4163 | -52.668 |
| Kvco at vtune 0.6 V (MHz/V) | 100.28 | 95.82 | 89.70 | 110.58 | 106.58 |
| phase noise the bench's loop filter adds at 1 MHz (dBc/Hz) | -124.55 | -125.68 | -124.75 | -124.44 | -123.25 |

## Run times

Each run is one ngspice process on one thread, so its wall time, taken from its run folder's file times, stands for its CPU time while no more runs than cores were going (8 on this machine). The tuning run covers six codes, the startup run two codes, the pushing run three supplies, the common-mode run two codes, the tank run its block simulations, and the model run its short runs, one kick run and one set of .noise runs for each of codes 8, 0 and 15, and its block simulations.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 351 s | 368 s | 391 s | 552 s | 534 s |
| startup | 369 s | 383 s | 354 s | 436 s | 400 s |
| pushing | 187 s | 183 s | 217 s | 193 s | 190 s |
| common_mode | 80 s | 66 s | 57 s | 79 s | 75 s |
| bias | 11 s | 15 s | 12 s | 10 s | 5 s |
| tank | 58 s | 63 s | 76 s | 76 s | 83 s |
| model | 782 s | 773 s | 762 s | 777 s | 765 s |

The 8 mismatch samples of the startup bench at tt took 366 to 400 s each, 51.1 minutes in all.
