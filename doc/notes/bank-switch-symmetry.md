# Bank switch symmetry

The first bank used one multi-finger switch per branch with an even finger count. With an even count the two outer diffusions and the inner diffusions are not the same area, so the two plates of an off switch saw different junction capacitance. In the testbench dn then carried more off-state capacitance than dp, about 0.6 fF per node with bit 0 off and growing with the bits that were off, which unbalances the tank.

Every switch is now built from two equal halves connected end for end (drain of one to the source of the other). Both plates then see the same diffusion area, and CD and CG agree between the two sides of each winding to within 0.01 fF at every code.
