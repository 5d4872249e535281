# First integration missed the band and overstressed the pair

The first whole circuit at tt ran at 2.077, 2.306 and 2.577 GHz at codes 0, 8 and 15, so f_mid and f_high missed, and the pair's PMOS reached 1.465 V of |Vgs|. The head source had only 0.22 V of Vds at 1.2 V, which leaves about 0.1 V at 1.08 V. The fixed tank capacitance was a first guess, and the 12 um / 28 um pair needed 0.49 V between vtop and the drain common mode to carry its current.

The pair was widened to 18 um / 52 um, which brings vtop down to about 0.82 V and leaves 0.37 V or more across the head at tt. The fixed capacitances were then refitted on the tank bench's own matrices (a least-squares fit of the drain and gate MIMs to the code 8 frequency and to an upper-resonance ratio of 3.05), and code 8 now sits at 2.444 GHz.
