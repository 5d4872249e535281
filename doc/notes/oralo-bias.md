# oralo_bias head size and start-up

A head sized for 0.1 V of Vdsat at 1.8 mA (about 4 mm of width at L 0.5 um, 10 pF of gate) did not settle within 60 ns of the 10 ns supply ramp. The 50 uA diode drives the gate line through about 1.4 kohm, and the Miller charge from vtop adds a term of 36 times the load resistance times Cgd, so the slow time constant came to about 30 ns. The gate also rides up with vdd on the ramp and has to be pulled 0.4 V back down with only 50 uA. The head was cut to 1584 um and a latched start-up pull-down (xmstart) was added, which brings the worst settling to 54 ns but leaves Vdsat near 0.15 V at tt instead of 0.1 V.

A first start-up pull-down released on a resistor-loaded sense copy without a latch. At ff and 85 C the sense node did not rise far enough above the inverter threshold, so the pull-down stayed partly on, added up to 40 uA to the reference and flattened the code steps. The hold device (xmhold) now pulls the sense node to vdd once the inverter trips, so the pull-down is fully off in operation at every corner.
