# Mismatch samples, written by `tools/record_mismatch.py`

Each sample simulates ORALO with the kit's mismatch model sections (`mos_*_mismatch`, `res_*_mismatch`, `cap_*_mismatch`) at one corner, and ngspice draws every device's deviation from the sample's fixed seed (`.option seed`), so a seed gives the same sample in every run. The nominal run uses the plain corner models. The pair, bank and varactor are simulated from their extracted netlists (merged extraction) and the other blocks from their schematics. Each figure is judged against every row of the specification and of the project that names it at the sample's corner, read from `signoff/oralo.toml` and the limits it includes. Stretch rows gate nothing and are not applied. A run that gave no figure counts as a failure.

The start-up testbench runs code 0 alone, from the start of the supply ramp with the tank's thermal noise injected into both drains, and its start-up time is the time to settle within 2 % of the final amplitude. Its deck is written by make from the startup bench with the code list cut to code 0. The tank bench solves both resonances at all 16 codes and three vtune settings, and the model bench estimates phase noise at 1 MHz and the 1/f^3 corner at code 8, and the model's frequency error over codes 0, 8 and 15.

## Start-up at ss_cold, code 0

2 samples, seeds 1 to 2, at ss_cold. 1 of them gave figures. The statistics are over the samples that gave each figure, and the nominal run is not among them.

| Figure | Limit | Nominal | Samples | Mean | Standard deviation | Least | Largest |
|---|---|---|---|---|---|---|---|
| startup_ns (ns) | at most 200 ns (startup, startup_mismatch) | 45.00 | 1 |  |  |  |  |
| amplitude_code0_v (V) | none | 0.5700 | 1 |  |  |  |  |

| Seed | Failure |
|---|---|
| 2 | gave no figure (code 0 gave no start-up time: no oscillation) |

## Tank resonances at tt

2 samples, seeds 1 to 2, at tt. 2 of them gave figures. The statistics are over the samples that gave each figure, and the nominal run is not among them.

| Figure | Limit | Nominal | Samples | Mean | Standard deviation | Least | Largest |
|---|---|---|---|---|---|---|---|
| aux_ratio_min | at least 2.85 (aux_ratio_low) | 2.9500 | 2 | 2.9943 | 0.02086 | 2.9795 | 3.0090 |
| aux_ratio_max | at most 3.15 (aux_ratio_high) | 2.9600 | 2 | 3.0044 | 0.02093 | 2.9896 | 3.0192 |
| aux_ratio_tune_min | at least 2.85 (aux_ratio_tuned_low) | 2.9500 | 2 | 2.9943 | 0.02086 | 2.9795 | 3.0090 |
| aux_ratio_tune_max | at most 3.15 (aux_ratio_tuned_high) | 2.9700 | 2 | 3.0145 | 0.02100 | 2.9997 | 3.0294 |
| mos_share_drain_code0_pct (%) | none | none | 0 |  |  |  |  |
| mos_share_gate_code0_pct (%) | none | none | 0 |  |  |  |  |
| mos_share_drain_code8_pct (%) | none | none | 0 |  |  |  |  |
| mos_share_gate_code8_pct (%) | none | none | 0 |  |  |  |  |
| mos_share_drain_code15_pct (%) | none | none | 0 |  |  |  |  |
| mos_share_gate_code15_pct (%) | none | none | 0 |  |  |  |  |
| mos_share_gap_pct (%) | none | 27.50 | 2 | 27.91 | 0.194 | 27.77 | 28.05 |

| Seed | Failure |
|---|---|
| nominal | gave no mos_share_drain_code0_pct, mos_share_gate_code0_pct, mos_share_drain_code8_pct, mos_share_gate_code8_pct, mos_share_drain_code15_pct, mos_share_gate_code15_pct (nothing printed) |
| 1 | gave no mos_share_drain_code0_pct, mos_share_gate_code0_pct, mos_share_drain_code8_pct, mos_share_gate_code8_pct, mos_share_drain_code15_pct, mos_share_gate_code15_pct (nothing printed) |
| 2 | gave no mos_share_drain_code0_pct, mos_share_gate_code0_pct, mos_share_drain_code8_pct, mos_share_gate_code8_pct, mos_share_drain_code15_pct, mos_share_gate_code15_pct (nothing printed) |

## Phase-noise model at tt

2 samples, seeds 1 to 2, at tt. 2 of them gave figures. The statistics are over the samples that gave each figure, and the nominal run is not among them.

| Figure | Limit | Nominal | Samples | Mean | Standard deviation | Least | Largest |
|---|---|---|---|---|---|---|---|
| pn_1mhz_dbc (dBc/Hz) | at most -110 dBc/Hz (pn_1mhz) | -110.10 | 2 | -110.40 | 2.688 | -112.30 | -108.50 |
| corner_khz (kHz) | at most 400 kHz (flicker_corner) | 150.0 | 2 | 152.2 | 1.06 | 151.5 | 153.0 |
| f_error_pct (%) | at most 1% (model_frequency) | 0.750 | 2 | 0.761 | 0.0053 | 0.757 | 0.765 |

| Seed | Failure |
|---|---|
| 1 | pn_1mhz_dbc = -108.50, outside pn_1mhz (at most -110 dBc/Hz) |

## Failures

These runs failed, each listed with its figures under its part above: startup, seeds 2; tank, seeds nominal, 1, 2; model, seeds 1.
`signoff sim` of the startup part exited with status 1 (its output is in build/mismatch/sim_startup.log).

## Run

| Part | Command | Finished | CPU-minutes | Wall minutes |
|---|---|---|---|---|
| startup | `signoff sim tools/mismatch.toml startup -j 1 --corner ss_cold --samples 2` | 2026-12-23 04:26 UTC | 10.2 | 10.2 |
| tank | `signoff sim tools/mismatch.toml tank -j 1 --corner tt --samples 2` | 2026-12-23 04:26 UTC | 10.2 | 10.2 |
| model | `signoff sim tools/mismatch.toml model -j 1 --corner tt --samples 2` | 2026-12-23 04:26 UTC | 10.2 | 10.2 |

Written by `tools/record_mismatch.py` from the run folders under build/signoff/mismatch.sim.*. Each part is run by its own make target (`make mismatch-startup`, `make mismatch-tank`, `make mismatch-model`) with one ngspice process on one thread, and its times include the nominal run. The CPU time is the user and system time of signoff, ngspice and the scripts, 30.6 CPU-minutes in all, and the parts ran side by side on three cores. The startup part started at commit 1265507 with no changes under circuits/, layout/, benches/, oralo/. The tank part started at commit 1265507, with circuits/oralo_bias.sp changed and not committed. The model part started at commit 1265507 with no changes under circuits/, layout/, benches/, oralo/.
