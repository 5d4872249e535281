# Transient benches 2.7 times slower on the extracted core

Extracted by the sign-off's own Magic run, the pair and the bank keep every finger as a device of its own: 76 MOS fingers in the pair (the schematic has 4 devices and 2 dummies) and 76 in the bank (24). The oscillator's tuning bench at one corner then took about 12.5 minutes of CPU time instead of about 4.7, and the eight mismatch samples of the start-up bench at ss_cold 130 CPU-minutes, which breaks the plan's 16 CPU-minutes a corner and 150 in all.

The pair and the bank are now extracted by `layout/merged_extracted.py`, which runs Magic with the same settings, merges parallel fingers of the same model, length, width, gate, bulk and drain-source nets into one device with m (the junction areas and perimeters averaged over the merged fingers, so their totals stay exact), keeps resistors and MIMs as Magic writes them and keeps Magic's wiring capacitance between the schematic's nets. The inner nets carry text labels in the layouts, so every net has its schematic name. Against the sign-off's own extraction, every device group's width and junction totals and every wiring capacitance between named nets agree exactly, and the common-mode bench at tt gives the same frequencies (2.1129 against 2.1128 GHz at code 0) in 34 s of CPU time instead of 80 s. Both blocks' own configurations sign off on the merged netlists.
