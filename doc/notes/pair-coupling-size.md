# The pair's PMOS after the head line was filtered

With the head's line filtered, the model's whole run of commit 29f6a14 put 26 to 58 % of the phase noise at 1 MHz (the largest group at most corners and codes) and most of the 1/f^3 corner on the pair's PMOS, and gave -109.85 dBc/Hz at ff_cold, code 15, against the specification's -110. At that corner and code the kick train of the NMOS gate node read an ISF DC term of -0.21, where every other corner and code read below 0.017 in size, so the estimate there leaned on a fit at its bound.

Two changes of the drawn pair were tried on copies (runs/model_attempts.md, "Attempts on the pair"). A longer, wider PMOS (0.2 um, 80 um) cut the PMOS's flicker part of the corner from 374 to 80 kHz on the schematic pair, but the larger gate raised the frequency's sensitivity to the PMOS gate bias, so the divider's and gate resistors' noise grew by 5 dB and the level at 1 MHz did not move; its capacitance also took the carrier 5 to 7 % down, out of the tuning rows without a new transformer. Smaller coupling MIMs, which with the PMOS gate capacitance divide the gate winding's swing onto the PMOS gates, lowered the PMOS part on the schematic pair (12 um: 265 kHz against 423 kHz); the extracted 12 um pair gave a fit at its bounds, and the extracted 14 um pair met pn_1mhz at every corner (worst -110.99 dBc/Hz at ff_hot), within 0.3 dB of the 16 um pair at four corners and without the outlying fit at ff_cold.

The pair now couples through 14 x 14 um MIMs. Drawing them smaller than about 15.6 um left the gate resistor's metal5 strap short of the plate's lower edge, so the layout script adds a strap along that edge. The 1/f^3 corner stays missed (387 to 687 kHz); the PMOS's flicker part is the lever, and a longer PMOS needs the transformer redrawn for the carrier it moves. The longer PMOS was then drawn with a redrawn transformer (doc/notes/pmos-length-flicker.md).
