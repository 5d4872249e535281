# Buffer first stage too weak at ss_cold

The first buffer had a 1 um / 2 um self-biased inverter behind a 24 fF coupling capacitor and a 2 um / 4 um output inverter. At tt it already fell to 0.98 V peak to peak at 2.75 GHz, and at ss_cold (1.08 V, -20 C) the output swung only 0.29 V. The self-biased stage sits at the trip point, about 0.55 V there, which leaves both devices close to threshold with little gain at that frequency.

The fix uses a larger first stage (2.5 um / 6.4 um) behind a 150 fF coupling capacitor, so almost all of the tank swing reaches the gate, and a 3.5 um / 8.8 um output stage. Even finger counts share the drain and cut the junction capacitance on the internal node. The output then swings 1.06 V at ss_cold and 2.75 GHz with 11 to 15 fF on the tank node at tt and ss.

Note that short transients misreport the duty cycle. The feedback resistor and coupling capacitor settle the input bias over a few nanoseconds after the drive starts, so the testbench runs 20 ns before it measures.
