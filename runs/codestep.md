# Code steps in the running oscillator

A radio's frequency calibration steps the 4-bit bank code while ORALO runs. The code-step testbench starts the whole oscillator from its powered DC point at the first code, with a small differential kick at 1 ns, and steps every code bit with a 100 ps edge through the fixture's 1 kΩ at 300 ns plus 0, 100, 200 or 300 ps, four phases of the carrier. It runs on for 1.05 us after the step. Each code edge closes the bypass of the head's line filter for about 450 ns. The least amplitude share is the least half peak-to-peak of the differential drain voltage in any 0.5 ns window after the step, over its mean in the last 100 ns. The head current's error is the head's gate-source voltage (the supply less the head's gate line), averaged over 10 ns centred 1 us after the step, against its value at the DC point of the second code, times the head's gm/I there. The head current itself is not compared with the DC point, because the running oscillator holds vtop lower than the DC point does, which moves the head current by about 0.7 % through its output resistance however well the bias has settled, and the supply at the block sits lower by the running current times the fixture's 2 Ω. The settling time is the time after the step from which the frequency of every consecutive 5 ns window stays within 1 MHz of the mean frequency over the last 100 ns.

The figures are from the extracted pair, bank and varactor (merged extraction) with the other blocks as schematics, at tt (1.2 V, 27 C).

| Step | Step time after 300 ns | Least amplitude share | At least 0.5 | Head current error from its Vsg 1 us after the step (%) | At most 0.2% | Settling time (ns) | At most 1000 ns | Final carrier (GHz) |
|---|---|---|---|---|---|---|---|---|
| 7 to 8 | 0 ps | 0.662 | yes | 0.117 | yes | 275 | yes | 2.4431 |
| 7 to 8 | 100 ps | 0.651 | yes | 0.117 | yes | 275 | yes | 2.4431 |
| 7 to 8 | 200 ps | 0.659 | yes | 0.117 | yes | 275 | yes | 2.4431 |
| 7 to 8 | 300 ps | 0.656 | yes | 0.117 | yes | 275 | yes | 2.4431 |
| 8 to 7 | 0 ps | 0.530 | yes | 0.118 | yes | 105 | yes | 2.4024 |
| 8 to 7 | 100 ps | 0.533 | yes | 0.118 | yes | 105 | yes | 2.4024 |
| 8 to 7 | 200 ps | 0.528 | yes | 0.118 | yes | 105 | yes | 2.4024 |
| 8 to 7 | 300 ps | 0.534 | yes | 0.118 | yes | 105 | yes | 2.4024 |
| 0 to 15 | 0 ps | 0.732 | yes | 0.114 | yes | 340 | yes | 2.7669 |
| 0 to 15 | 100 ps | 0.731 | yes | 0.114 | yes | 340 | yes | 2.7669 |
| 0 to 15 | 200 ps | 0.734 | yes | 0.114 | yes | 340 | yes | 2.7669 |
| 0 to 15 | 300 ps | 0.729 | yes | 0.114 | yes | 340 | yes | 2.7669 |
| 15 to 0 | 0 ps | 0.512 | yes | 0.120 | yes | 5 | yes | 2.1871 |
| 15 to 0 | 100 ps | 0.524 | yes | 0.120 | yes | 5 | yes | 2.1871 |
| 15 to 0 | 200 ps | 0.499 | no | 0.120 | yes | 5 | yes | 2.1871 |
| 15 to 0 | 300 ps | 0.535 | yes | 0.120 | yes | 5 | yes | 2.1871 |

1 of the 48 limited figures miss their requirement or were not measured.

## Run

Written by `tools/record_codestep.py` from the output of `make codestep` (sixteen runs of `signoff sim tools/codestep.toml codestep --corner tt`, one step and phase each), whose last run finished at 2026-12-24 23:09 UTC. The runs are kept out of CI. The sixteen runs took 220.0 CPU-minutes in all (13201 s of user and system time of signoff, ngspice and the script), each in one ngspice process on one thread, several side by side; the longest run took 19.5 minutes of wall time. When this record was written, the work tree stood at commit 0fc122c with no changes under circuits/ or layout/.
