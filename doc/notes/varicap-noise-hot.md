# Varicap noise inflates the unpowered tank's .noise at 85 C

The start-up bench sizes its seeded noise from `.noise` at one drain with the supply off. On the extracted core this reads 18.9 and 14.4 pA/√Hz at tt (codes 0 and 15), 12.0 to 20.5 at the cold corners, and 34.7 to 60.5 at ss_hot and ff_hot. The typical process at 85 C gives 41.4 and 54.6, so the rise comes from temperature and not from the process. The thermal density of the same passive circuit, 4kT Re(Y) from its own admittance at the drain, is 12.0 to 24.8 pA/√Hz over the corners and matches `.noise` within 3 % at 27 C and below.

Each device's share of `.noise` (runs/noise_sources.md, `make noise-sources`) places the excess in the two mosvar instances of the varactor's gate group (xvarg nmvcap1 and nmvcap2). At 85 C they carry 68 to 89 % of the noise power, and their "rac" part, the accumulation layer under the gate, is almost all of it. The contributions of the transformer, the resistors and the well diodes stay close to their values at tt.

The mosvar model's default (RACNOISE 1) takes this noise from the zero-bias conductance 12 uac W/L, while the branch itself conducts with the bias-dependent conductance. With the gates at 0 V and the well on vtune at 0.6 V the varicap is in depletion, where the branch conducts far less than at zero bias, so the noise current is out of proportion to the loss. The kit's card also sets STUAC = 40, which scales uac as (T/300 K)^40. That is 19 times the 27 C value at 50 C, and above about 74 C uac stops at the model's limit of 20 m²/Vs, 333 times the 27 C value. At -20 C uac sits at its lower limit, so the cold corners show no excess. The varicap's loss hardly moves with temperature, so the added noise has no loss behind it. One gate group alone, gates at 0 V, gives 10.0 to 10.5 pA/√Hz at 85 C against 0.94 to 0.97 pA/√Hz of 4kT Re(Y), and 0.70 against 0.87 at 27 C. With the gates at vdd (accumulation) the excess is gone.

The rhigh and rppd resistors are not the cause. Alone, both give 4kT/R at their DC resistance at 27 C and at 85 C, within 0.6 % (rppd) and 2.2 % (rhigh) at 1 MHz, where what remains is the tail of their flicker noise. They also make flicker noise, which meets the thermal floor between 7 and 32 kHz at the currents they carry in the circuit (4 uA in a bank plate feed, 32 uA in the pair's divider).

## Fix

With RACNOISE 2 the model takes the noise from the bias-dependent conductance. Set on both varicap groups, it brings the unpowered circuit's `.noise` to within 1 % of 4kT Re(Y) at every corner (14.7 to 24.7 pA/√Hz at code 0, 12.0 to 16.8 at code 15). Like the well diode's temperature, it must be set again after every `reset`:

```
altermod @xdut.xvaractor.xvard:sg13_hv_svaricap[racnoise] = 2
altermod @xdut.xvaractor.xvarg:sg13_hv_svaricap[racnoise] = 2
```

The start-up bench does not set it yet, so its seeds at ss_hot and ff_hot are 2.0 to 3.6 times too large in density, and its hot-corner start-up times are somewhat optimistic. The two lines belong after the first pair of dsubw overrides in `benches/startup.sp`, ahead of its `noise` command.

The phase-noise model takes device densities from `.noise` along one cycle, and in oscillation the varicaps pass through depletion on every cycle. The model must therefore set RACNOISE 2 in the same way. Note that with RACNOISE 2 a varicap group alone gives only about 0.3 of its 4kT Re(Y) in density, because part of the model's loss (its non-quasi-static charge lag) makes no noise. Across the tank that shortfall stays below 1 % of the density.
