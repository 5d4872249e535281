# Figures of the last whole run

Written by `tools/record_run.py` (`make record`) from the figures that each bench printed in the whole `signoff run signoff/oralo.toml` that finished at 2026-12-24 23:58 UTC, in a work tree at commit 893c955. The pair, bank and varactor are simulated from the netlists extracted from their layouts, and the bias, transformer and buffer from their schematics. A blank cell is a figure that the bench did not print, because the code it needs did not oscillate there.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frequency at code 0 (GHz) | 2.1868 | 2.1341 | 2.1311 | 2.2416 | 2.2418 |
| frequency at code 8 (GHz) | 2.4418 | 2.4023 | 2.3990 | 2.4823 | 2.4825 |
| frequency at code 15 (GHz) | 2.7646 | 2.7524 | 2.7494 | 2.7768 | 2.7781 |
| least output swing over codes 0, 8, 15 (share of vdd) | 1.0410 | 1.0001 | 1.0173 | 1.0323 | 1.0230 |
| peak abs Vgs or Vgd, codes 0, 8, 15 (V) | 1.2114 | 1.1266 | 1.1059 | 1.3305 | 1.3304 |
| peak abs Vgs or Vgd, codes 3, 7, 11 (V) | 1.2149 | 1.1308 | 1.1079 | 1.3338 | 1.3333 |
| supply power at code 8 (mW) | 2.9919 | 2.4039 | 2.4502 | 3.6450 | 3.7622 |
| least Vds of the head source in oscillation (V) | 0.4342 | 0.2998 | 0.2962 | 0.5605 | 0.5755 |
| Vds of the head source at the DC point, code 0 (V) | 0.384621 | 0.20083 | 0.236256 | 0.543179 | 0.586433 |
| pair block current (channels and bias divider) at the DC point, code 0 (mA) | 1.45579 | 1.32566 | 1.34223 | 1.55237 | 1.53974 |
| least vtop less the drains' common mode (V) | 0.3116 | 0.3133 | 0.3079 | 0.3077 | 0.2938 |
| vtop less the drains' top, code 7 (V) | 0.0361 | 0.0428 | 0.0509 | 0.0145 | 0.0152 |
| vtop less the drains' top, code 11 (V) | 0.0317 | 0.0372 | 0.0437 | 0.0131 | 0.0128 |
| vtop less the drains' top, code 15 (V) | 0.0249 | 0.0305 | 0.0335 | 0.0108 | 0.0091 |
| largest frequency drift over the window (MHz/ns) | 0.0213 | 0.0264 | 0.0261 | 0.0181 | 0.0145 |
| drain rise-to-fall slew ratio, code 8 | 0.9963 | 0.9443 | 1.0467 | 1.0048 | 1.1105 |
| share of a period near the drain's top, code 8 | 0.1914 | 0.1484 | 0.1674 | 0.1915 | 0.1601 |
| share of a period near the drain's bottom, code 8 | 0.2040 | 0.1838 | 0.1875 | 0.2226 | 0.2148 |
| start-up at code 0 (ns) | 115.93 | 150.05 | 78.25 | 113.05 | 113.82 |
| start-up at code 15 (ns) | 110.94 | 111.42 | 76.99 | 111.63 | 110.38 |
| supply pushing at code 8 (MHz/V) | 24.33 | 21.30 | 15.07 | 30.68 | 21.44 |
| common-mode envelope after 10 ns, share of the kick | 2.61e-23 | 5.121e-18 | 9.805e-22 | 1.319e-27 | 3.474e-29 |
| head current change when the line filter's bypass opens, codes 0 and 15 (%) | 0.153149 | 0.095301 | 0.0800734 | 0.223552 | 0.146299 |
| head output noise at 1 MHz, bypass open, codes 0 and 15 (pA/rtHz) | 22.4043 | 19.0732 | 20.7766 | 24.6376 | 27.457 |
| head output noise at 1 MHz, code 15 (pA/rtHz) | 16.9501 | 15.0125 | 16.2901 | 18.1289 | 20.0249 |
| line filter's loss at 1 MHz (dB) | 27.4469 | 30.738 | 28.8702 | 25.2957 | 23.2453 |
| least upper-resonance ratio, vtune 0.6 V | 3.0084 | 3.0127 | 2.9832 | 3.0306 | 3.0068 |
| largest upper-resonance ratio, vtune 0.6 V | 3.0267 | 3.0315 | 2.9890 | 3.0608 | 3.0266 |
| least ratio, vtune 0.1 V and 1.0 V | 3.0085 | 3.0126 | 2.9840 | 3.0295 | 3.0069 |
| largest ratio, vtune 0.1 V and 1.0 V | 3.0328 | 3.0375 | 2.9926 | 3.0698 | 3.0329 |
| tank-bench carrier at code 8 (GHz) | 2.4438 | 2.4074 | 2.4062 | 2.4804 | 2.4810 |
| largest gap between the windings' MOS shares (points) | 22.10 | 25.03 | 23.87 | 20.29 | 20.12 |
| carrier change per 10 mV of drain amplitude, code 15 (MHz) | -1.420 | -1.803 | -1.307 | -1.594 | -1.118 |
| pair's share of that change, code 15 (%) | 120.3 | 112.9 | 116.5 | 122.7 | 129.1 |
| varactor's share of that change, code 15 (%) | -15.8 | -12.3 | -15.7 | -15.4 | -20.1 |
| phase noise at 1 MHz, worst of codes 0, 8 and 15, model estimate (dBc/Hz) | -112.02 | -112.78 | -112.08 | -112.10 | -111.72 |
| 1/f^3 corner, worst of codes 0, 8 and 15, model estimate (kHz) | 177.1 | 164.0 | 145.8 | 336.8 | 248.6 |
| largest model frequency error at codes 0, 8, 15 (%) | 0.512 | 0.564 | 0.684 | 0.480 | 0.500 |
| phase noise at 1 MHz, code 8, model estimate (dBc/Hz) | -113.826 | -115.332 | -113.805 | -114.048 | -113.006 |
| 1/f^3 corner, code 8, model estimate (kHz) | 159.547 | 36.7355 | 58.2618 | 170.812 | 136.635 |
| carrier drift before the kicks, code 8 (MHz/ns) | -3.32469e-05 | 0.000195007 | 7.06475e-05 | -0.000251506 | -0.000109155 |
| ISF DC term at the drain, code 8 | -0.000315904 | 0.00596571 | 0.00207269 | -0.0014776 | -0.00183388 |
| ISF DC term at the gate, code 8 | 0.00504434 | 0.0121521 | 0.00887619 | 0.00678345 | -0.0012807 |
| share of the head current's noise at 1 MHz, code 8 (%) | 10.8413 | 7.06362 | 4.52381 | 19.143 | 14.0693 |
| frequency change with head current, code 8 (MHz/mA) | -50.0477 | -38.3916 | -33.8418 | -60.0985 | -52.4754 |
| Kvco at vtune 0.6 V (MHz/V) | 100.31 | 95.65 | 89.59 | 110.46 | 106.53 |
| phase noise the bench's loop filter adds at 1 MHz (dBc/Hz) | -120.58 | -121.73 | -120.79 | -120.48 | -119.29 |

## Run times

Each run is one ngspice process on one thread, so its wall time, taken from its run folder's file times, stands for its CPU time while no more runs than cores were going (8 on this machine). The tuning run covers six codes, the startup run two codes, the pushing run three supplies, the common-mode run two codes, the tank run its block simulations, and the model run its short runs, one kick run and one set of .noise runs for each of codes 8, 0 and 15, and its block simulations.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 313 s | 327 s | 329 s | 573 s | 588 s |
| startup | 317 s | 305 s | 306 s | 368 s | 322 s |
| pushing | 167 s | 157 s | 152 s | 162 s | 163 s |
| common_mode | 73 s | 78 s | 83 s | 93 s | 73 s |
| bias | 10 s | 13 s | 16 s | 8 s | 5 s |
| tank | 48 s | 53 s | 92 s | 84 s | 89 s |
| model | 860 s | 830 s | 840 s | 827 s | 810 s |

The 8 mismatch samples of the startup bench at tt took 298 to 361 s each, 44.5 minutes in all.
