# Tuning curves, written by `tools/record_tuning_curves.py`

The PLL holds vtune within 0.1 V to 1.0 V and the calibration picks the bank code, so adjacent codes must overlap in frequency over that range. The tuning-curve testbench runs the whole oscillator at every code and at vtune 0.1 V, 0.325 V, 0.55 V, 0.65 V, 0.775 V, 1 V. Each point starts from the powered DC point at its own vtune, set on the fixture's vtune source, so the loop filter (10 kΩ into 20 pF) begins settled, and a 50 uA, 200 ps differential kick at 1 ns starts the oscillation. The frequency is the mean over whole periods of the drains' differential voltage from 60 ns to 80 ns.

The fine range of a code is f(1.0 V) less f(0.1 V). Kvco is the slope between 0.55 V and 0.65 V, taken as the slope at the nominal 0.6 V, and the step between two codes is the change of frequency at 0.6 V, taken as the mean of those two points. The overlap of two codes is the lower of their highest frequencies less the higher of their lowest, so a negative figure is a gap. The figures are from the extracted pair, bank and varactor (merged extraction) with the other blocks as schematics.

## Every code at tt

At tt (1.2 V, 27 C), frequencies in GHz.

| Code | 0.1 V | 0.325 V | 0.55 V | 0.65 V | 0.775 V | 1 V | Fine range (MHz) | Kvco at 0.6 V (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.1395 | 2.1526 | 2.1681 | 2.1753 | 2.1842 | 2.1987 | 59.2 | 72.2 |
| 1 | 2.1654 | 2.1788 | 2.1948 | 2.2022 | 2.2113 | 2.2262 | 60.9 | 74.1 |
| 2 | 2.1924 | 2.2063 | 2.2227 | 2.2303 | 2.2397 | 2.2551 | 62.7 | 76.1 |
| 3 | 2.2225 | 2.2369 | 2.2538 | 2.2616 | 2.2713 | 2.2872 | 64.7 | 78.4 |
| 4 | 2.2548 | 2.2703 | 2.2886 | 2.2971 | 2.3075 | 2.3244 | 69.6 | 85.0 |
| 5 | 2.2852 | 2.3012 | 2.3201 | 2.3289 | 2.3396 | 2.3571 | 71.9 | 87.5 |
| 6 | 2.3204 | 2.3371 | 2.3566 | 2.3656 | 2.3767 | 2.3949 | 74.5 | 90.4 |
| 7 | 2.3563 | 2.3736 | 2.3938 | 2.4032 | 2.4147 | 2.4335 | 77.2 | 93.5 |
| 8 | 2.3978 | 2.4170 | 2.4399 | 2.4504 | 2.4632 | 2.4836 | 85.8 | 105.3 |
| 9 | 2.4347 | 2.4547 | 2.4784 | 2.4892 | 2.5025 | 2.5237 | 88.9 | 108.8 |
| 10 | 2.4732 | 2.4940 | 2.5185 | 2.5297 | 2.5434 | 2.5655 | 92.3 | 112.5 |
| 11 | 2.5170 | 2.5387 | 2.5641 | 2.5758 | 2.5900 | 2.6131 | 96.1 | 116.8 |
| 12 | 2.5692 | 2.5927 | 2.6202 | 2.6329 | 2.6482 | 2.6729 | 103.7 | 126.4 |
| 13 | 2.6147 | 2.6392 | 2.6678 | 2.6810 | 2.6969 | 2.7227 | 108.0 | 131.3 |
| 14 | 2.6674 | 2.6932 | 2.7231 | 2.7368 | 2.7535 | 2.7807 | 113.2 | 137.1 |
| 15 | 2.7226 | 2.7496 | 2.7809 | 2.7952 | 2.8127 | 2.8413 | 118.8 | 143.3 |

| Codes | Step at 0.6 V (MHz) | Overlap | Overlap margin (MHz) |
|---|---|---|---|
| 0 to 1 | 26.7 | yes | 33.4 |
| 1 to 2 | 28.0 | yes | 33.8 |
| 2 to 3 | 31.2 | yes | 32.6 |
| 3 to 4 | 35.2 | yes | 32.4 |
| 4 to 5 | 31.6 | yes | 39.3 |
| 5 to 6 | 36.6 | yes | 36.7 |
| 6 to 7 | 37.4 | yes | 38.6 |
| 7 to 8 | 46.6 | yes | 35.7 |
| 8 to 9 | 38.6 | yes | 48.9 |
| 9 to 10 | 40.3 | yes | 50.5 |
| 10 to 11 | 45.9 | yes | 48.5 |
| 11 to 12 | 56.6 | yes | 43.9 |
| 12 to 13 | 47.8 | yes | 58.2 |
| 13 to 14 | 55.5 | yes | 55.3 |
| 14 to 15 | 58.1 | yes | 58.1 |

The smallest overlap at tt is 32.4 MHz, between codes 3 and 4. Every pair of adjacent codes overlaps at tt, so the band has no gap. The largest step at 0.6 V is 58.1 MHz, from code 14 to 15, against fine ranges of 113.2 and 118.8 MHz. The largest drift in a window is 0.0212 MHz/ns (code 15 at 0.1 V, tt).

## Codes 7 and 8 at every corner

Codes 7 and 8 straddle the centre of the band and the largest bit's step, so they were run at every corner of the specification, and the corners with the smallest fine range were read from these runs.

| Corner | Code | 0.1 V | 0.325 V | 0.55 V | 0.65 V | 0.775 V | 1 V | Fine range (MHz) | Kvco at 0.6 V (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 2.3563 | 2.3736 | 2.3938 | 2.4032 | 2.4147 | 2.4335 | 77.2 | 93.5 |
| tt | 8 | 2.3978 | 2.4170 | 2.4399 | 2.4504 | 2.4632 | 2.4836 | 85.8 | 105.3 |
| ss_cold | 7 | 2.3193 | 2.3351 | 2.3538 | 2.3625 | 2.3733 | 2.3909 | 71.6 | 87.4 |
| ss_cold | 8 | 2.3603 | 2.3776 | 2.3988 | 2.4088 | 2.4209 | 2.4403 | 80.1 | 99.3 |
| ss_hot | 7 | 2.3206 | 2.3356 | 2.3533 | 2.3616 | 2.3718 | 2.3888 | 68.2 | 82.7 |
| ss_hot | 8 | 2.3620 | 2.3784 | 2.3983 | 2.4076 | 2.4190 | 2.4377 | 75.6 | 93.0 |
| ff_cold | 7 | 2.3911 | 2.4109 | 2.4340 | 2.4446 | 2.4575 | 2.4786 | 87.5 | 106.3 |
| ff_cold | 8 | 2.4324 | 2.4546 | 2.4807 | 2.4926 | 2.5070 | 2.5296 | 97.2 | 119.2 |
| ff_hot | 7 | 2.3943 | 2.4135 | 2.4358 | 2.4461 | 2.4586 | 2.4793 | 85.0 | 102.6 |
| ff_hot | 8 | 2.4355 | 2.4568 | 2.4817 | 2.4931 | 2.5069 | 2.5290 | 93.5 | 114.1 |

| Corner | Codes 7 and 8 overlap | Overlap margin (MHz) |
|---|---|---|
| tt | yes | 35.7 |
| ss_cold | yes | 30.7 |
| ss_hot | yes | 26.8 |
| ff_cold | yes | 46.1 |
| ff_hot | yes | 43.8 |

Code 7 has its smallest fine range, 68.2 MHz, at ss_hot. Code 8 has its smallest fine range, 75.6 MHz, at ss_hot. The smallest overlap of codes 7 and 8 is 26.8 MHz, at ss_hot.

## Failures

Every point gave a frequency, and every figure was computed.

## Run

Written by `tools/record_tuning_curves.py` from the output of `make tuning-curves`, which runs `signoff sim tools/tuning_curves.toml tuning_curves -j 1` three times in parallel: with `-D part=low` on codes 0 to 7 and `-D part=high` on codes 8 to 15 at tt, and with `-D part=corners` on codes 7 and 8 at ss_cold, ss_hot, ff_cold and ff_hot. The last post script finished at 2026-12-23 20:06 UTC. The run is kept out of CI. The 144 points took 64.9 CPU-minutes (3894 s of user and system time of signoff, ngspice and the post script, 27.0 s a point) and 21.7 minutes of wall time, in 3 parallel runs of one ngspice process on one thread each. When this record was written, the work tree stood at commit 5b07dd7 with no changes under circuits/ or layout/.
