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
| f_low_ghz (f_lowest_code) | at most 2.3 | 2.247 | 2.275 | 2.273 | 2.106 | 2.106 |
| f_high_ghz (f_highest_code) | at least 2.6 | 2.785 | 2.826 | 2.823 | 2.709 | 2.71 |
| swing_ratio (swing) | at least 0.9 | 1.036 | 0.9644 | 0.9978 | 1.029 | 1.02 |
| vgs_peak_v (vgs_peak) | at most 1.5 | 1.091 | 1.146 | 1.121 | 1.331 | 1.331 |
| vgs_peak_tops_v (vgs_peak_step_tops) | at most 1.5 | 1.111 | 1.195 | 1.168 | 1.335 | 1.334 |
| dc_head_vds_code0_v (head Vds at the DC point, code 0 (plan)) | at least 0.15 | 0.3586 | 0.201 | 0.2366 | 0.5432 | 0.5862 |
| startup_ns (startup) | at most 200 | 82.29 | 139.3 | 89.44 | 119.6 | 116.1 |
| cm_fall (common_mode_damping) | at most 0.5 | 1.853e-31 | 1.759e-21 | 4.295e-23 | 3.019e-23 | 4.817e-24 |
| aux_ratio_min (aux_ratio_low) | at least 2.85 | 3.011 | 3.041 | 3.011 | 3 | 2.975 |
| aux_ratio_max (aux_ratio_high) | at most 3.15 | 3.032 | 3.07 | 3.027 | 3.019 | 2.983 |
| aux_ratio_tune_min (aux_ratio_tuned_low) | at least 2.85 | 3.011 | 3.04 | 3.012 | 3 | 2.975 |
| aux_ratio_tune_max (aux_ratio_tuned_high) | at most 3.15 | 3.039 | 3.078 | 3.032 | 3.026 | 2.988 |
| pair_headroom_v (pair_headroom) | at least 0.15 | 0.3622 | 0.1897 | 0.2254 | 0.5584 | 0.6018 |

The runs finished by 2026-12-24 22:09 UTC. When this record was written, the work tree stood at commit 08c202e with no changes under circuits/ or layout/.

Every figure held at every crossing.
