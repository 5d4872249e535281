# Gate peak rose once the upper resonance was aligned

After the fixed capacitance put the upper resonance near three times the carrier, the peak |Vsg| of the pair's PMOS rose from 1.47 V to 1.61 V at code 15, with the same head currents. The gate winding swings 2.6 times the drain winding in the running oscillator, not the 2.4 of the lossless tank, and its third harmonic is in anti-phase with the drain's, so the gate wave is peakier than a sine of the same fundamental. The step currents of 1.80 to 1.25 mA gave 0.39 to 0.43 V of drain swing per side instead of 0.35 V.

Each current step is now set for 0.35 V of drain swing at its top code (3, 7, 11 and 15), which gives 1.46, 1.28, 1.04 and 0.94 mA. Because the code bits switch segments on the diode side, the steps combine as 1/(22 + s) and cannot all be met, so code 11 sits about 7 % low. The peak is then 1.37 V at code 15 and 1.35 V at code 3 at tt.
