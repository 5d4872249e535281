# Figures of the last whole run

Written by `tools/record_run.py` (`make record`) from the figures that each bench printed in the whole `signoff run signoff/oralo.toml` that finished at 2026-12-24 17:43 UTC, in a work tree at commit 05f08de. The pair, bank and varactor are simulated from the netlists extracted from their layouts, and the bias, transformer and buffer from their schematics. A blank cell is a figure that the bench did not print, because the code it needs did not oscillate there.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frequency at code 0 (GHz) | 2.1868 | 2.1340 | 2.1311 | 2.2415 | 2.2418 |
| frequency at code 8 (GHz) | 2.4430 | 2.4035 | 2.4002 | 2.4835 | 2.4837 |
| frequency at code 15 (GHz) | 2.7666 | 2.7545 | 2.7515 | 2.7787 | 2.7800 |
| least output swing over codes 0, 8, 15 (share of vdd) | 1.0410 | 1.0004 | 1.0173 | 1.0322 | 1.0230 |
| peak abs Vgs or Vgd, codes 0, 8, 15 (V) | 1.2112 | 1.1275 | 1.1068 | 1.3302 | 1.3304 |
| peak abs Vgs or Vgd, codes 3, 7, 11 (V) | 1.2141 | 1.1310 | 1.1081 | 1.3329 | 1.3326 |
| supply power at code 8 (mW) | 2.9919 | 2.4044 | 2.4505 | 3.6450 | 3.7618 |
| least Vds of the head source in oscillation (V) | 0.4340 | 0.2997 | 0.2962 | 0.5602 | 0.5752 |
| Vds of the head source at the DC point, code 0 (V) | 0.384621 | 0.20083 | 0.236256 | 0.543179 | 0.586433 |
| pair block current (channels and bias divider) at the DC point, code 0 (mA) | 1.45579 | 1.32566 | 1.34223 | 1.55237 | 1.53974 |
| least vtop less the drains' common mode (V) | 0.3117 | 0.3133 | 0.3080 | 0.3079 | 0.2939 |
| vtop less the drains' top, code 7 (V) | 0.0356 | 0.0423 | 0.0504 | 0.0143 | 0.0149 |
| vtop less the drains' top, code 11 (V) | 0.0312 | 0.0364 | 0.0430 | 0.0129 | 0.0124 |
| vtop less the drains' top, code 15 (V) | 0.0247 | 0.0297 | 0.0331 | 0.0107 | 0.0089 |
| largest frequency drift over the window (MHz/ns) | 0.0215 | 0.0265 | 0.0264 | 0.0181 | 0.0149 |
| drain rise-to-fall slew ratio, code 8 | 0.9980 | 0.9511 | 1.0530 | 1.0027 | 1.1076 |
| share of a period near the drain's top, code 8 | 0.1906 | 0.1484 | 0.1640 | 0.1914 | 0.1601 |
| share of a period near the drain's bottom, code 8 | 0.2053 | 0.1836 | 0.1871 | 0.2226 | 0.2148 |
| start-up at code 0 (ns) | 115.93 | 150.05 | 78.25 | 113.50 | 113.82 |
| start-up at code 15 (ns) | 111.97 | 111.75 | 76.97 | 111.21 | 110.32 |
| supply pushing at code 8 (MHz/V) | 24.32 | 21.28 | 15.07 | 30.66 | 21.44 |
| common-mode envelope after 10 ns, share of the kick | 1.94e-23 | 7.724e-18 | 1.695e-21 | 1.544e-27 | 3.335e-29 |
| head current change when the line filter's bypass opens, codes 0 and 15 (%) | 0.153151 | 0.0952968 | 0.0800791 | 0.223554 | 0.146297 |
| head output noise at 1 MHz, bypass open, codes 0 and 15 (pA/rtHz) | 22.4043 | 19.0732 | 20.7766 | 24.6376 | 27.457 |
| head output noise at 1 MHz, code 15 (pA/rtHz) | 16.9501 | 15.0125 | 16.2901 | 18.1289 | 20.0249 |
| line filter's loss at 1 MHz (dB) | 27.4469 | 30.738 | 28.8702 | 25.2957 | 23.2453 |
| least upper-resonance ratio, vtune 0.6 V | 3.0084 | 3.0127 | 2.9832 | 3.0306 | 3.0068 |
| largest upper-resonance ratio, vtune 0.6 V | 3.0268 | 3.0316 | 2.9890 | 3.0609 | 3.0267 |
| least ratio, vtune 0.1 V and 1.0 V | 3.0085 | 3.0126 | 2.9841 | 3.0295 | 3.0069 |
| largest ratio, vtune 0.1 V and 1.0 V | 3.0329 | 3.0377 | 2.9926 | 3.0700 | 3.0330 |
| tank-bench carrier at code 8 (GHz) | 2.4450 | 2.4086 | 2.4074 | 2.4816 | 2.4822 |
| largest gap between the windings' MOS shares (points) | 22.16 | 25.09 | 23.94 | 20.34 | 20.17 |
| carrier change per 10 mV of drain amplitude, code 15 (MHz) | -1.424 | -1.807 | -1.311 | -1.597 | -1.120 |
| pair's share of that change, code 15 (%) | 120.3 | 112.9 | 116.5 | 122.7 | 129.1 |
| varactor's share of that change, code 15 (%) | -15.8 | -12.3 | -15.7 | -15.4 | -20.1 |
| phase noise at 1 MHz, worst of codes 0, 8 and 15, model estimate (dBc/Hz) | -112.63 | -113.13 | -111.99 | -112.82 | -111.80 |
| 1/f^3 corner, worst of codes 0, 8 and 15, model estimate (kHz) | 176.5 | 126.4 | 141.0 | 339.4 | 247.2 |
| largest model frequency error at codes 0, 8, 15 (%) | 0.513 | 0.566 | 0.685 | 0.479 | 0.500 |
| phase noise at 1 MHz, code 8, model estimate (dBc/Hz) | -113.928 | -115.246 | -113.97 | -113.935 | -112.926 |
| 1/f^3 corner, code 8, model estimate (kHz) | 140.302 | 69.3743 | 32.8734 | 193.51 | 158.739 |
| carrier drift before the kicks, code 8 (MHz/ns) | -7.18918e-05 | -0.000128205 | 0.000237303 | -1.00481e-05 | 5.1252e-05 |
| ISF DC term at the drain, code 8 | 7.82805e-05 | 0.00462694 | 0.00263886 | -0.00220062 | -0.00268345 |
| ISF DC term at the gate, code 8 | 0.00571016 | 0.0127966 | 0.00544746 | 0.00551043 | -0.00212917 |
| share of the head current's noise at 1 MHz, code 8 (%) | 11.1684 | 6.99814 | 4.7208 | 18.7292 | 13.8453 |
| frequency change with head current, code 8 (MHz/mA) | -50.2052 | -38.5931 | -33.9218 | -60.2248 | -52.5369 |
| Kvco at vtune 0.6 V (MHz/V) | 100.27 | 95.71 | 89.66 | 110.54 | 106.65 |
| phase noise the bench's loop filter adds at 1 MHz (dBc/Hz) | -120.58 | -121.73 | -120.79 | -120.48 | -119.28 |

## Run times

Each run is one ngspice process on one thread, so its wall time, taken from its run folder's file times, stands for its CPU time while no more runs than cores were going (8 on this machine). The tuning run covers six codes, the startup run two codes, the pushing run three supplies, the common-mode run two codes, the tank run its block simulations, and the model run its short runs, one kick run and one set of .noise runs for each of codes 8, 0 and 15, and its block simulations.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 279 s | 282 s | 289 s | 529 s | 537 s |
| startup | 324 s | 325 s | 314 s | 372 s | 344 s |
| pushing | 158 s | 158 s | 181 s | 175 s | 162 s |
| common_mode | 72 s | 63 s | 85 s | 87 s | 67 s |
| bias | 11 s | 11 s | 9 s | 9 s | 7 s |
| tank | 45 s | 57 s | 56 s | 72 s | 89 s |
| model | 859 s | 817 s | 844 s | 847 s | 833 s |

The 8 mismatch samples of the startup bench at tt took 303 to 338 s each, 43.2 minutes in all.
