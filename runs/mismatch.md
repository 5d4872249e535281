# Mismatch samples, written by `tools/record_mismatch.py`

Each sample simulates ORALO with the kit's mismatch model sections (`mos_*_mismatch`, `res_*_mismatch`, `cap_*_mismatch`) at one corner, and ngspice draws every device's deviation from the sample's fixed seed (`.option seed`), so a seed gives the same sample in every run. The nominal run uses the plain corner models. The pair, bank and varactor are simulated from their extracted netlists (merged extraction) and the other blocks from their schematics. Each figure is judged against every row of the specification and of the project that names it at the sample's corner, read from `signoff/oralo.toml` and the limits it includes. Stretch rows gate nothing and are not applied. A run that gave no figure counts as a failure.

The start-up testbench runs code 0 alone, from the start of the supply ramp with the tank's thermal noise injected into both drains, and its start-up time is the time to settle within 2 % of the final amplitude. Its deck is written by make from the startup bench with the code list cut to code 0. The tank bench solves both resonances at all 16 codes and three vtune settings, and the model bench estimates phase noise at 1 MHz and the 1/f^3 corner at code 8, and the model's frequency error over codes 0, 8 and 15.

## Start-up at ss_cold, code 0

32 samples, seeds 1 to 32, at ss_cold. 32 of them gave figures. The statistics are over the samples that gave each figure, and the nominal run is not among them.

| Figure | Limit | Nominal | Samples | Mean | Standard deviation | Least | Largest |
|---|---|---|---|---|---|---|---|
| startup_ns (ns) | at most 200 ns (startup, startup_mismatch) | 150.05 | 32 | 149.54 | 6.392 | 134.67 | 162.52 |
| amplitude_code0_v (V) | none | 0.5407 | 32 | 0.5412 | 0.00360 | 0.5327 | 0.5470 |

Every sample and the nominal run gave every figure, and each meets its rows.

## Tank resonances at tt

32 samples, seeds 1 to 32, at tt. 32 of them gave figures. The statistics are over the samples that gave each figure, and the nominal run is not among them.

| Figure | Limit | Nominal | Samples | Mean | Standard deviation | Least | Largest |
|---|---|---|---|---|---|---|---|
| aux_ratio_min | at least 2.85 (aux_ratio_low) | 3.0084 | 32 | 3.0081 | 0.00137 | 3.0055 | 3.0111 |
| aux_ratio_max | at most 3.15 (aux_ratio_high) | 3.0268 | 32 | 3.0264 | 0.00204 | 3.0225 | 3.0306 |
| aux_ratio_tune_min | at least 2.85 (aux_ratio_tuned_low) | 3.0085 | 32 | 3.0081 | 0.00147 | 3.0054 | 3.0112 |
| aux_ratio_tune_max | at most 3.15 (aux_ratio_tuned_high) | 3.0329 | 32 | 3.0326 | 0.00195 | 3.0288 | 3.0368 |
| mos_share_drain_code0_pct (%) | none | 29.47 | 32 | 29.48 | 0.058 | 29.35 | 29.61 |
| mos_share_gate_code0_pct (%) | none | 36.30 | 32 | 36.30 | 0.040 | 36.23 | 36.41 |
| mos_share_drain_code8_pct (%) | none | 41.85 | 32 | 41.87 | 0.061 | 41.73 | 41.99 |
| mos_share_gate_code8_pct (%) | none | 53.96 | 32 | 53.96 | 0.043 | 53.88 | 54.07 |
| mos_share_drain_code15_pct (%) | none | 58.79 | 32 | 58.80 | 0.064 | 58.67 | 58.93 |
| mos_share_gate_code15_pct (%) | none | 80.94 | 32 | 80.94 | 0.063 | 80.85 | 81.09 |
| mos_share_gap_pct (%) | none | 22.16 | 32 | 22.14 | 0.105 | 21.96 | 22.35 |

Every sample and the nominal run gave every figure, and each meets its rows.

## Phase-noise model at tt

8 samples, seeds 1 to 8, at tt. 8 of them gave figures. The statistics are over the samples that gave each figure, and the nominal run is not among them.

| Figure | Limit | Nominal | Samples | Mean | Standard deviation | Least | Largest |
|---|---|---|---|---|---|---|---|
| pn_1mhz_dbc (dBc/Hz) | at most -110 dBc/Hz (pn_1mhz) | -113.93 | 8 | -113.94 | 0.100 | -114.08 | -113.81 |
| corner_khz (kHz) | at most 400 kHz (flicker_corner) | 140.3 | 8 | 136.4 | 22.35 | 104.7 | 162.2 |
| f_error_pct (%) | at most 1% (model_frequency) | 0.565 | 8 | 0.590 | 0.0568 | 0.502 | 0.653 |

Every sample and the nominal run gave every figure, and each meets its rows.

## Failures

No run missed a row or gave no figure.

## Run

| Part | Command | Finished | CPU-minutes | Wall minutes |
|---|---|---|---|---|
| startup | `signoff sim tools/mismatch.toml startup -j 1 --corner ss_cold --samples 32` | 2026-12-24 23:26 UTC | 95.6 | 102.2 |
| tank | `signoff sim tools/mismatch.toml tank -j 1 --corner tt --samples 32` | 2026-12-24 22:12 UTC | 27.5 | 27.6 |
| model | `signoff sim tools/mismatch.toml model -j 1 --corner tt --samples 8` | 2026-12-24 22:52 UTC | 63.8 | 67.5 |

Written by `tools/record_mismatch.py` from the run folders under build/signoff/mismatch.sim.*. Each part is run by its own make target (`make mismatch-startup`, `make mismatch-tank`, `make mismatch-model`) with one ngspice process on one thread, and its times include the nominal run. The CPU time is the user and system time of signoff, ngspice and the scripts, 186.9 CPU-minutes in all, and the parts ran side by side on three cores. The startup part started at commit 08c202e with no changes under circuits/, layout/, benches/, oralo/. The tank part started at commit 08c202e with no changes under circuits/, layout/, benches/, oralo/. The model part started at commit 08c202e with no changes under circuits/, layout/, benches/, oralo/.

These sources were written while the startup part ran, so its runs may not all have simulated the same version: circuits/oralo_bank.sp.

These sources were written while the model part ran, so its runs may not all have simulated the same version: circuits/oralo_bank.sp.
