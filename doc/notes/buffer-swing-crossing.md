# Output swing short at slow transistors and -20 C

Run once outside CI at ss transistors with bcs resistors and capacitors, 1.08 V and -20 C (runs/crossings.md), the least output swing over codes 0, 8 and 15 was 0.882 of vdd, against 0.9 for the swing row. When the drawn blocks were first simulated extracted, ss_cold itself fell to 0.895. The least swing is at code 8, not at code 15: code 8 is the first code of the reduced head current (code3 set), so its drain swing is the smallest that the buffer sees (0.55 V peak to peak at ss_cold), and the self-biased first inverter had a gain of only 1.5 at 2.4 GHz there, with the second stage adding 1.23.

The first inverter was made 1.5 times wider (3.75 um and 9.6 um, same finger widths), which leaves its load, the second stage's gates, as it was. A buffer-only testbench driven by a 0.55 V sine at 2.40 GHz gave 1.009 of vdd at ss_cold and 0.987 at the ss/bcs crossing, against 0.842 and 0.801 before. The input capacitance that the buffer puts on each drain rises by about 6 fF, which lowers code 0 by about 1 MHz. On the extracted core the tuning bench at ss_cold now gives a least swing of 1.023 (`signoff sim` of the tuning bench at ss_cold after the change).
