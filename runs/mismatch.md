# Mismatch samples, written by `tools/record_mismatch.py`

Each sample simulates ORALO with the kit's mismatch model sections (`mos_*_mismatch`, `res_*_mismatch`, `cap_*_mismatch`) at one corner, and ngspice draws every device's deviation from the sample's fixed seed (`.option seed`), so a seed gives the same sample in every run. The nominal run uses the plain corner models. The pair, bank and varactor are simulated from their extracted netlists (merged extraction) and the other blocks from their schematics. Each figure is judged against every row of the specification and of the project that names it at the sample's corner, read from `signoff/oralo.toml` and the limits it includes. Stretch rows gate nothing and are not applied. A run that gave no figure counts as a failure.

The start-up testbench runs code 0 alone, from the start of the supply ramp with the tank's thermal noise injected into both drains, and its start-up time is the time to settle within 2 % of the final amplitude. Its deck is written by make from the startup bench with the code list cut to code 0. The tank bench solves both resonances at all 16 codes and three vtune settings, and the model bench estimates phase noise at 1 MHz, the 1/f^3 corner and the frequency error at code 8.

## Start-up at ss_cold, code 0

32 samples, seeds 1 to 32, at ss_cold. 32 of them gave figures. The statistics are over the samples that gave each figure, and the nominal run is not among them.

| Figure | Limit | Nominal | Samples | Mean | Standard deviation | Least | Largest |
|---|---|---|---|---|---|---|---|
| startup_ns (ns) | at most 200 ns (startup, startup_mismatch) | 48.35 | 32 | 48.71 | 0.320 | 48.11 | 49.59 |
| amplitude_code0_v (V) | none | 0.5752 | 32 | 0.5757 | 0.00308 | 0.5687 | 0.5825 |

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

Not run. This record was written with `--without-model`, so the 8 samples of the model bench (`signoff sim tools/mismatch.toml model -j 1 --corner tt --samples 8`) are not in it.

## Failures

No run missed a row or gave no figure.

## Run

| Part | Command | Finished | CPU-minutes | Wall minutes |
|---|---|---|---|---|
| startup | `signoff sim tools/mismatch.toml startup -j 1 --corner ss_cold --samples 32` | 2026-12-23 21:29 UTC | 53.3 | 53.3 |
| tank | `signoff sim tools/mismatch.toml tank -j 1 --corner tt --samples 32` | 2026-12-23 20:56 UTC | 20.4 | 20.4 |

Written by `tools/record_mismatch.py --without-model` from the run folders under build/signoff/mismatch.sim.*. Each part is run by its own make target (`make mismatch-startup`, `make mismatch-tank`, `make mismatch-model`) with one ngspice process on one thread, and its times include the nominal run. The CPU time is the user and system time of signoff, ngspice and the scripts, 73.7 CPU-minutes in all, and the parts ran side by side on two cores. The work tree's state when the startup part started was not saved. The work tree's state when the tank part started was not saved.

These sources were written while the startup part ran, so its runs may not all have simulated the same version: benches/tank.py, build/layout/oralo_bank_extracted.spice, build/layout/oralo_pair_extracted.spice, build/layout/oralo_varactor_extracted.spice, circuits/oralo_bias.sp, oralo/isf.py, oralo/spice.py.

These sources were written while the tank part ran, so its runs may not all have simulated the same version: circuits/oralo_bias.sp.
