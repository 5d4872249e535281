# Carrier drift before the model's kicks

Started from the powered DC point with one small kick, the oscillator at tt, code 8, still drifted 0.005 MHz/ns at 130 ns and about 0.001 MHz/ns at 400 ns. At the DC point the drains sit at about 0.63 V, and once the oscillation runs their common mode falls to about 0.37 V. The off bank plates follow that fall through their MIMs and then recover through several hundred kΩ of rhigh, and vtune follows it through the varactor and recovers through the bench's 200 ns loop filter. A drift of that size adds the same phase at every kick and reads as an ISF DC term.

The model now takes the running common mode, vtop and the PMOS bias from a 30 ns run and presets them with `.ic`, with the plates, wells and the buffer's inputs at their DC values, so the swing finds the plates where they settle. A start kick of 0.15 pC brings the amplitude up within a few nanoseconds. The start still disturbs the PMOS bias, which recovers with about 8 ns, and after 60 ns the drift was 0.0023 MHz/ns, so the kicks start at 90 ns, where it is 0.0004 MHz/ns or less at tt. If the drift is still above 0.001 MHz/ns, the run is repeated once with twice the wait, and then the bench stops.
