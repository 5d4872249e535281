# Figures of the last whole run

Written by `tools/record_run.py` (`make record`) from the figures that each bench printed in the whole `signoff run signoff/oralo.toml` that finished at 2026-12-23 17:53 UTC, in a work tree at commit 5da0036. The pair, bank and varactor are simulated from the netlists extracted from their layouts, and the bias, transformer and buffer from their schematics. A blank cell is a figure that the bench did not print, because the code it needs did not oscillate there.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frequency at code 0 (GHz) | 2.1717 | 2.1193 | 2.1179 | 2.2265 | 2.2268 |
| frequency at code 8 (GHz) | 2.4452 | 2.4038 | 2.4029 | 2.4867 | 2.4874 |
| frequency at code 15 (GHz) | 2.7880 | 2.7741 | 2.7749 | 2.7983 | 2.8019 |
| least output swing over codes 0, 8, 15 (share of vdd) | 1.0440 | 1.0246 | 1.0348 | 1.0337 | 1.0253 |
| peak abs Vgs or Vgd, codes 0, 8, 15 (V) | 1.2313 | 1.2799 | 1.2635 | 1.3292 | 1.3301 |
| peak abs Vgs or Vgd, codes 3, 7, 11 (V) | 1.2769 | 1.2672 | 1.2558 | 1.3298 | 1.3302 |
| supply power at code 8 (mW) | 2.0324 | 1.6295 | 1.6721 | 2.4931 | 2.6396 |
| least Vds of the head source in oscillation (V) | 0.4418 | 0.3087 | 0.3022 | 0.5737 | 0.5857 |
| Vds of the head source at the DC point, code 0 (V) | 0.373679 | 0.167471 | 0.208567 | 0.542487 | 0.592779 |
| pair block current (channels and bias divider) at the DC point, code 0 (mA) | 1.45724 | 1.32791 | 1.38916 | 1.51406 | 1.52928 |
| least vtop less the drains' common mode (V) | 0.3030 | 0.3152 | 0.3091 | 0.2936 | 0.2800 |
| largest frequency drift over the window (MHz/ns) | 0.0207 | 0.0266 | 0.0254 | 0.0172 | 0.0135 |
| drain rise-to-fall slew ratio, code 8 | 0.9303 | 0.9018 | 0.9651 | 0.9282 | 1.0401 |
| share of a period near the drain's top, code 8 | 0.1953 | 0.1523 | 0.1680 | 0.2070 | 0.1640 |
| share of a period near the drain's bottom, code 8 | 0.2265 | 0.1992 | 0.2070 | 0.2383 | 0.2383 |
| start-up at code 0 (ns) | 46.07 | 48.35 | 49.25 | 45.20 | 46.48 |
| start-up at code 15 (ns) | 43.93 | 46.89 | 46.85 | 41.75 | 42.38 |
| supply pushing at code 8 (MHz/V) | 17.64 | 15.67 | 11.67 | 22.04 | 15.13 |
| common-mode envelope after 10 ns, share of the kick | 8.045e-28 | 1.904e-17 | 2.398e-25 | 1.161e-32 | 2.184e-28 |
| least upper-resonance ratio, vtune 0.6 V | 2.9540 | 2.9688 | 2.9228 | 2.9787 | 2.9374 |
| largest upper-resonance ratio, vtune 0.6 V | 2.9635 | 2.9767 | 2.9450 | 2.9854 | 2.9474 |
| least ratio, vtune 0.1 V and 1.0 V | 2.9551 | 2.9694 | 2.9243 | 2.9786 | 2.9389 |
| largest ratio, vtune 0.1 V and 1.0 V | 2.9652 | 2.9787 | 2.9470 | 2.9916 | 2.9492 |
| tank-bench carrier at code 8 (GHz) | 2.4514 | 2.4148 | 2.4147 | 2.4856 | 2.4864 |
| largest gap between the windings' MOS shares (points) | 27.62 | 31.20 | 29.57 | 25.12 | 24.16 |

## Run times

Each run is one ngspice process on one thread, so its wall time, taken from its run folder's file times, stands for its CPU time while no more runs than cores were going (8 on this machine). The tuning run covers six codes, the startup run two codes, the pushing run three supplies, the common-mode run two codes, and the tank run its block simulations.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 321 s | 355 s | 327 s | 341 s | 336 s |
| startup | 385 s | 354 s | 376 s | 419 s | 404 s |
| pushing | 160 s | 166 s | 173 s | 177 s | 178 s |
| common_mode | 33 s | 31 s | 26 s | 33 s | 32 s |
| tank | 76 s | 73 s | 73 s | 66 s | 75 s |

The 8 mismatch samples of the startup bench at tt took 370 to 426 s each, 53.0 minutes in all.
