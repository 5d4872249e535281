# Tuning curves, written by `tools/record_tuning_curves.py`

The PLL holds vtune within 0.1 V to 1.0 V and the calibration picks the bank code, so adjacent codes must overlap in frequency over that range. The tuning-curve testbench runs the whole oscillator at every code and at vtune 0.1 V, 0.325 V, 0.55 V, 0.65 V, 0.775 V, 1 V. Each point starts from the powered DC point at its own vtune, set on the fixture's vtune source, so the loop filter (10 kΩ into 20 pF) begins settled, and a 50 uA, 200 ps differential kick at 1 ns starts the oscillation. The frequency is the mean over whole periods of the drains' differential voltage from 60 ns to 80 ns.

The fine range of a code is f(1.0 V) less f(0.1 V). Kvco is the slope between 0.55 V and 0.65 V, taken as the slope at the nominal 0.6 V, and the step between two codes is the change of frequency at 0.6 V, taken as the mean of those two points. The overlap of two codes is the lower of their highest frequencies less the higher of their lowest, so a negative figure is a gap. The figures are from the extracted pair, bank and varactor (merged extraction) with the other blocks as schematics.

## Every code at tt

At tt (1.2 V, 27 C), frequencies in GHz.

| Code | 0.1 V | 0.325 V | 0.55 V | 0.65 V | 0.775 V | 1 V | Fine range (MHz) | Kvco at 0.6 V (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.1396 | 2.1527 | 2.1682 | 2.1754 | 2.1843 | 2.1988 | 59.2 | 72.3 |
| 1 | 2.1654 | 2.1789 | 2.1949 | 2.2023 | 2.2114 | 2.2263 | 60.9 | 74.2 |
| 2 | 2.1925 | 2.2064 | 2.2228 | 2.2304 | 2.2398 | 2.2552 | 62.7 | 76.2 |
| 3 | 2.2225 | 2.2370 | 2.2538 | 2.2617 | 2.2714 | 2.2873 | 64.7 | 78.4 |
| 4 | 2.2550 | 2.2705 | 2.2889 | 2.2974 | 2.3079 | 2.3248 | 69.8 | 85.2 |
| 5 | 2.2854 | 2.3015 | 2.3204 | 2.3292 | 2.3399 | 2.3574 | 72.0 | 87.7 |
| 6 | 2.3206 | 2.3373 | 2.3569 | 2.3660 | 2.3771 | 2.3952 | 74.6 | 90.6 |
| 7 | 2.3565 | 2.3739 | 2.3941 | 2.4035 | 2.4150 | 2.4339 | 77.3 | 93.7 |
| 8 | 2.3982 | 2.4175 | 2.4405 | 2.4510 | 2.4639 | 2.4844 | 86.2 | 105.8 |
| 9 | 2.4352 | 2.4552 | 2.4790 | 2.4899 | 2.5032 | 2.5244 | 89.3 | 109.3 |
| 10 | 2.4737 | 2.4946 | 2.5191 | 2.5304 | 2.5442 | 2.5663 | 92.6 | 113.0 |
| 11 | 2.5175 | 2.5393 | 2.5648 | 2.5766 | 2.5908 | 2.6139 | 96.4 | 117.3 |
| 12 | 2.5697 | 2.5934 | 2.6211 | 2.6338 | 2.6492 | 2.6739 | 104.1 | 127.0 |
| 13 | 2.6153 | 2.6399 | 2.6687 | 2.6819 | 2.6979 | 2.7237 | 108.5 | 131.9 |
| 14 | 2.6681 | 2.6940 | 2.7240 | 2.7378 | 2.7545 | 2.7817 | 113.7 | 137.7 |
| 15 | 2.7233 | 2.7504 | 2.7818 | 2.7962 | 2.8138 | 2.8424 | 119.2 | 143.9 |

| Codes | Step at 0.6 V (MHz) | Overlap | Overlap margin (MHz) |
|---|---|---|---|
| 0 to 1 | 26.7 | yes | 33.4 |
| 1 to 2 | 28.0 | yes | 33.9 |
| 2 to 3 | 31.2 | yes | 32.6 |
| 3 to 4 | 35.4 | yes | 32.3 |
| 4 to 5 | 31.6 | yes | 39.4 |
| 5 to 6 | 36.6 | yes | 36.8 |
| 6 to 7 | 37.4 | yes | 38.7 |
| 7 to 8 | 46.9 | yes | 35.7 |
| 8 to 9 | 38.7 | yes | 49.2 |
| 9 to 10 | 40.3 | yes | 50.8 |
| 10 to 11 | 45.9 | yes | 48.8 |
| 11 to 12 | 56.7 | yes | 44.2 |
| 12 to 13 | 47.9 | yes | 58.6 |
| 13 to 14 | 55.6 | yes | 55.7 |
| 14 to 15 | 58.1 | yes | 58.5 |

The smallest overlap at tt is 32.3 MHz, between codes 3 and 4. Every pair of adjacent codes overlaps at tt, so the band has no gap. The largest step at 0.6 V is 58.1 MHz, from code 14 to 15, against fine ranges of 113.7 and 119.2 MHz. The largest drift in a window is 0.0307 MHz/ns (code 7 at 1 V, ss_cold).

## Codes 7 and 8 at every corner

Codes 7 and 8 straddle the centre of the band and the largest bit's step, so they were run at every corner of the specification, and the corners with the smallest fine range were read from these runs.

| Corner | Code | 0.1 V | 0.325 V | 0.55 V | 0.65 V | 0.775 V | 1 V | Fine range (MHz) | Kvco at 0.6 V (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 2.3565 | 2.3739 | 2.3941 | 2.4035 | 2.4150 | 2.4339 | 77.3 | 93.7 |
| tt | 8 | 2.3982 | 2.4175 | 2.4405 | 2.4510 | 2.4639 | 2.4844 | 86.2 | 105.8 |
| ss_cold | 7 | 2.3181 | 2.3337 | 2.3521 | 2.3607 | 2.3713 | 2.3888 | 70.7 | 86.0 |
| ss_cold | 8 | 2.3599 | 2.3772 | 2.3982 | 2.4081 | 2.4201 | 2.4394 | 79.6 | 98.5 |
| ss_hot | 7 | 2.3200 | 2.3349 | 2.3525 | 2.3607 | 2.3709 | 2.3879 | 67.9 | 82.1 |
| ss_hot | 8 | 2.3619 | 2.3782 | 2.3981 | 2.4073 | 2.4188 | 2.4374 | 75.5 | 92.8 |
| ff_cold | 7 | 2.3926 | 2.4126 | 2.4359 | 2.4466 | 2.4597 | 2.4808 | 88.3 | 107.1 |
| ff_cold | 8 | 2.4339 | 2.4563 | 2.4828 | 2.4949 | 2.5093 | 2.5321 | 98.2 | 120.7 |
| ff_hot | 7 | 2.3958 | 2.4153 | 2.4378 | 2.4482 | 2.4609 | 2.4816 | 85.8 | 103.7 |
| ff_hot | 8 | 2.4370 | 2.4585 | 2.4837 | 2.4953 | 2.5092 | 2.5314 | 94.4 | 115.4 |

| Corner | Codes 7 and 8 overlap | Overlap margin (MHz) |
|---|---|---|
| tt | yes | 35.7 |
| ss_cold | yes | 28.9 |
| ss_hot | yes | 26.0 |
| ff_cold | yes | 46.9 |
| ff_hot | yes | 44.6 |

Code 7 has its smallest fine range, 67.9 MHz, at ss_hot. Code 8 has its smallest fine range, 75.5 MHz, at ss_hot. The smallest overlap of codes 7 and 8 is 26.0 MHz, at ss_hot.

## Failures

Every point gave a frequency, and every figure was computed.

## Run

Written by `tools/record_tuning_curves.py` from the output of `make tuning-curves`, which runs `signoff sim tools/tuning_curves.toml tuning_curves -j 1` three times in parallel: with `-D part=low` on codes 0 to 7 and `-D part=high` on codes 8 to 15 at tt, and with `-D part=corners` on codes 7 and 8 at ss_cold, ss_hot, ff_cold and ff_hot. The last post script finished at 2026-12-23 23:08 UTC. The run is kept out of CI. The 144 points took 70.4 CPU-minutes (4227 s of user and system time of signoff, ngspice and the post script, 29.4 s a point) and 23.6 minutes of wall time, in 3 parallel runs of one ngspice process on one thread each. When this record was written, the work tree stood at commit e873edf with no changes under circuits/ or layout/.
