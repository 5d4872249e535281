# Attempts on the amplitude dip of the code step 15 to 0

The step 15 to 0 switches every bank bit on at once. Each bit's plates sit at half the supply while the bit is off, and when the bit turns on its pull-downs take them to ground within about 1 ns while its switches close. The tank then loses about half of its amplitude within 1.5 ns and regrows in about 3 ns, at every step phase alike. Two effects were seen in the runs below.

- A switch whose gate is still rising, or whose plates are still near half the supply, is only partly on, and a series switch near the reactance of its MIM damps the tank most.
- The gate-side plates falling by about 0.57 V push the gate winding's common mode down through the bit MIMs (by 0.14 to 0.25 V for about 1 ns), which cuts the NMOS current while it lasts.

Faster pull-downs shorten the first effect and deepen the second. Slower pull-downs keep the switches partly on for longer, so the first effect grows.

## Runs

Every run is `benches/codestep.sp` cut to 40 ns after the step, with the code step 15 to 0 at the 300 ps phase at tt (`signoff sim tools/codestep.toml codestep --corner tt -j 1 -D part=15to0_p3 -D from=15 -D to=0 -D phase=3`), on scratch copies of commit 965b81a with the bank changed as listed, run on 2026-12-24 between 21:49 and 22:57 UTC. The share is the least half peak-to-peak of the differential drain voltage in any 0.5 ns window after the step over the same measure at 335 ns. On the extracted copy of the committed design this short run gives 0.498, the same as the full code-step run of commit 05f08de.

| Cells | Bank change | Least share |
|---|---|---|
| schematic | none | 0.516 |
| schematic | pull-downs 4 um | 0.520 |
| schematic | pull-downs 0.6 um, drivers 6 um / 12 um | 0.524 |
| schematic | pull-downs 0.15 um | 0.435 |
| schematic | gate-side pull-downs 0.5 um / 4 um long | 0.130 |
| schematic | drivers 6 um / 12 um | 0.574 |
| schematic | drivers 12 um / 24 um | 0.570 |
| schematic | drivers 6 um / 12 um, pull-downs 4 um | 0.500 |
| extracted | none | 0.498 |
| extracted | drivers 6 um / 12 um (single fingers, as drawn) | 0.535 |

The switch drivers went from 2 um / 4 um to 6 um / 12 um (commit e40e223), which brings the switch gates of bit 3 up in about 300 ps instead of 800 ps. Wider drivers gave nothing more at this phase, because the gate-side common-mode push then sets the dip. The plate pull-downs stay at 1 um. The drawn bank passes DRC and LVS with the wider drivers, and its area grows from 15094 to 15997 um².

## The full code-step run with the wider drivers

The full code-step run of commit 0fc122c (`make codestep`, runs/codestep.md) with the 6 um / 12 um drivers gives the step 15 to 0 a least share of 0.512, 0.524, 0.499 and 0.535 at the 0, 100, 200 and 300 ps phases, against 0.502, 0.500, 0.500 and 0.498 with the 2 um / 4 um drivers. The 300 ps phase gained as the short run showed, but with the gates now switching in less than a carrier period the dip depends on the phase, and the 200 ps phase still misses by 0.001. The step 8 to 7 rose to 0.528 to 0.534, and the step 7 to 8 fell from 0.677 to 0.651 at its least.

## Drivers between the two

Short runs on the extracted core at each phase, as above, with the drivers drawn at the stated widths (scratch copies of commit 0fc122c, 2026-12-24 between 23:18 and 23:29 UTC).

| Drivers | 0 ps | 100 ps | 200 ps | 300 ps |
|---|---|---|---|---|
| 3 um / 6 um | 0.507 | 0.512 | 0.501 | not run |
| 4 um / 8 um | 0.523 | 0.497 | 0.526 | 0.497 |
| 6 um / 12 um (full run) | 0.512 | 0.524 | 0.499 | 0.535 |
| 2 um / 4 um (full run of commit 05f08de) | 0.502 | 0.500 | 0.500 | 0.498 |

The driver width moves the dip from one phase to another but does not lift the least share clear of 0.5, because every bit turning on at once still costs about half of the amplitude. The 6 um / 12 um drivers are kept, with the best least share of the four (0.499). Lifting it further needs a change to how the bits turn on, such as plates held nearer ground while off, which the off-state limits of the gate-side switch (at most 1.5 V across gate and drain, junctions out of conduction at the negative swing) leave little room for, or bits that turn on one after another.
