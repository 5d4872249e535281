# Mismatch samples, written by `tools/record_mismatch.py`

Each sample simulates ORALO with the kit's mismatch model sections (`mos_*_mismatch`, `res_*_mismatch`, `cap_*_mismatch`) at one corner, and ngspice draws every device's deviation from the sample's fixed seed (`.option seed`), so a seed gives the same sample in every run. The nominal run uses the plain corner models. The pair, bank and varactor are simulated from their extracted netlists (merged extraction) and the other blocks from their schematics. Each figure is judged against every row of the specification and of the project that names it at the sample's corner, read from `signoff/oralo.toml` and the limits it includes. Stretch rows gate nothing and are not applied. A run that gave no figure counts as a failure.

The start-up testbench runs code 0 alone, from the start of the supply ramp with the tank's thermal noise injected into both drains, and its start-up time is the time to settle within 2 % of the final amplitude. Its deck is written by make from the startup bench with the code list cut to code 0. The tank bench solves both resonances at all 16 codes and three vtune settings, and the model bench estimates phase noise at 1 MHz and the 1/f^3 corner at code 8, and the model's frequency error over codes 0, 8 and 15.

## Start-up at ss_cold, code 0

32 samples, seeds 1 to 32, at ss_cold. 32 of them gave figures. The statistics are over the samples that gave each figure, and the nominal run is not among them.

| Figure | Limit | Nominal | Samples | Mean | Standard deviation | Least | Largest |
|---|---|---|---|---|---|---|---|
| startup_ns (ns) | at most 200 ns (startup, startup_mismatch) | 62.03 | 32 | 64.62 | 18.374 | 29.50 | 93.83 |
| amplitude_code0_v (V) | none | 0.5837 | 32 | 0.5840 | 0.00116 | 0.5818 | 0.5862 |

Every sample and the nominal run gave every figure, and each meets its rows.

## Tank resonances at tt

32 samples, seeds 1 to 32, at tt. 32 of them gave figures. The statistics are over the samples that gave each figure, and the nominal run is not among them.

| Figure | Limit | Nominal | Samples | Mean | Standard deviation | Least | Largest |
|---|---|---|---|---|---|---|---|
| aux_ratio_min | at least 2.85 (aux_ratio_low) | 2.9540 | 32 | 2.9539 | 0.00150 | 2.9508 | 2.9568 |
| aux_ratio_max | at most 3.15 (aux_ratio_high) | 2.9635 | 32 | 2.9634 | 0.00113 | 2.9614 | 2.9656 |
| aux_ratio_tune_min | at least 2.85 (aux_ratio_tuned_low) | 2.9551 | 32 | 2.9549 | 0.00155 | 2.9517 | 2.9579 |
| aux_ratio_tune_max | at most 3.15 (aux_ratio_tuned_high) | 2.9652 | 32 | 2.9652 | 0.00112 | 2.9633 | 2.9674 |
| mos_share_drain_code0_pct (%) | none | 27.07 | 32 | 27.06 | 0.099 | 26.78 | 27.25 |
| mos_share_gate_code0_pct (%) | none | 35.74 | 32 | 35.75 | 0.035 | 35.70 | 35.83 |
| mos_share_drain_code8_pct (%) | none | 39.45 | 32 | 39.44 | 0.109 | 39.11 | 39.64 |
| mos_share_gate_code8_pct (%) | none | 54.50 | 32 | 54.51 | 0.028 | 54.46 | 54.57 |
| mos_share_drain_code15_pct (%) | none | 56.66 | 32 | 56.64 | 0.118 | 56.26 | 56.83 |
| mos_share_gate_code15_pct (%) | none | 84.28 | 32 | 84.28 | 0.040 | 84.19 | 84.36 |
| mos_share_gap_pct (%) | none | 27.62 | 32 | 27.63 | 0.147 | 27.39 | 28.10 |

Every sample and the nominal run gave every figure, and each meets its rows.

## Phase-noise model at tt

8 samples, seeds 1 to 8, at tt. 8 of them gave figures. The statistics are over the samples that gave each figure, and the nominal run is not among them.

| Figure | Limit | Nominal | Samples | Mean | Standard deviation | Least | Largest |
|---|---|---|---|---|---|---|---|
| pn_1mhz_dbc (dBc/Hz) | at most -110 dBc/Hz (pn_1mhz) | -110.03 | 8 | -110.04 | 0.062 | -110.14 | -109.95 |
| corner_khz (kHz) | at most 400 kHz (flicker_corner) | 171.1 | 8 | 170.1 | 13.59 | 153.9 | 191.6 |
| f_error_pct (%) | at most 1% (model_frequency) | 0.817 | 8 | 0.823 | 0.0501 | 0.732 | 0.877 |

| Seed | Failure |
|---|---|
| 1 | pn_1mhz_dbc = -109.99, outside pn_1mhz (at most -110 dBc/Hz) |
| 2 | pn_1mhz_dbc = -109.95, outside pn_1mhz (at most -110 dBc/Hz) |
| 3 | pn_1mhz_dbc = -109.99, outside pn_1mhz (at most -110 dBc/Hz) |

## Failures

These runs failed, each listed with its figures under its part above: model, seeds 1, 2, 3.

## Run

| Part | Command | Finished | CPU-minutes | Wall minutes |
|---|---|---|---|---|
| startup | `signoff sim tools/mismatch.toml startup -j 1 --corner ss_cold --samples 32` | 2026-12-23 22:41 UTC | 62.3 | 62.3 |
| tank | `signoff sim tools/mismatch.toml tank -j 1 --corner tt --samples 32` | 2026-12-23 22:04 UTC | 25.5 | 25.6 |
| model | `signoff sim tools/mismatch.toml model -j 1 --corner tt --samples 8` | 2026-12-23 22:33 UTC | 35.1 | 35.1 |

Written by `tools/record_mismatch.py` from the run folders under build/signoff/mismatch.sim.*. Each part is run by its own make target (`make mismatch-startup`, `make mismatch-tank`, `make mismatch-model`) with one ngspice process on one thread, and its times include the nominal run. The CPU time is the user and system time of signoff, ngspice and the scripts, 122.9 CPU-minutes in all, and the parts ran side by side on two cores. The startup part started at commit 59b4227, with benches/model.py changed and not committed. The tank part started at commit 59b4227, with benches/model.py changed and not committed. The model part started at commit 1265507 with no changes under circuits/, layout/, benches/, oralo/.
