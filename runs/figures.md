# Figures of the last whole run

Written by `tools/record_run.py` (`make record`) from the figures that each bench printed in the whole `signoff run signoff/oralo.toml` that finished at 2026-12-23 22:21 UTC, in a work tree at commit 1265507. The pair, bank and varactor are simulated from the netlists extracted from their layouts, and the bias, transformer and buffer from their schematics. A blank cell is a figure that the bench did not print, because the code it needs did not oscillate there.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frequency at code 0 (GHz) | 2.1718 | 2.1179 | 2.1171 | 2.2280 | 2.2284 |
| frequency at code 8 (GHz) | 2.4458 | 2.4032 | 2.4027 | 2.4888 | 2.4895 |
| frequency at code 15 (GHz) | 2.7890 | 2.7727 | 2.7745 | 2.8013 | 2.8049 |
| least output swing over codes 0, 8, 15 (share of vdd) | 1.0437 | 1.0310 | 1.0357 | 1.0333 | 1.0247 |
| peak abs Vgs or Vgd, codes 0, 8, 15 (V) | 1.2223 | 1.2949 | 1.2676 | 1.3287 | 1.3296 |
| peak abs Vgs or Vgd, codes 3, 7, 11 (V) | 1.2757 | 1.3049 | 1.2762 | 1.3299 | 1.3297 |
| supply power at code 8 (mW) | 2.0186 | 1.6503 | 1.6786 | 2.4567 | 2.6027 |
| least Vds of the head source in oscillation (V) | 0.4425 | 0.2956 | 0.2949 | 0.5822 | 0.5961 |
| Vds of the head source at the DC point, code 0 (V) | 0.373433 | 0.164763 | 0.209592 | 0.545609 | 0.597482 |
| pair block current (channels and bias divider) at the DC point, code 0 (mA) | 1.45943 | 1.35259 | 1.38095 | 1.48369 | 1.48852 |
| least vtop less the drains' common mode (V) | 0.3011 | 0.3178 | 0.3100 | 0.2888 | 0.2747 |
| vtop less the drains' top, code 7 (V) | 0.0218 | 0.0334 | 0.0367 | 0.0041 | -0.0004 |
| vtop less the drains' top, code 15 (V) | 0.0099 | 0.0208 | 0.0171 | 0.0006 | -0.0049 |
| largest frequency drift over the window (MHz/ns) | 0.0295 | 0.0441 | 0.0360 | 0.0241 | 0.0159 |
| drain rise-to-fall slew ratio, code 8 | 0.9323 | 0.8946 | 0.9639 | 0.9283 | 1.0400 |
| share of a period near the drain's top, code 8 | 0.1972 | 0.1527 | 0.1687 | 0.2104 | 0.1680 |
| share of a period near the drain's bottom, code 8 | 0.2224 | 0.2023 | 0.2070 | 0.2340 | 0.2383 |
| start-up at code 0 (ns) | 92.78 | 62.03 | 111.93 | 17.15 | 112.53 |
| start-up at code 15 (ns) | 116.55 | 129.09 | 117.98 | 121.28 | 120.63 |
| supply pushing at code 8 (MHz/V) | 12.53 | 11.37 | 8.63 | 14.73 | 10.50 |
| common-mode envelope after 10 ns, share of the kick | 6.891e-27 | 1.725e-16 | 5.289e-25 | 2.104e-30 | 6.545e-28 |
| least upper-resonance ratio, vtune 0.6 V | 2.9540 | 2.9688 | 2.9228 | 2.9787 | 2.9374 |
| largest upper-resonance ratio, vtune 0.6 V | 2.9635 | 2.9767 | 2.9450 | 2.9854 | 2.9474 |
| least ratio, vtune 0.1 V and 1.0 V | 2.9551 | 2.9694 | 2.9243 | 2.9786 | 2.9389 |
| largest ratio, vtune 0.1 V and 1.0 V | 2.9652 | 2.9787 | 2.9470 | 2.9916 | 2.9492 |
| tank-bench carrier at code 8 (GHz) | 2.4514 | 2.4148 | 2.4147 | 2.4856 | 2.4864 |
| largest gap between the windings' MOS shares (points) | 27.62 | 31.20 | 29.57 | 25.12 | 24.16 |
| phase noise at 1 MHz, worst of codes 0, 8 and 15, model estimate (dBc/Hz) | -106.50 | -107.14 | -107.35 | -105.84 | -105.83 |
| 1/f^3 corner, worst of codes 0, 8 and 15, model estimate (kHz) | 304.5 | 218.8 | 234.9 | 305.2 | 316.7 |
| largest model frequency error at codes 0, 8, 15 (%) | 0.747 | 0.794 | 0.853 | 0.611 | 0.636 |
| phase noise at 1 MHz, code 8, model estimate (dBc/Hz) | -110.027 | -112.429 | -111.829 | -108.58 | -108.263 |
| 1/f^3 corner, code 8, model estimate (kHz) | 171.119 | 166.372 | 150.953 | 174.623 | 169.975 |
| carrier drift before the kicks, code 8 (MHz/ns) | 0.000382808 | 0.000833896 | 0.000518635 | 0.000386913 | 0.000183341 |
| ISF DC term at the drain, code 8 | 0.000185819 | 0.00667882 | 0.00426651 | -0.00193755 | -0.00274376 |
| ISF DC term at the gate, code 8 | -0.0117464 | -0.0098988 | -0.00638823 | -0.00763873 | -0.0103558 |
| share of the head current's noise at 1 MHz, code 8 (%) | 65.8755 | 58.76 | 49.5041 | 73.3574 | 66.306 |
| frequency change with head current, code 8 (MHz/mA) | -48.1244 | -35.9661 | -33.3119 | -61.3447 | -56.5263 |
| Kvco at vtune 0.6 V (MHz/V) | 105.84 | 98.09 | 92.69 | 121.69 | 115.92 |
| phase noise the bench's loop filter adds at 1 MHz (dBc/Hz) | -120.11 | -121.51 | -120.50 | -119.64 | -118.56 |

## Run times

Each run is one ngspice process on one thread, so its wall time, taken from its run folder's file times, stands for its CPU time while no more runs than cores were going (8 on this machine). The tuning run covers six codes, the startup run two codes, the pushing run three supplies, the common-mode run two codes, the tank run its block simulations, and the model run its short runs, one kick run and one set of .noise runs for each of codes 8, 0 and 15, and its block simulations.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 379 s | 373 s | 377 s | 328 s | 310 s |
| startup | 414 s | 395 s | 407 s | 464 s | 423 s |
| pushing | 161 s | 156 s | 153 s | 169 s | 159 s |
| common_mode | 27 s | 28 s | 28 s | 29 s | 24 s |
| tank | 65 s | 76 s | 63 s | 67 s | 68 s |
| model | 553 s | 772 s | 545 s | 728 s | 583 s |

The 8 mismatch samples of the startup bench at tt took 410 to 434 s each, 56.3 minutes in all.
