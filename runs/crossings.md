# Crossings

The crossings of the specification's ranges that the five locked corners leave out, run once outside CI with the pair, bank and varactor extracted and the other blocks as schematics, by `make crossings` (`signoff sim tools/crossings.toml BENCH` for each bench) and written by `tools/record_crossings.py`. A figure that a bench did not print is a failure and is marked so.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | res and cap bcs |
| ss_bcs_cold | ss | 1.08 V | -20 C | res and cap bcs |
| ss_bcs_hot | ss | 1.08 V | 85 C | res and cap bcs |
| ff_wcs_cold | ff | 1.32 V | -20 C | res and cap wcs |
| ff_wcs_hot | ff | 1.32 V | 85 C | res and cap wcs |

| Figure (row) | Limit | ff_hot_low | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| f_low_ghz (f_lowest_code) | max 2.3 | 2.231 | 2.26 | 2.259 | 2.091 | 2.091 |
| f_high_ghz (f_highest_code) | min 2.6 | 2.804 | 2.841 | 2.842 | 2.734 | 2.738 |
| swing_ratio (swing) | min 0.9 | 1.04 | 1.014 | 1.028 | 1.031 | 1.023 |
| vgs_peak_v (vgs_peak) | max 1.5 | 1.16 | 1.26 | 1.25 | 1.329 | 1.329 |
| vgs_peak_tops_v (vgs_peak_step_tops) | max 1.5 | 1.206 | 1.312 | 1.301 | 1.33 | 1.331 |
| dc_head_vds_code0_v (head Vds at the DC point, code 0 (plan)) | min 0.15 | 0.3606 | 0.1676 | 0.2089 | 0.5423 | 0.5924 |
| startup_ns (startup) | max 200 | 44.99 | 45.76 | 46.65 | 46.19 | 48.55 |
| cm_fall (common_mode_damping) | max 0.5 | 7.582e-23 | 1.59e-23 | 1.492e-30 | 8.282e-23 | 1.022e-23 |
| aux_ratio_min (aux_ratio_low) | min 2.85 | 2.943 | 3.009 | 2.968 | 2.934 | 2.89 |
| aux_ratio_max (aux_ratio_high) | max 3.15 | 2.952 | 3.022 | 2.975 | 2.947 | 2.917 |
| aux_ratio_tune_min (aux_ratio_tuned_low) | min 2.85 | 2.944 | 3.009 | 2.97 | 2.935 | 2.892 |
| aux_ratio_tune_max (aux_ratio_tuned_high) | max 3.15 | 2.953 | 3.029 | 2.976 | 2.949 | 2.92 |
| pair_headroom_v (pair_headroom) | min 0.15 | 0.3662 | 0.1565 | 0.2035 | 0.5527 | 0.6058 |

The runs finished by 2026-12-23 16:11 UTC. When this record was written, the work tree stood at commit 6eb04c2 with no changes under circuits/ or layout/.

Every figure held at every crossing.
