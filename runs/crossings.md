# Crossings

The crossings of the specification's ranges that the five locked corners leave out, run once outside CI on the schematic with `make crossings` (`signoff sim tools/crossings.toml BENCH` for each bench) and written by `tools/record_crossings.py`. A figure that a bench did not print is a failure and is marked so.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | res and cap bcs |
| ss_bcs_cold | ss | 1.08 V | -20 C | res and cap bcs |
| ss_bcs_hot | ss | 1.08 V | 85 C | res and cap bcs |
| ff_wcs_cold | ff | 1.32 V | -20 C | res and cap wcs |
| ff_wcs_hot | ff | 1.32 V | 85 C | res and cap wcs |

| Figure (row) | Limit | ff_hot_low | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| f_low_ghz (f_lowest_code) | max 2.3 | 2.235 | 2.269 | 2.268 | 2.084 | 2.083 |
| f_high_ghz (f_highest_code) | min 2.6 | 2.809 | 2.857 | 2.857 | 2.698 | 2.701 |
| swing_ratio (swing) | min 0.9 | 1.035 | 0.8816 (missed) | 0.9547 | 1.029 | 1.021 |
| vgs_peak_v (vgs_peak) | max 1.5 | 1.158 | 1.27 | 1.259 | 1.456 | 1.422 |
| vgs_peak_tops_v (vgs_peak_step_tops) | max 1.5 | 1.202 | 1.321 | 1.308 | 1.456 | 1.423 |
| dc_head_vds_code0_v (head Vds at the DC point, code 0 (plan)) | min 0.15 | 0.3607 | 0.1676 | 0.2089 | 0.5426 | 0.5928 |
| startup_ns (startup) | max 200 | 36.1 | 65.64 | 42.92 | 38.22 | 39.97 |
| cm_fall (common_mode_damping) | max 0.5 | 4.999e-43 | 7.323e-16 | 2.858e-26 | 5.71e-16 | 3.324e-20 |
| aux_ratio_min (aux_ratio_low) | min 2.85 | 2.987 | 3.037 | 3.001 | 2.974 | 2.938 |
| aux_ratio_max (aux_ratio_high) | max 3.15 | 3.008 | 3.076 | 3.021 | 2.989 | 2.942 |
| aux_ratio_tune_min (aux_ratio_tuned_low) | min 2.85 | 2.988 | 3.037 | 3.002 | 2.975 | 2.939 |
| aux_ratio_tune_max (aux_ratio_tuned_high) | max 3.15 | 3.014 | 3.085 | 3.026 | 2.996 | 2.944 |
| pair_headroom_v (pair_headroom) | min 0.15 | 0.3662 | 0.1565 | 0.2035 | 0.5527 | 0.6058 |

The runs finished by 2026-12-23 12:35 UTC.

Misses: swing_ratio at ss_bcs_cold: 0.8816 against min 0.9.
