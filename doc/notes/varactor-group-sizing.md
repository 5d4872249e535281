# Varactor gate group sized on large-signal capacitance

Both groups were first drawn with the same finger geometry (w 9.74 um, l 0.8 um) and the gate group scaled to 0.84 of the drain group. The gate nodes swing 0.84 V peak against 0.35 V on the drains, and the larger swing averages the C-V curve over a wider range. The gate group then reached only 0.85 times the relative range of the drain group, so its tuning fell about 15% short and the gate-to-drain ratio drifted from 0.81 to 0.88 over vtune.

The drain group now uses short fingers (l 0.3 um, Nx 7), whose larger fixed overlap and fringe part lowers its relative range to that of the gate group (l 0.72 um, Nx 3). The large-signal ratio stays between 0.839 and 0.853 from vtune 0.1 V to 1.1 V. Sizing from small-signal capacitance alone gives a ratio of 0.81 to 0.89 for the same devices, so the groups must be checked with the real swings.
