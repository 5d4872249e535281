# Code 0 does not start at ss_cold

At ss_cold (ss, 1.08 V, -20 C) the oscillator does not start at code 0, while code 15 starts in 54 ns. Even a 2 mA kick across the drains dies away in a few nanoseconds. The centre taps of the two windings are joined, so the gates sit at the drains' common mode, and the NMOS Vgs and the PMOS Vsg add up to vtop. At ss_cold the two thresholds take nearly all of the 1.08 V supply. The pair then carries only 0.2 mA at its DC point instead of the head's 1.46 mA, vtop rises to 1.075 V, the head source falls into triode, and the pair's small-signal gain is too low for the lowest tank resistance at code 0. Code 15 has about 1.5 times the tank resistance and still starts.

Widening both pair devices 1.5 times only raised the DC current from 0.20 to 0.25 mA, and growth was still barely visible after 100 ns, so width alone would need the gates well past their 90 fF budget. The fix needs one of two architecture changes: PMOS gates AC-coupled from the gate winding with their own DC bias, so that the two gate-source voltages no longer share the supply, or a supply floor above 1.08 V, which the specification does not allow. Both go through a design review before they are built. Until then, every row that code 0 takes part in fails at ss_cold and stands on the pending list.
