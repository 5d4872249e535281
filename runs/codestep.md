# Code steps in the running oscillator

A radio's frequency calibration steps the 4-bit bank code while ORALO runs. The code-step testbench starts the whole oscillator from its powered DC point at the first code, with a small differential kick at 1 ns, and steps every code bit at 300 ns with a 100 ps edge through the fixture's 1 kΩ. It runs on for 1.2 us after the step. The least amplitude share is the least half peak-to-peak of the differential drain voltage in any 0.5 ns window after the step, over its mean in the last 100 ns. The settling time is the time after the step from which the frequency of every consecutive 5 ns window stays within 1 MHz of the mean frequency over the last 100 ns.

The figures are from the schematic at tt (1.2 V, 27 C). The share requirement keeps the oscillator running through every step.

| Step | Least amplitude share | At least 0.5 | Settling time (ns) | At most 1000 ns | Final carrier (GHz) |
|---|---|---|---|---|---|
| 7 to 8 | 0.533 | yes | 280 | yes | 2.4501 |
| 8 to 7 | 0.384 | no | 100 | yes | 2.3990 |
| 0 to 15 | 0.625 | yes | 330 | yes | 2.7799 |
| 15 to 0 | 0.305 | no | 110 | yes | 2.1725 |

2 of the 8 figures miss their requirement or were not measured.

The depth of the dip depends on the phase of the carrier at the instant of the step, and each step is run at one instant, so a share is one sample of that phase and not the worst case.

## Run

Written by `tools/record_codestep.py` from the output of `signoff sim tools/codestep.toml codestep --corner tt` (`make codestep`), which finished at 2026-12-23 12:46 UTC. The run is kept out of CI. The run took 42.1 CPU-minutes (2529 s of user and system time of signoff, ngspice and the script) and 42.1 minutes of wall time, in one ngspice process on one thread. When this record was written, the work tree stood at commit 09ab1ce with no changes under circuits/.
