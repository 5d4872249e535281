# Head mirror noise sets the phase noise

The first run of the phase-noise model on the extracted core (tt, code 8) gave -107.1 dBc/Hz at 1 MHz and a 1/f^3 corner of 548 kHz, against the specification's -110 dBc/Hz and 400 kHz. The head current's noise made 83 % of the level at 1 MHz and 507 kHz of the corner. The oscillator's frequency falls by about 48 MHz per mA of head current, mostly through the amplitude (0.72 V of differential swing per mA, and the large-signal capacitance that follows it) and about a fifth through the drains' common mode, which moves the varactor's bias by 0.1 V per mA. The mirror copies its 50 uA diode 29 times in current, so the diode's flicker and channel noise, and that of the code3 segment beside it, dominated the head's output noise (about 1.9e-20 A²/Hz at 1 MHz, half of it flicker).

The diode, both segments, the sense device and the head were 0.5 um long. At a fixed mirror ratio a longer channel lowers the diode's transconductance and raises its gate area, so the flicker noise falls with the square of the length and the channel noise with its square root. The model gave -109.1 dBc/Hz and 255 kHz at 1 um, and -110.1 dBc/Hz and 152 kHz at 2 um (runs/model_attempts.md). The bias block now uses 2 um. The larger head gate slows the start-up: the start-up bench at ss_cold went from 48 to 72 ns at 1 um and to 129 ns at 2 um (code 15), inside the 200 ns of the start-up row.

At code 15 the tank holds the least fixed capacitance, the sensitivity rises to about -85 MHz/mA and the head's share to 79 %, so code 15 is the worst code at tt (-106.6 dBc/Hz). The frequency's sensitivity to the head current is the remaining lever. It is not changed yet, because lowering it, or filtering the mirror with a start-up bypass, changes the bias architecture.
