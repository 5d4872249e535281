# The 1/f^3 corner after the head line was filtered

With the head's line filtered and the 14 um coupling MIMs, the whole run of commit cce51ec put the 1/f^3 corner at 386.5 to 686.6 kHz, missed at four corners against 400 kHz, and 645 kHz of it at ff_cold, code 0 on the pair's PMOS flicker noise. The filter had lowered the white phase noise more than the 1/f^3 part, so the corner, where the two meet, moved up from the 151 to 317 kHz of the design before it. The PMOS's drain current flicker noise at 0.13 um, weighted by its conduction window, was the cause.

A PMOS's flicker current at a fixed bias current falls with the square of its channel length, but its gate and drain capacitance grows with it, and the frequency follows its gate bias more. Runs on the schematic pair with both transformer windings scaled to hold the carrier (runs/model_attempts.md, "Attempts on the PMOS channel length") took the PMOS part of the corner at ff_cold from 771 kHz at 0.13 um to 164 kHz at 0.18 um and 117 kHz at 0.2 um. Beyond 0.18 um the PMOS bias group's noise and the gap between the model's and the transistors' frequency grew: at 0.2 um the frequency error was 0.95 % at ff_cold against the specification's 1 % at typical, and at 0.26 um 1.3 to 1.5 %.

The fix: the PMOS is 0.18 um long, 38 fingers of 1.9 um (72.2 um, the same W/L), and both windings are 0.935 of their earlier inductance (drain 3.74 nH, gate 14.96 nH differential, Q 10 and 7 as before), which brings code 8 back near 2.45 GHz at tt. The layout script takes the PMOS length apart from the NMOS's and places the generator's contact columns at the length plus 0.38 um. Each of the four PMOS groups must have an odd finger count, so that a source column, not a drain on metal4, sits beside the vtop strap on the axis; a 40-finger row failed metal4 spacing there.

In the whole run of commit 05f08de the corner is 126.4 to 339.4 kHz over the five corners and codes 0, 8 and 15 (worst ff_cold, code 0), the phase noise at 1 MHz at most -111.80 dBc/Hz (ff_hot, code 15), the model's frequency within 0.513 % of the transistors' at tt, and code 8 at 2.443 GHz at tt. Every row of the oscillator's configuration is met.
