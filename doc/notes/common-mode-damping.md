# Common-mode damping skewed the drain edges

The first damping circuit was a resistor of about 0.5 kΩ between the drain and gate windings' centre taps, with no capacitor on either tap. It damped the 9 GHz common mode within 2 ns, but the drain tap then floated at 2f0, and the 2f0 current of the pair raised the drains' common-mode ripple from 0.06 to 0.14 V peak to peak. Each drain's waveform became lopsided, with a rise-to-fall slew ratio of 1.58 at tt, code 8, against 0.94 in the first circuit. Neither the PMOS width (36 um) nor a smaller coupling capacitor moved it by more than 0.05, while a near-short between the taps brought it back to 1.10, which showed that the ripple was the cause. A series resistor of 10 or 40 Ω in the vtop decoupling did not damp the common mode at all.

A MIM from the drain tap to vss now returns the 2f0 current. The slew ratio falls as the capacitor grows (1.12 at 0.6 pF, 0.92 at 1.1 pF, 0.84 at 1.8 pF, 0.73 at 3.7 pF, all at tt, code 8), and 1.1 pF was kept because it gives a ratio near one with the top and bottom flats within 0.03 of each other. The common mode still falls below 1 % of its kick within 2 ns. These were one-off runs of a single-code tuning deck at tt.
