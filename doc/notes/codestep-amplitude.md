# Amplitude dips on downward code steps

The code-step bench (runs/codestep.md, schematic at tt) keeps the oscillator running through every step, and the frequency settles within 330 ns, but the differential amplitude falls to 0.38 of its final value on the step 8 to 7 and to 0.30 on 15 to 0, against the plan's half. Both steps turn bank bits on, which switches their plates from the off bias near vdd/2 to 0 V through about 300 kΩ of rhigh, and lower code3, which raises the head current while the tank load jumps. The first circuit stopped outright for about 40 ns on 15 to 0, so the coupled PMOS bias and the common-mode damping have removed the stop but not the dip. The depth of the dip depends on the carrier's phase at the step: with the step at 150 ns instead of 300 ns the same steps fell to 0.188 and 0.146 V, so each recorded share is one sample, not a worst case. The waveforms show the cause: a bit that turns on still has its plates at the off bias, so its switch sees only about 0.4 V of gate drive and half-conducts while the plates drain through 300 kΩ.

A candidate fix was tried once outside the project on 8 to 7 and 15 to 0 with the step at 150 ns: a 1 um NMOS from each plate to vss, gated from its bit's switch node, pulls the plates to 0 V as the switch closes and leaves the off state as it is. The least amplitudes rose to about 0.54 and 0.62 of final, and recovery within 10 % took 10 to 15 ns instead of 31 to 35 ns. The other steps and phases, the corners, device stress and the frequency shift (code 7 fell about 5 MHz) were not checked, so it is not built yet.
