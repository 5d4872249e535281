# Amplitude dips on downward code steps

Before the plate pull-downs, the code-step bench (schematic at tt) kept the oscillator running through every step, and the frequency settled within 330 ns, but the differential amplitude fell to 0.38 of its final value on the step 8 to 7 and to 0.30 on 15 to 0, against the plan's half. Both steps turn bank bits on, which switches their plates from the off bias near vdd/2 to 0 V through about 300 kΩ of rhigh, and lower code3, which raises the head current while the tank load jumps. The waveforms showed the cause: a bit that turns on still has its plates at the off bias, so its switch sees only about 0.4 V of gate drive and half-conducts while the plates drain through 300 kΩ. With the step at 150 ns instead of 300 ns the same steps fell to 0.188 and 0.146 V, so the depth depends on the carrier's phase at the step.

Each of the bank's 16 plates now has a 1 um NMOS to vss, gated by its bit's switch node. It grounds the plates as the switch closes and is off while the bit is off, so the off-state bias stays as it was. The change was reviewed before it was built (doc/design_review.rst, R4-1 and the checks below it). On the extracted core at tt the least amplitude shares are now 0.748 (7 to 8), 0.505 (8 to 7), 0.750 (0 to 15) and 0.558 (15 to 0), and every step settles in frequency within 340 ns (runs/codestep.md, `make codestep`). Each step was run at one phase of the carrier, so 8 to 7 holds the plan's half by a small margin in one sample; the review ran the upward steps at four phases with the pull-downs (at least 0.75 and 0.77) but not the downward ones.
