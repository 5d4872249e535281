# Gate peak during start-up

The peak-voltage rows were read by the tuning bench, which starts from the powered DC point with a small kick, so neither the supply ramp nor the start-up latch acted there. Run over the whole start-up from the supply ramp (start-up bench, codes 0 and 15), the pair NMOS x11 reached |Vgs| = 1.5296 V at ff_cold, code 0 (1.4923 V at code 15), 32 ns after the ramp's start, against 1.5 V. The bias block then filtered the head line by 40 kOhm and 75 pF of MIM (commit 8e303d1).

The start-up latch pulls the line down until a copy of the line's current reaches 70 % of its running value, and the line goes on past its level before the latch lets go. At ff_cold the head's Vsg overshot its running value by 33 mV, vtop rose to 1.108 V against 0.723 V running, and the differential drain amplitude reached 0.799 V against 0.593 V. The 1:2 gate winding carries that overshoot to the NMOS gates.

## Fix

The line filter of commit 3e95832 (80 kOhm and 150 pF of MIM, set for the 1/f^3 corner) doubles the line's capacitance, so the latch's pull-down slews the line at half the rate and the same latch delay leaves 13 mV of overshoot. vtop then peaks at 1.019 V, the amplitude at 0.733 V, and the gate at 1.4265 V (ff_cold, code 0, 45 ns after the ramp's start). The row vgs_peak_startup judges the start-up bench's figure at every corner. A stronger pull-down, which would shorten start-up at ss_hot (188.38 ns), would bring the overshoot back, and a lower latch threshold would lengthen it, so the latch is unchanged.

Start-up at ss_hot is now the slowest case (188.38 ns at code 0, and 180.17 to 196.52 ns over the 8 mismatch samples of `signoff sim signoff/oralo.toml startup --corner ss_hot` on a scratch copy of commit 3e95832). Four changes of the latch (its pull-down xmstart, and the threshold set by the width of xmsenseref) were tried on scratch copies of commit a287674 (start-up bench without mismatch, codes 0 and 15) and none was kept:

| Pull-down width, latch threshold | Start-up at ss_hot | Largest gate voltage at ff_cold |
|---|---|---|
| 3 um, 70 % (kept) | 188.38 ns | 1.4265 V |
| 4.5 um, 70 % | 109.3 ns | 1.5281 V |
| 6 um, 70 % | 81.54 ns | 1.5934 V |
| 4.5 um, 60 % | 184.08 ns | not run |
| 6 um, 50 % | 193.61 ns | not run |

A wider pull-down lands the line nearer its level at ss_hot, where the feed diode closes the rest slowly through the bypass, but overshoots at ff_cold. A lower threshold leaves more of the way to the feed diode and is slow again.
