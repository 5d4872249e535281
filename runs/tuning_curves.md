# Tuning curves, written by `tools/record_tuning_curves.py`

The PLL holds vtune within 0.1 V to 1.0 V and the calibration picks the bank code, so adjacent codes must overlap in frequency over that range. The tuning-curve testbench runs the whole oscillator at every code and at vtune 0.1 V, 0.325 V, 0.55 V, 0.65 V, 0.775 V, 1 V. Each point starts from the powered DC point at its own vtune, set on the fixture's vtune source, so the loop filter (10 kΩ into 20 pF) begins settled, and a 50 uA, 200 ps differential kick at 1 ns starts the oscillation. The frequency is the mean over whole periods of the drains' differential voltage from 60 ns to 80 ns.

The fine range of a code is f(1.0 V) less f(0.1 V). Kvco is the slope between 0.55 V and 0.65 V, taken as the slope at the nominal 0.6 V, and the step between two codes is the change of frequency at 0.6 V, taken as the mean of those two points. The overlap of two codes is the lower of their highest frequencies less the higher of their lowest, so a negative figure is a gap. The figures are from the extracted pair, bank and varactor (merged extraction) with the other blocks as schematics.

## Every code at tt

At tt (1.2 V, 27 C), frequencies in GHz.

| Code | 0.1 V | 0.325 V | 0.55 V | 0.65 V | 0.775 V | 1 V | Fine range (MHz) | Kvco at 0.6 V (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.1555 | 2.1681 | 2.1833 | 2.1904 | 2.1991 | 2.2133 | 57.8 | 71.1 |
| 1 | 2.1803 | 2.1933 | 2.2089 | 2.2161 | 2.2251 | 2.2397 | 59.4 | 72.8 |
| 2 | 2.2062 | 2.2196 | 2.2356 | 2.2431 | 2.2523 | 2.2672 | 61.0 | 74.6 |
| 3 | 2.2350 | 2.2489 | 2.2653 | 2.2730 | 2.2824 | 2.2978 | 62.8 | 76.6 |
| 4 | 2.2658 | 2.2807 | 2.2985 | 2.3069 | 2.3170 | 2.3334 | 67.6 | 83.2 |
| 5 | 2.2948 | 2.3102 | 2.3286 | 2.3371 | 2.3475 | 2.3644 | 69.6 | 85.4 |
| 6 | 2.3283 | 2.3442 | 2.3632 | 2.3720 | 2.3828 | 2.4002 | 72.0 | 88.0 |
| 7 | 2.3623 | 2.3789 | 2.3985 | 2.4075 | 2.4186 | 2.4367 | 74.4 | 90.7 |
| 8 | 2.3987 | 2.4166 | 2.4381 | 2.4479 | 2.4600 | 2.4792 | 80.5 | 98.9 |
| 9 | 2.4334 | 2.4520 | 2.4740 | 2.4842 | 2.4966 | 2.5165 | 83.1 | 101.8 |
| 10 | 2.4693 | 2.4886 | 2.5114 | 2.5219 | 2.5347 | 2.5553 | 85.9 | 105.0 |
| 11 | 2.5101 | 2.5302 | 2.5538 | 2.5646 | 2.5778 | 2.5993 | 89.1 | 108.5 |
| 12 | 2.5627 | 2.5849 | 2.6113 | 2.6235 | 2.6381 | 2.6613 | 98.6 | 121.2 |
| 13 | 2.6052 | 2.6283 | 2.6556 | 2.6681 | 2.6833 | 2.7074 | 102.3 | 125.3 |
| 14 | 2.6541 | 2.6783 | 2.7067 | 2.7197 | 2.7354 | 2.7607 | 106.6 | 130.1 |
| 15 | 2.7049 | 2.7303 | 2.7598 | 2.7733 | 2.7897 | 2.8161 | 111.2 | 135.1 |

| Codes | Step at 0.6 V (MHz) | Overlap | Overlap margin (MHz) |
|---|---|---|---|
| 0 to 1 | 25.7 | yes | 33.0 |
| 1 to 2 | 26.9 | yes | 33.4 |
| 2 to 3 | 29.8 | yes | 32.2 |
| 3 to 4 | 33.5 | yes | 32.1 |
| 4 to 5 | 30.1 | yes | 38.6 |
| 5 to 6 | 34.8 | yes | 36.1 |
| 6 to 7 | 35.4 | yes | 37.9 |
| 7 to 8 | 40.0 | yes | 37.9 |
| 8 to 9 | 36.1 | yes | 45.8 |
| 9 to 10 | 37.5 | yes | 47.1 |
| 10 to 11 | 42.5 | yes | 45.1 |
| 11 to 12 | 58.2 | yes | 36.5 |
| 12 to 13 | 44.5 | yes | 56.2 |
| 13 to 14 | 51.3 | yes | 53.3 |
| 14 to 15 | 53.4 | yes | 55.7 |

The smallest overlap at tt is 32.1 MHz, between codes 3 and 4. Every pair of adjacent codes overlaps at tt, so the band has no gap. The largest step at 0.6 V is 58.2 MHz, from code 11 to 12, against fine ranges of 89.1 and 98.6 MHz. The largest drift in a window is 0.0218 MHz/ns (code 15 at 0.65 V, tt).

## Codes 7 and 8 at every corner

Codes 7 and 8 straddle the centre of the band and the largest bit's step, so they were run at every corner of the specification, and the corners with the smallest fine range were read from these runs.

| Corner | Code | 0.1 V | 0.325 V | 0.55 V | 0.65 V | 0.775 V | 1 V | Fine range (MHz) | Kvco at 0.6 V (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 2.3623 | 2.3789 | 2.3985 | 2.4075 | 2.4186 | 2.4367 | 74.4 | 90.7 |
| tt | 8 | 2.3987 | 2.4166 | 2.4381 | 2.4479 | 2.4600 | 2.4792 | 80.5 | 98.9 |
| ss_cold | 7 | 2.3257 | 2.3408 | 2.3592 | 2.3678 | 2.3785 | 2.3956 | 70.0 | 86.3 |
| ss_cold | 8 | 2.3623 | 2.3786 | 2.3988 | 2.4083 | 2.4199 | 2.4385 | 76.2 | 95.2 |
| ss_hot | 7 | 2.3250 | 2.3393 | 2.3567 | 2.3648 | 2.3749 | 2.3915 | 66.5 | 81.6 |
| ss_hot | 8 | 2.3616 | 2.3769 | 2.3958 | 2.4047 | 2.4157 | 2.4336 | 72.0 | 89.2 |
| ff_cold | 7 | 2.3979 | 2.4166 | 2.4387 | 2.4489 | 2.4612 | 2.4812 | 83.4 | 101.5 |
| ff_cold | 8 | 2.4335 | 2.4539 | 2.4780 | 2.4890 | 2.5023 | 2.5235 | 90.0 | 110.3 |
| ff_hot | 7 | 2.4003 | 2.4186 | 2.4400 | 2.4498 | 2.4618 | 2.4814 | 81.1 | 98.4 |
| ff_hot | 8 | 2.4355 | 2.4552 | 2.4783 | 2.4890 | 2.5019 | 2.5225 | 87.0 | 106.3 |

| Corner | Codes 7 and 8 overlap | Overlap margin (MHz) |
|---|---|---|
| tt | yes | 37.9 |
| ss_cold | yes | 33.3 |
| ss_hot | yes | 30.0 |
| ff_cold | yes | 47.7 |
| ff_hot | yes | 45.9 |

Code 7 has its smallest fine range, 66.5 MHz, at ss_hot. Code 8 has its smallest fine range, 72.0 MHz, at ss_hot. The smallest overlap of codes 7 and 8 is 30.0 MHz, at ss_hot.

## Failures

Every point gave a frequency, and every figure was computed.

## Run

Written by `tools/record_tuning_curves.py` from the output of `make tuning-curves`, which runs `signoff sim tools/tuning_curves.toml tuning_curves -j 1` three times in parallel: with `-D part=low` on codes 0 to 7 and `-D part=high` on codes 8 to 15 at tt, and with `-D part=corners` on codes 7 and 8 at ss_cold, ss_hot, ff_cold and ff_hot. The last post script finished at 2026-12-24 18:56 UTC. The run is kept out of CI. The 144 points took 123.9 CPU-minutes (7432 s of user and system time of signoff, ngspice and the post script, 51.6 s a point) and 56.5 minutes of wall time, in 3 parallel runs of one ngspice process on one thread each. When this record was written, the work tree stood at commit 05f08de with no changes under circuits/ or layout/.
