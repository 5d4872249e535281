# Varicap well diode fails above 50 C

Transient runs of sg13_hv_svaricap abort at the first time point ("timestep too small" on the dsubw instance) at any temperature above about 50 C, ff_hot and ss_hot at 85 C included. The well-to-substrate diode inside the kit's subcircuit has vj = 0.1 V, and ngspice's junction temperature scaling drives its built-in potential below zero, so the diode capacitance evaluates to NaN. A lone diode with the same model card shows the NaN from 55 C upward.

Every bench that contains the varactor holds the temperature of the two dsubw diodes at 27 C with `alter @d.<path>.dsubw[temp] = 27`, placed after each `reset` because a reset undoes it. The rest of the circuit runs at the corner's temperature. The diode sits between the well, which is on vtune and so at AC ground, and the substrate, so it loads vtune only. At 50 C the override moves the large-signal capacitance of each tank node by less than 0.01 fF (varactor block bench, outside CI).
