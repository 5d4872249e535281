# Amplitude dips on downward code steps

The code-step bench (runs/codestep.md, schematic at tt) keeps the oscillator running through every step, and the frequency settles within 330 ns, but the differential amplitude falls to 0.38 of its final value on the step 8 to 7 and to 0.30 on 15 to 0, against the plan's half. Both steps turn bank bits on, which switches their plates from the off bias near vdd/2 to 0 V through about 300 kΩ of rhigh, and lower code3, which raises the head current while the tank load jumps. The first circuit stopped outright for about 40 ns on 15 to 0, so the coupled PMOS bias and the common-mode damping have removed the stop but not the dip. A faster plate bias costs the off-state Q of the bits, and the fix was not made before this landing.
