# Head-current sensitivity against a 1 MHz modulation

The model reads the carrier's sensitivity to the head current (df/dI) from a 50 uA step into vtop. The frequency after the step is fitted with two exponentials, and df/dI is the fit's response at 1 MHz, the offset of the phase-noise row. This record checks it against the oscillator's response to a 30 uA sinusoid at 1 MHz pulled from vtop. The modulation testbench presets the oscillator from its powered DC point as the model does and starts the sinusoid at 100 ns, and an undriven twin of the same run goes beside it. Every period's frequency from 300 ns to 1300 ns is taken against the twin's, which removes the carrier's own drift, and a line and one sine and cosine at 1 MHz are fitted to the difference. Its ratio to the current gives df/dI and the lag behind the current.

Both are taken at tt (1.2 V, 27 C) on the extracted pair, bank and varactor with the other blocks as schematics.

| Code | Modulation (MHz/mA) | Its lag (degrees) | Model (MHz/mA) | Model's lag (degrees) | Wait after the step (ns) | Model against modulation (%) | Within 5 % |
|---|---|---|---|---|---|---|---|
| 8 | -52.04 | 3.8 | -50.62 | 3.1 | 80 | -2.7 | yes |
| 15 | -90.10 | 2.7 | -95.37 | 2.5 | 120 | +5.8 | no |

The model's df/dI misses the 5 % agreement at 1 of the 2 codes.

## Runs

Written by `tools/record_df_di.py` on 2026-12-23 04:30 UTC. `make df-di-check` runs the three commands below, one after the other, and this script. Each modulation runs its driven and undriven carriers side by side. The runs are kept out of CI.

- The modulation at code 8: `signoff sim tools/df_di.toml modulation -j 1 -D code=8 --corner tt`, from commit 3ad9551; it took 8.7 CPU-minutes and 3.0 minutes of wall time.
- The modulation at code 15: `signoff sim tools/df_di.toml modulation -j 1 -D code=15 --corner tt`, from commit 3ad9551 with uncommitted changes to circuits/oralo_bias.sp, benches/modulation.sp; it took 20.2 CPU-minutes and 20.5 minutes of wall time.
- The model: `signoff sim signoff/oralo.toml model --corner tt`, from an unrecorded state of the work tree; its CPU time was not recorded.
