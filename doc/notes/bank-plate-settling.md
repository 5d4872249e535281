# Bank plates settle slowly after a code change

The plates beside each bank switch are biased through rhigh of about 300 kohm, to 0 V while the switch is on and to vdd/2 while it is off. When a code change turns the large bits off, the plates take 40 to 140 ns to reach their new bias, and over that time the off switches half-conduct and the tank Q falls to about 4 (bank block bench at tt, outside CI). All bits turning off settle within 0.1 fF in 461 ns, and all bits turning on in 131 ns. The oscillator amplitude will dip or stop and restart after such a step.

No bench changes the code while the oscillator runs, because every bench sets its code with the supply ramp, and the start-up rows already include the plates' settling. A radio that steps the code during calibration must wait about 0.5 us after each step. A faster plate bias needs resistors well below the hundreds of kohm that keep the off-state Q high, so no fix was made, and the wait is a usage rule until a code-step bench exists.
