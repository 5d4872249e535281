# Upper-resonance ratio moved the wrong way on a retune

A retune that took 15 fF per node off the gate winding and 10 fF off the drain winding lowered the tank bench's ratio from 3.00 to 2.99, and the running oscillator's 3f0 phase fell from -26 to -30 degrees. At the upper root of X the ratio rises with X, so taking capacitance off the gate winding lowers it, which is the opposite of what was intended.

The fixed capacitances are now fitted on the tank bench's matrices instead of adjusted by hand. Adding 14.5 fF per node on the gate winding and removing 21 fF on the drain winding gave a ratio of 3.04 to 3.07 over the codes, and the pair then sees -14 to -17 degrees at 3f0.
